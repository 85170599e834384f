Degenerated 1:8 current mirror
==============================

mirror_8 is the library's bias mirror. It copies a 0.25 mA reference eight times into a 2 mA
output with npn13G2 units of one emitter each. Every unit has its own rppd in its emitter, 2 um
wide and 7.43 um long for 1 kohm, which drops 250 mV at the unit's 0.25 mA. With the unit's 1/gm
of about 136 ohm that makes 1 + gm R about 8, so a Vbe difference between units moves their
currents eight times less than in a plain mirror.

The reference unit is diode connected. A Metal1 bar at the end of its collector strip joins its
collector to its base, and the reference current reaches the diode through the base strap.

Ports
-----

========  ======  =============================================================
port      layer   connection
========  ======  =============================================================
out       Metal3  the eight output collectors, leaving at the top edge
ref       Metal3  the reference collector and every working base, at the top edge
gnd       Metal2  the far end of every rppd and the dummies, at the bottom edge, tied to the guard ring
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

Each row has a Metal2 base trunk and a Metal2 ground trunk. The output collectors rise to a
Metal3 trunk in each row, and a Metal3 spine on each side takes ref and out to the top edge. The
ground trunks end on a Metal2 spine of their own at the right edge, which leaves at the bottom
edge and is tied to the guard ring once, where it crosses the ring next to the port. The ring so
carries none of the emitter current. ``make build`` gives a cell of 70.06 x 82.84 um.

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

The figures below come from ``signoff sim signoff/tiles.toml mirror --corner NAME`` on the
extracted netlist, and ``signoff run signoff/tiles.toml --only spec -v`` reports the same worst
figure, 2.451 % at slow_hot.

===========  =======  ========  =======  ======  ========  ===============  ============
corner       process  temp C    iout mA  vref V  error %   ratio_error_pct  mirror_ratio
===========  =======  ========  =======  ======  ========  ===============  ============
typical      tt       27        1.9857   1.0649  -0.72     0.715            met
slow_hot     ss       85        1.9510   1.0442  -2.45     2.451            met
fast_cold    ff       -40       2.0025   1.0924  +0.13     0.126            met
===========  =======  ========  =======  ======  ========  ===============  ============

The reference supplies the base current of all nine units, so the error turns negative where beta
is lowest, at slow_hot.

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
Early voltage at DC                            12.24 V
1 / gm of the bare unit                        136.2 ohm
degeneration R, from its voltage and current   995.1 ohm
collector lift, 1.5 V - vref                   0.435 V
hand calculation                               -0.686 %
simulated                                      -0.715 %
=============================================  ==========

All units share the base node, so each unit's Vbe and emitter drop add to the same voltage. The
output collectors sit 0.435 V above the reference's, which at a fixed Vbe raises their current by
e = 0.435 / 12.24 = 3.6 %. The extra current lifts each output's emitter and takes as much off its
Vbe, so only x = e / (1 + gm R) = 0.43 % of the rise remains. Base current follows Vbe alone, so an
output's base current is Ib (1 + x) / (1 + e). The reference carries its own base current and the
eight outputs', which gives

   Iout / (8 Iref) = (1 + x) / (1 + (1 + 8 (1 + x) / (1 + e)) / beta)

and -0.686 % against the simulated -0.715 %. The plain form (1 + e) / (1 + 9 / beta), which leaves
the degeneration out, gives +2.4 % and the wrong sign. We take gm from the device rather than from
Ic / VT, because the model's emitter resistance and self-heating give 136 ohm against 104 ohm.

The Early voltage is low because it is measured at DC. The model's vef is 189 V, and nearly all of
the rise comes from self-heating. Each output dissipates more than the reference, and the model
card gives a one-emitter unit about 11 K/mW of thermal resistance, so the outputs run warmer.

Mismatch
--------

Row mirror_ratio_mc runs the bench 30 times with the kit's mismatch models and fixed seeds at the
typical corner. ``signoff run signoff/tiles.toml --only spec -v`` gives a worst of 3.31 % at sample
22, and ``signoff sim signoff/tiles.toml mirror --corner NAME`` runs the same samples at the other
corners for information.

===========  =======  =========================  ===============  ===============
corner       samples  worst ratio_error_pct      sigma of iout    mirror_ratio_mc
===========  =======  =========================  ===============  ===============
typical      30       3.31                       1.37 %           met
slow_hot     30       5.14                       1.45 %           not gated
fast_cold    30       3.11                       1.21 %           not gated
===========  =======  =========================  ===============  ===============

The transistor's mismatch sets the spread. The kit draws the area of every npn13G2 instance with a
sigma of 10 %, whatever its emitter count, which moves its Vbe by about 2.5 mV. The first layout
had 300 ohm of degeneration, where 1 + gm R = 3.2 left a unit's current varying by about 3.1 %, and
5 of the 30 typical samples exceeded 5 %, the worst at 6.78 %. At 1 kohm the unit's share falls to
about 1.2 %, and the ratio, which carries the reference's variation in full and the mean of the
eight outputs', to about 1.3 %, close to the 1.37 % that ngspice prints.

``make mc`` runs 300 samples at the typical corner. Its worst is 4.60 %, at sample 119, which is
3.4 sigma out and still inside the row's 5 %.

Limits of the present cell
--------------------------

- At slow_hot the systematic error of 2.45 % and the mismatch add, and one of the 30 samples there
  reaches 5.14 %. The specification runs mismatch at the typical corner only, but a beta helper for
  the base currents would take most of the systematic part away.
- The bench holds out at 1.5 V alone. No bench runs the mirror across its output range yet.
- The model has no thermal coupling between units, so the layout's shared heat is not in the
  figures.
