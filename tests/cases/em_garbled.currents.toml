source = "EM check case: a table that is not TOML."

[terminal.feed
pins = ["rppd.ends"]
dc_ma = 1.0
