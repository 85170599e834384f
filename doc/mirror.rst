Degenerated 1:8 current mirror
==============================

mirror_8 is the library's bias mirror. It copies a 0.25 mA reference eight times into a 2 mA
output with npn13G2 units of one emitter each. Every unit has its own rppd in its emitter, 2 um
wide and 2.04 um long for 300 ohm, which drops 75 mV at the unit's 0.25 mA. That is about three
thermal voltages, so a small Vbe difference between units moves their currents far less than in a
plain mirror.

The reference unit is diode connected. A Metal1 bar at the end of its collector strip joins its
collector to its base, and the reference current reaches the diode through the base strap.

Ports
-----

========  ======  =============================================================
port      layer   connection
========  ======  =============================================================
out       Metal3  the eight output collectors, leaving at the top edge
ref       Metal3  the reference collector and every working base, at the top edge
gnd       Metal1  the far end of every rppd, the dummies, the guard ring and the substrate
========  ======  =============================================================

Placement
---------

The nine working units sit in a 3 x 3 common-centroid core, with the reference in the centre and
the eight outputs around it. A linear gradient across the core then moves the mean of the outputs
as much as the reference. A ring of 16 dummy units with every terminal on gnd surrounds the core,
so each working unit has the same neighbours on every side. A substrate guard ring closes the cell.

::

   . . . . .
   . a a a .
   . a b a .      a = out, b = ref, . = dummy
   . a a a .
   . . . . .

Each row has a Metal2 base trunk and a Metal2 ground trunk tied to the ring at both ends. The
output collectors rise to a Metal3 trunk in each row, and a Metal3 spine on each side takes ref and
out to the top edge. ``make build`` gives a cell of 67.56 x 64.06 um.

Bench
-----

benches/mirror.sp is the bench mirror of signoff/tiles.toml. It drives ref with an ideal 0.25 mA,
holds out at the nominal output voltage {vdd} of 1.5 V with a voltage source, and ties gnd to 0.
It prints four figures.

- ratio_error_pct is ``100 |Iout - 8 Iref| / (8 Iref)``, the magnitude of the output error against
  eight times the reference. Rows mirror_ratio and mirror_ratio_mc of signoff/tiles.limits.toml
  hold it to 5 %.
- iout_ma is the output current, which gives the error its sign.
- iref_ma is the reference current as the deck measures it.
- vref_v is the reference node, which is also the common base.

Results at the corners
----------------------

The figures below come from ``signoff run signoff/tiles.toml --only spec -v`` on the extracted
netlist. ``signoff sim signoff/tiles.toml mirror --corner NAME`` prints the currents, and with
``--schematic`` it gives the same figures to five digits.

===========  =======  ========  =======  ======  ===========  ===============  ============
corner       process  temp C    iout mA  vref V  error %      ratio_error_pct  mirror_ratio
===========  =======  ========  =======  ======  ===========  ===============  ============
typical      tt       27        2.0097   0.8926  +0.49        0.487            met
slow_hot     ss       85        1.9741   0.8555  -1.30        1.297            met
fast_cold    ff       -40       2.0275   0.9377  +1.37        1.374            met
===========  =======  ========  =======  ======  ===========  ===============  ============

Row mirror_ratio holds at every corner, with its worst at fast_cold.

Hand calculation at the typical corner
--------------------------------------

We compare the typical figure with a hand calculation from beta, the Early voltage and the
degeneration. The test ``test_typical_error_against_a_hand_calculation`` in
tests/test_mirror_bench.py runs the bench on the generated schematic and a second deck on one unit
at the reference's collector current, and ``python3 -m pytest tests/test_mirror_bench.py -rP``
prints the numbers below.

=============================================  ==========
quantity                                       typical
=============================================  ==========
beta, Ic / Ib at Vce = Vbe                     781
Early voltage at DC                            11.96 V
1 / gm of the bare unit                        136.2 ohm
degeneration R, from its voltage and current   298.6 ohm
collector lift, 1.5 V - vref                   0.607 V
hand calculation                               +0.467 %
simulated                                      +0.487 %
=============================================  ==========

All units share the base node, so each unit's Vbe and emitter drop add to the same voltage. The
output collectors sit 0.607 V above the reference's, which at a fixed Vbe raises their current by
e = 0.607 / 11.96 = 5.1 %. The extra current lifts each output's emitter and takes as much off its
Vbe, so only x = e / (1 + gm R) = 1.6 % of the rise remains. Base current follows Vbe alone, so an
output's base current is Ib (1 + x) / (1 + e). The reference carries its own base current and the
eight outputs', which gives

   Iout / (8 Iref) = (1 + x) / (1 + (1 + 8 (1 + x) / (1 + e)) / beta)

and +0.467 % against the simulated +0.487 %. The plain form (1 + e) / (1 + 9 / beta), which leaves
the degeneration out, gives +3.88 %, eight times too much. We take gm from the device rather than
from Ic / VT, because the model's emitter resistance and self-heating give 136 ohm against 104 ohm,
which is worth 0.3 points here.

The Early voltage is low because it is measured at DC. The model's vef is 189 V, and nearly all of
the 5.1 % rise comes from self-heating. Each output dissipates 0.15 mW more than the reference,
and the model card gives a one-emitter unit about 11 K/mW of thermal resistance, so the outputs run
about 1.7 K warmer.

Mismatch
--------

Row mirror_ratio_mc runs the bench 30 times with the kit's mismatch models and fixed seeds at the
typical corner. It is missed. The first line comes from ``signoff run signoff/tiles.toml --only
spec -v``, and the other two from ``signoff sim signoff/tiles.toml mirror --corner NAME``, which
also runs the samples at the named corner.

===========  =======  ======  ============================  =============  ===============
corner       samples  mean %  worst %                       over 5 %       mirror_ratio_mc
===========  =======  ======  ============================  =============  ===============
typical      30       3.02    6.78, sample 17               5              missed
slow_hot     30       3.29    8.83, sample 12               9              not gated
fast_cold    30       2.94    7.26, sample 17               6              not gated
===========  =======  ======  ============================  =============  ===============

The transistor's mismatch sets this. The kit draws the area of every npn13G2 instance with a sigma
of 10 %, whatever its emitter count, which moves its Vbe by about 2.5 mV. With 1 + gm R = 3.19 a
unit's current then varies by about 3.1 %. The ratio carries the reference's variation in full and
the mean of the eight outputs', so it varies by about 3.3 %, and the rppd adds a little more.
``signoff sim signoff/tiles.toml mirror`` prints a sigma of 0.074 mA for iout_ma, 3.7 % of 2 mA. A
5 % bar on every one of 30 samples needs a sigma of about 1.5 %.

Limits of the present cell
--------------------------

- Row mirror_ratio_mc is missed. Meeting it needs the transistor's share cut to under half, with
  more degeneration or with more units in parallel for the reference and the outputs alike, since
  the kit's variation is per instance. Either is a change to the design and stands open.
- The bench holds out at 1.5 V alone. No bench runs the mirror across its output range yet.
- The model has no thermal coupling between units, so the layout's shared heat is not in the
  figures.
