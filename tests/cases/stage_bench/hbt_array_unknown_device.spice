* Made-up array whose device ngspice does not know.
.subckt hbt_array_24 c b erf edc gnd
XQ1 c b edc gnd npn_nokit Nx=2
.ends hbt_array_24
