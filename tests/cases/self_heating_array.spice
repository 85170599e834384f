* Made-up array of two npn13G2 units with their ballasts, in the form of the hbt_array schematic.
.subckt hbt_array_2 c b erf edc gnd
XQ1 c b e1 gnd npn13G2 Nx=2
XR1 e1 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC1 erf e1 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB1 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
XQ2 c b e2 gnd npn13G2 Nx=2
XR2 e2 edc gnd rppd w=5.0e-6 l=0.5e-6 m=1 b=0
XC2 erf e2 cap_cmim w=14.0e-6 l=24.0e-6 m=1
XB2 gnd b cap_cmim w=7.0e-6 l=24.0e-6 m=1
.ends hbt_array_2
