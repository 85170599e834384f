cb_stage hbt_array_8 in common base behind a base inductance, S-parameters from 1 to 60 GHz

* MODELS
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include hbt_array_8.spice

.param lb=25p  ; base route, rewritten by run.py for each run
.param vbase=0.9
.param ibias=3.1667m  ; 9.5 mA over 24 emitters, scaled to 8
.temp 27
.options tnom=27

* BLOCK
X1 c b erf edc 0 hbt_array_8

* BIAS
* The sink sets the emitter current whatever the base-emitter voltage, and with the
* base at 0.9 V the edc node settles a few tens of mV above ground.
Ibias edc 0 dc {ibias}
Lbase b base_dc {lb}
Vbase base_dc 0 dc {vbase}
Lchoke c supply 1
Vsupply supply 0 dc 1.5

* PORTS
* Port 1 drives erf directly because the feed MIMs already block DC.
Vport1 erf 0 dc 0 ac 1 portnum 1 z0 50
Cblock c port2 1
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

op
let collector_ma = -i(Vsupply) * 1000
let edc_mv = v(edc) * 1000
print collector_ma edc_mv

sp lin 591 1e9 60e9
let Rbase = 50
wrs2p cb_stage.s2p
.endc

.end
