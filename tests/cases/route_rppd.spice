* route_case: one rppd between two Metal1 stubs, a test case of the route extractor
.subckt route_case p n
XR1 p n sub! rppd w=2e-6 l=1e-6 m=1 b=0
.ends route_case
