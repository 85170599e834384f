loadpull {{ stage }} stage {{ cell }}, {{ corner }}, load {{ "%.3f%+.3fj"|format(load.real, load.imag) }} ohm

* MODELS
.lib cornerHBT.lib {{ hbt }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include {{ cell }}.spice
.include rppd_bias_damp.spice
.include spiral_600p.spice
.include inductor2.spice
.temp {{ temp }}
* Gear integration and a junction gmin of 1e-9 S, 1000 times the default, since an overdriven unit
* whose collector-base junction conducts otherwise stops the run on a too small time step.
.options tnom=27 method={{ method }} gmin=1e-9
{% if klu %}.options klu
{% endif %}
* ARRAY
X1 c b erf edc 0 {{ cell }}
.global sub!
Vsub sub! 0 dc 0

* BIAS AND EMITTER RETURN
Vref ref 0 dc {{ "%.6f"|format(vref) }}
Xfeed ref b rppd_bias_damp
Vreturn edc return 0
Xreturn return 0 spiral_600p

* LOAD
* The choke resonates with the two traps at f0, so the collector sees the swept load at f0,
* shorts at 2f0 and 3f0 and the supply at DC, and the DC settles within a few cycles.
Vsupply supply 0 dc {{ vdd }}
Lchoke supply c {{ "%.6e"|format(network.choke) }}
Ltrap2 c trap2 {{ "%.6e"|format(network.trap2_l) }}
Ctrap2 trap2 0 {{ "%.6e"|format(network.trap_c) }}
Ltrap3 c trap3 {{ "%.6e"|format(network.trap3_l) }}
Ctrap3 trap3 0 {{ "%.6e"|format(network.trap_c) }}
Cblock c series {{ "%.6e"|format(network.block_c) }}
Lseries series load {{ "%.6e"|format(network.series_l) }}
Rload load sense {{ "%.6f"|format(network.resistance) }}
Vload sense 0 dc 0
{% if analysis == "ac" %}Iprobe 0 c dc 0 ac 1
{% endif %}
* SOURCE
* An open-circuit sine whose amplitude steps through the drive list, behind the source impedance.
Vamplitude amplitude 0 dc 0 pwl({{ amplitude }})
Bsource source 0 v = v(amplitude) * sin({{ "%.9e"|format(omega) }} * time)
Rsource source drive {{ "%.6f"|format(source.resistance) }}
{% if source.series_l > 0 %}Lsource drive input {{ "%.6e"|format(source.series_l) }}
{% else %}Csource drive input {{ "%.6e"|format(source.series_c) }}
{% endif %}Vin input erf dc 0
Rhold erf 0 1meg  ; gives erf, which the feed MIMs isolate, a DC level

.control
set num_threads=1
{% if analysis == "bias" %}
* BIAS SWEEP
set wr_singlescale
set wr_vecnames
dc Vref {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
let collector_current = -i(Vsupply)
wrdata bias.txt collector_current
{% elif analysis == "ac" %}
* OUTPUT ADMITTANCE
* One ampere into the collector, so v(c) is the impedance there.
op
let quiescent_ma = -i(Vsupply) * 1000
print quiescent_ma
ac lin 1 {{ frequency }} {{ frequency }}
let z_real = real(v(c))
let z_imag = imag(v(c))
print z_real z_imag
{% else %}
* STEPPED DRIVE
op
let quiescent_ma = -i(Vsupply) * 1000
print quiescent_ma
save {{ saved|join(" ") }}
tran {{ step }} {{ "%.6e"|format(stop) }} 0 {{ step }}
set filetype=binary
write loadpull.raw
rusage all
{% endif %}
.endc

.end
