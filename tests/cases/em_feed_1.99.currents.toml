source = "EM check case: an rppd fed through a 1.00 um Metal2 line, just under the line's 2.0 mA."

[terminal.feed]  # both ends of the rppd
pins = ["rppd.ends"]
dc_ma = 1.99
rms_ma = 1.5
peak_ma = 2.5
