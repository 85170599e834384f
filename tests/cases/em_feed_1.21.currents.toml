source = "EM check case: 1.21 mA through an rppd 1 um wide, just over its 1.2 mA."

[terminal.feed]  # both ends of the rppd
pins = ["rppd.ends"]
dc_ma = 1.21
rms_ma = 1.21
peak_ma = 1.21
