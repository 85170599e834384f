source = """
Budgets table of the architecture plan, one unit of two emitters at saturation.
Each stage carries 20 mA DC, 32 mA at the fundamental and 64 mA at the peak of
its class B pulse over 24 emitters. A unit so has 1.67 mA DC, 2.58 mA rms and
5.33 mA peak at the collector. The emitter DC leaves through the ballast and
the fundamental (2.67 mA amplitude, 1.89 mA rms) through the feed MIM. The
base carries the collector DC over a beta of 100 and 4 % of the emitter RF
current, rounded up to 0.2 mA rms. The npn13G2 emitter pin is not listed: it
supplies whatever its net takes.
"""

[terminal.collector]
pins = ["npn13G2.C"]
dc_ma = 1.67
rms_ma = 2.58
peak_ma = 5.33

[terminal.base]
pins = ["npn13G2.B"]
dc_ma = 0.017
rms_ma = 0.2
peak_ma = 0.3

[terminal.emitter_dc]  # both ends of the ballast
pins = ["rppd.ends"]
dc_ma = 1.67
rms_ma = 1.67
peak_ma = 1.67

[terminal.emitter_rf]  # both plates of the feed MIM
pins = ["cmim.plates"]
dc_ma = 0.0
rms_ma = 1.89
peak_ma = 2.67
