* route_case with a port the layout does not label
.subckt route_case p n q
XR1 p n sub! rppd w=2e-6 l=1e-6 m=1 b=0
.ends route_case
