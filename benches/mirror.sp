mirror mirror_8 output current against eight times an ideal 0.25 mA reference

* MODELS
* signoff replaces these with its corner's models and the cell it judges.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../build/schematic/mirror_8.spice

.param vdd=1.5
.param iref=0.25m  ; one unit's current

* CELL
Xdut out ref 0 mirror_8

* BIAS
Iref 0 ref_feed dc {iref}
Vref_sense ref_feed ref dc 0
Vout out 0 dc {vdd}  ; output held at the nominal output voltage

.control
set num_threads=1

op
let iref_ma = i(Vref_sense) * 1000
let iout_ma = -i(Vout) * 1000
let vref_v = v(ref)
let ratio_error_pct = 100 * abs(iout_ma - 8 * iref_ma) / (8 * iref_ma)
print iref_ma iout_ma vref_v ratio_error_pct
.endc

.end
