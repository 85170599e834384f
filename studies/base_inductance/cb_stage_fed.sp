cb_stage_fed power array in common base behind the stage's feeds, S-parameters from 1 to 60 GHz

* MODELS
* run.py rewrites the corner sections, the temperature, the supply, the array and vref for each case.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include hbt_array_24.spice
.include rppd_bias_damp.spice
.include spiral_300p.spice
.include spiral_600p.spice
.include inductor2.spice

.param vref=0.9  ; stands for the mirror's output, set by the bias search
.temp 27
.options tnom=27

* ARRAY
X1 c b erf edc 0 hbt_array_24
.global sub!
Vsub sub! 0 dc 0

* BIAS AND RETURNS
Vref ref 0 dc {vref}
Xfeed ref b rppd_bias_damp
Xreturn edc 0 spiral_600p
Xload supply c spiral_300p
Vsupply supply 0 dc 1.5  ; ideal, so also the supply bypass

* PORTS
* Port 2 is the stage's Ropt. Port 1 drives erf directly because the feed MIMs block DC.
Vport1 erf 0 dc 0 ac 1 portnum 1 z0 50
Cblock c port2 1
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 35

.control
set num_threads=1

op
let collector_ma = -i(Vsupply) * 1000
let base_ma = -i(Vref) * 1000
let base_mv = v(b) * 1000
let edc_mv = v(edc) * 1000
print collector_ma base_ma base_mv edc_mv

* SMALL SIGNAL
* wrs2p writes Rbase into the header for both ports, so run.py sets the port impedances itself.
sp lin 591 1e9 60e9
let Rbase = 50
wrs2p cb_stage_fed.s2p
.endc

.end
