* Made-up collector feed of 300 pH and 1 ohm.
.subckt spiral_300p a b
R1 a m 1
L1 m b 300p
.ends spiral_300p
