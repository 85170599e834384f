* Made-up emitter return of 600 pH and 1 ohm.
.subckt spiral_600p a b
R1 a m 1
L1 m b 600p
.ends spiral_600p
