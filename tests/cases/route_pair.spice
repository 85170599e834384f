* route_case: two rppd side by side, each between two Metal1 stubs
.subckt route_case p1 n1 p2 n2
XR1 p1 n1 sub! rppd w=2e-6 l=1e-6 m=1 b=0
XR2 p2 n2 sub! rppd w=2e-6 l=1e-6 m=1 b=0
.ends route_case
