route_stage {{ cell }} in common base behind the stage's feeds, {{ corner }}, {{ netlist }} route netlist

* MODELS
.lib cornerHBT.lib {{ hbt }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include {{ cell }}.spice
.include rppd_bias_damp.spice
.include spiral_300p.spice
.include spiral_600p.spice
.include inductor2.spice

.temp {{ temp }}
.options tnom=27

* ARRAY
X1 c b erf edc 0 {{ cell }}
.global sub!
Vsub sub! 0 dc 0

* BIAS AND RETURNS
Vref ref 0 dc {{ "%.9f"|format(vref) }}  ; stands for the mirror's output
Xfeed ref b rppd_bias_damp
Xreturn edc 0 spiral_600p
Xload supply c spiral_300p
Vsupply supply 0 dc {{ vdd }}  ; ideal, so also the supply bypass

* PORTS
* Port 2 is the stage's Ropt. Port 1 drives erf directly because the feed MIMs block DC.
Vport1 erf 0 dc 0 ac 1 portnum 1 z0 50
Cblock c port2 1
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 35

.control
set num_threads=1

op
let collector_ma = -i(Vsupply) * 1000
print collector_ma
{% if analysis == "sp" %}
* SMALL SIGNAL
* Each port's S-parameters refer to its own z0, although wrs2p writes Rbase into the header for both.
sp lin 591 1e9 60e9
let Rbase = 50
wrs2p route_stage.s2p
{% endif %}.endc

.end
