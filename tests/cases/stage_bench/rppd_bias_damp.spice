* Made-up 25 ohm feed.
.subckt rppd_bias_damp p n
R1 p n 25
.ends rppd_bias_damp
