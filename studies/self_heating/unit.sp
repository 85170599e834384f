unit one npn13G2 of a power array with its DC ballast, for the thermal loop gain

* MODELS
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* The parameters below are rewritten by run.py for each unit, corner and run.
.param vbase=0.9
.param vsupply=1.5
.param selft=0  ; 1 closes the model's own thermal loop
.param dtemp=0  ; K above the corner, on the transistor alone
.param nx=2
.param ballast_w=5e-6
.param ballast_l=0.5e-6
.temp 27
.options tnom=27 noinit

* UNIT
XQ c b e 0 t npn13G2_5t Nx={nx} selft={selft} dtemp={dtemp}
XR e 0 0 rppd w={ballast_w} l={ballast_l} m=1 b=0

* BIAS
Vbase b 0 dc {vbase}
Vsupply c 0 dc {vsupply}

.control
set num_threads=1
op
let collector_ma = -i(Vsupply) * 1000
let base_ma = -i(Vbase) * 1000
let emitter_v = v(e)
let rise_k = v(t)
print collector_ma base_ma emitter_v rise_k
.endc

.end
