* Made-up linear stand-in for the array. The collector draws 12.5 mS times the base-emitter voltage,
* the base sees 1 kohm, the emitter reaches erf through 1 pF and 10 fF feed the collector back.
.subckt hbt_array_24 c b erf edc gnd
Gcollector c edc b edc 12.5m
Rbase b gnd 1k
Cfeed erf edc 1p
Cfeedback c edc 10f
Cbypass b gnd 1p
.ends hbt_array_24
