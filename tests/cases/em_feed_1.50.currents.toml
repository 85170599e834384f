source = "EM check case: 1.5 mA through each rppd of the cell."

[terminal.feed]  # both ends of each rppd
pins = ["rppd.ends"]
dc_ma = 1.5
rms_ma = 1.5
peak_ma = 1.5
