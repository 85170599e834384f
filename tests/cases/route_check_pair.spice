* route_check_pair: two npn13G2 units on coupled collector and emitter branches
.subckt route_check_pair c b erf edc gnd
* DEVICES
XC1 erf_1 n1 cap_cmim w=14e-6 l=24e-6 m=1
XC2 erf_2 n2 cap_cmim w=14e-6 l=24e-6 m=1
XC3 gnd b_1 cap_cmim w=7e-6 l=24e-6 m=1
XC4 gnd b_2 cap_cmim w=7e-6 l=24e-6 m=1
XQ1 c_1 b_1 n1 gnd npn13G2 Nx=2
XQ2 c_2 b_2 n2 gnd npn13G2 Nx=2
XR1 edc n1 gnd rppd w=5e-6 l=0.5e-6 m=1 b=0
XR2 edc n2 gnd rppd w=5e-6 l=0.5e-6 m=1 b=0
* ROUTE BRANCHES
R1 c r1 0.08
L1 r1 c_1 40p
R2 c r2 0.08
L2 r2 c_2 40p
R3 erf r3 0.05
L3 r3 erf_1 20p
R4 erf r4 0.05
L4 r4 erf_2 20p
R5 b b_1 0.2
R6 b b_2 0.2
K1_2 L1 L2 0.3
K3_4 L3 L4 0.25
.ends route_check_pair
