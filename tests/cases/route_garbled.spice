* route_case with a line that is no instance
.subckt route_case p n
XR1 p n sub! rppd w=2e-6 l=1e-6 m=1 b=0
R2 p n 1k
.ends route_case
