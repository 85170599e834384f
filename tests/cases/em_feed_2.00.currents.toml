source = "EM check case: 2.0 mA DC into one end of an rppd and out of the other."

[terminal.feed]  # both ends of the rppd
pins = ["rppd.ends"]
dc_ma = 2.0
rms_ma = 1.0
peak_ma = 2.5
