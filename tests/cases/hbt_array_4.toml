cell = "hbt_array_4"
generator = "hbt_array"
emitters_per_unit = 2
units = 4
ballast_length = 0.5
ballast_ohm = 40.0
feed_width = 10.0
feed_length = 12.0
bypass_width = 5.0
bypass_length = 12.0
bypass_limit_ph = 10.0
collector_width = 2.0
emitter_feed_width = 4.0
base_width = 1.3
ground_width = 5.0
feed_arm_width = 4.0
feed_arm_lift = 5.0
feed_arm_offset = 6.0
ring_width = 1.0
feed_harmonic_limit_ohm = 120.0
feed_collector_spread_limit = 1.08
feed_emitter_spread_limit = 1.25
currents = "unit_2e.currents.toml"
