source = "EM check case: a terminal without its DC current."

[terminal.feed]
pins = ["rppd.ends"]
rms_ma = 1.0
peak_ma = 1.0
