* route_case with an rppd wider than the layout draws
.subckt route_case p n
XR1 p n sub! rppd w=3e-6 l=1e-6 m=1 b=0
.ends route_case
