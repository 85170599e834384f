* The cells of bench stage
* route_apply_stage, extracted by the project
* route_apply_stage
.subckt hbt_array_24 c b erf edc gnd
XQ1 c b e1 gnd npn13G2 nx=2
XR1 e1 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC1 erf e1 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB1 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ2 c b e2 gnd npn13G2 nx=2
XR2 e2 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC2 erf e2 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB2 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ3 c b e3 gnd npn13G2 nx=2
XR3 e3 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC3 erf e3 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB3 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ4 c b e4 gnd npn13G2 nx=2
XR4 e4 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC4 erf e4 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB4 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ5 c b e5 gnd npn13G2 nx=2
XR5 e5 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC5 erf e5 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB5 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ6 c b e6 gnd npn13G2 nx=2
XR6 e6 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC6 erf e6 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB6 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ7 c b e7 gnd npn13G2 nx=2
XR7 e7 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC7 erf e7 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB7 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ8 c b e8 gnd npn13G2 nx=2
XR8 e8 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC8 erf e8 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB8 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ9 c b e9 gnd npn13G2 nx=2
XR9 e9 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC9 erf e9 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB9 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ10 c b e10 gnd npn13G2 nx=2
XR10 e10 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC10 erf e10 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB10 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ11 c b e11 gnd npn13G2 nx=2
XR11 e11 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC11 erf e11 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB11 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ12 c b e12 gnd npn13G2 nx=2
XR12 e12 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC12 erf e12 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB12 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
.ends hbt_array_24

.subckt hbt_array_28 c b erf edc gnd
XQ1 c b e1 gnd npn13G2 nx=2
XR1 e1 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC1 erf e1 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB1 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ2 c b e2 gnd npn13G2 nx=2
XR2 e2 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC2 erf e2 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB2 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ3 c b e3 gnd npn13G2 nx=2
XR3 e3 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC3 erf e3 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB3 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ4 c b e4 gnd npn13G2 nx=2
XR4 e4 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC4 erf e4 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB4 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ5 c b e5 gnd npn13G2 nx=2
XR5 e5 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC5 erf e5 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB5 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ6 c b e6 gnd npn13G2 nx=2
XR6 e6 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC6 erf e6 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB6 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ7 c b e7 gnd npn13G2 nx=2
XR7 e7 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC7 erf e7 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB7 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ8 c b e8 gnd npn13G2 nx=2
XR8 e8 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC8 erf e8 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB8 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ9 c b e9 gnd npn13G2 nx=2
XR9 e9 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC9 erf e9 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB9 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ10 c b e10 gnd npn13G2 nx=2
XR10 e10 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC10 erf e10 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB10 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ11 c b e11 gnd npn13G2 nx=2
XR11 e11 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC11 erf e11 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB11 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ12 c b e12 gnd npn13G2 nx=2
XR12 e12 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC12 erf e12 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB12 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ13 c b e13 gnd npn13G2 nx=2
XR13 e13 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC13 erf e13 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB13 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ14 c b e14 gnd npn13G2 nx=2
XR14 e14 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC14 erf e14 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB14 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
.ends hbt_array_28

.subckt route_apply_stage c_main b_main erf_main edc_main c_aux b_aux erf_aux edc_aux gnd
Xmain c_main b_main erf_main edc_main gnd hbt_array_24
Xaux c_aux b_aux erf_aux edc_aux gnd hbt_array_28
Cw0 b_aux c_aux 1.29176e-15
Cw1 b_aux edc_aux 2.86821e-14
Cw16 b_aux erf_aux 6.47238e-15
Cw17 b_aux gnd 7.54314e-14
Cw18 b_main c_main 1.10848e-15
Cw19 b_main edc_main 2.43172e-14
Cw32 b_main erf_main 5.4119e-15
Cw33 b_main gnd 6.57739e-14
Cw34 c_aux edc_aux 2.3182e-16
Cw49 c_aux erf_aux 1.04957e-14
Cw50 c_aux gnd 8.17503e-14
Cw51 c_main edc_main 2.1689e-16
Cw64 c_main erf_main 1.02517e-14
Cw65 c_main gnd 7.27067e-14
Cw80 edc_aux erf_aux 3.67896e-14
Cw81 edc_aux gnd 1.8372e-13
Cw108 edc_main erf_main 3.34298e-14
Cw109 edc_main gnd 1.6106e-13
Cw200 erf_aux gnd 3.5845e-13
Cw201 erf_main gnd 3.3126e-13
.ends route_apply_stage
