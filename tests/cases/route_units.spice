* route_units: two npn13G2 units in array_case, after a wider cell whose name begins alike
.subckt array_case_wide c b erf edc gnd
XQ1 c b erf gnd npn13G2 Nx=4
.ends array_case_wide
.subckt array_case c b erf edc gnd
* DEVICES
XC1 gnd_1 b_2 cap_cmim w=7e-6 l=24e-6 m=1
XQ1 c_1 b_2 n5_2 gnd npn13G2 Nx=2
XQ2 c_3 b_4 n6_2 gnd npn13G2 Nx=2
* ROUTE
R1 c c_1 0.05
R2 c c_3 0.05
R3 b b_2 0.2
R4 b b_4 0.2
R5 erf n5_2 0.1
R6 erf n6_2 0.1
.ends array_case
