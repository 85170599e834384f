source = "a test table: collector and base currents of one npn13G2 unit"

[terminal.collector]
pins = ["npn13G2.C"]
dc_ma = 0.25
rms_ma = 0.25
peak_ma = 0.25

[terminal.base]
pins = ["npn13G2.B"]
dc_ma = 0.005
rms_ma = 0.005
peak_ma = 0.005
