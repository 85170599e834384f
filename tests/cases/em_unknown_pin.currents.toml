source = "EM check case: a terminal on a device the layout does not hold."

[terminal.feed]
pins = ["rppd.ends"]
dc_ma = 1.0
rms_ma = 1.0
peak_ma = 1.0

[terminal.collector]
pins = ["npn99.C"]
dc_ma = 1.0
rms_ma = 1.0
peak_ma = 1.0
