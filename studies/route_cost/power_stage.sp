power_stage hbt_array_24 in common base near saturation, 1000 cycles at 28 GHz

* MODELS
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include hbt_array_24.spice

.param vbase=0.865  ; rewritten by run.py from the bias search
.param points=40000  ; accepted time points before ngspice stops, rewritten by run.py
.param frequency=28e9
.param cycles=1000
.param pav_dbm=8  ; available power of the source
.param rsource=4
.param rload=35
.param vpeak={sqrt(8 * rsource * 1e-3 * pwr(10, pav_dbm / 10))}
.csparam tstop={cycles / frequency}
.csparam points={points}
.temp 27
.options tnom=27 noinit

* ARRAY
X1 c b erf edc 0 hbt_array_24

* BIAS
* The choke, the blocks and the emitter return are ideal but finite, so that every
* bias time constant stays under 10 cycles and the stage settles well inside the run.
Vbase b 0 dc {vbase}
Lreturn edc 0 1n  ; 176 ohm at the carrier
Vsupply supply 0 dc 1.5
Lchoke supply c 10n  ; 1.76 kohm at the carrier

* LOAD
Cout c out 10p  ; 0.57 ohm at the carrier
Rload out 0 {rload}

* DRIVE
Vsource source 0 dc 0 sin(0 {vpeak} {frequency})
Rsource source drive {rsource}
Cin drive erf 100p  ; 0.06 ohm at the carrier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let collector_ma = -i(Vsupply) * 1000
print collector_ma

save v(c) v(erf) v(out) i(Vsupply)
stop after $&points
tran 1p $&tstop 0 1p
wrdata waveform.txt v(c) v(erf) v(out) i(Vsupply)
rusage all
.endc

.end
