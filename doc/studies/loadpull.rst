Load-pull and sizing of the CB stages
=====================================

The output stage has two common-base stages, the main stage on hbt_array_24 in class AB and the
auxiliary stage on hbt_array_28 in class C. This note describes the load-pull bench on the
arrays' route netlists that sizes both. For each stage and corner it is to give the optimum load
at saturation with its Ropt and Cdev, which the combiner and interstage synthesis start from, and
to check the peak current per emitter, the junction voltages against the kit's ratings, the gain
chain of the whole PA and the units' temperatures. The status section says how far the runs have
come.

Bench
-----

The deck ``benches/loadpull.sp`` is a template that ``phenix_tiles/loadpull.py`` fills for each
stage, corner and load. Its numbers live in ``benches/loadpull.toml``. The array is the route
netlist of its cell from ``make route``'s extractor, written with ``--mutual none``, so every route
branch keeps its R, its skin ladder and its L but no K line. The cost section below says why, and
what the kept mutual terms change at one point.

======  ===========================================================================================
node    bench connection
======  ===========================================================================================
erf     the drive, an ideal sine behind the source impedance (an ideal R with a series L or C)
c       1.5 V through an ideal choke, and the swept load with ideal traps at 2f0 and 3f0
b       an ideal reference through rppd_bias_damp, the 25 ohm of the planned bias feed
edc     the extracted spiral_600p to ground, the planned emitter return
gnd     ground
======  ===========================================================================================

The collector network is ideal. The choke resonates with the two series traps at f0, so the
collector sees the swept load at f0, a short at 2f0 and 3f0 and the supply at DC, and its DC
settles within a few cycles where a large choke would take hundreds. The fundamental branch is a
block, a series L and the load resistor, and Pout is the power in that resistor. A test compares
the network with an ngspice AC run of the same elements.

Each run is one transient. The drive steps through a fixed list of available powers, 20 cycles
each with a one-cycle ramp, and the first level 40 cycles longer, at a 1 ps maximum step,
under Gear integration with a junction gmin of 1e-9 S, and with one thread. The trapezoidal rule
and smaller gmin values stopped overdriven runs of the auxiliary stage on a too small time step. The
runner measures each step from one FFT over its last four whole periods
(``phenix_tiles/large_signal.py``). It gives Pout at f0 into the load, the power delivered into erf
at f0, the DC power of the supply and the reference, PAE, gain (Pout over the delivered power), the
input impedance and the phase of the collector against the source. A step up to saturation whose
Pout moves by more than 0.2 dB between its last two windows fails the run.

- Every sweep must reach 3 dB of compression under its highest gain, or the run fails. ngspice
  may still stop an overdriven run on a too small time step, and the bench then measures the
  whole steps before the stop, which must reach the 3 dB.
- Saturation is 3 dB of compression for the class AB main stage. For the class C auxiliary stage
  it is 1 dB, because its gain peaks only where the collector already reaches the knee, and at
  3 dB its gain is near 0 dB and its PAE gone.
- At the saturation step the runner reads every unit's junction voltages (largest collector-base,
  collector-emitter and reverse emitter-base voltage up to that step), its peak transport,
  collector and emitter current over the step's window, and the conduction angle of the summed
  collector current (the share of the period above a tenth of its peak).
- The peak current rule of 2.8 mA an emitter holds the transport current, the current carried
  across the base. The terminal currents also carry the junctions' charging currents, which at
  28 GHz are a few percent of the peak at the emitter and more at the collector, whose swing is
  large. The runner takes the emitter's current less the rate of change of the model's
  base-emitter charge (VBIC's ``qbe``, saved for every unit). A test runs one npn13G2 under a
  large collector swing and finds the same peak within 1.5 % from the collector's side, its
  current plus the rate of change of ``qbc``. Every step of the record keeps its own peak.

Bias and source
---------------

The main stage's reference is set by a DC sweep on the route netlist to 9.6 mA of quiescent
collector current, class AB. The auxiliary stage's reference is set the same way to 10 uA an
emitter, 0.28 mA for the stage, so that it is off at rest and turns on with the drive. Its
conduction angle at saturation is measured, not searched for, as the results explain.

Both stages are driven from the conjugate of their own large-signal input impedance at saturation,
found by iteration at the grid's centre. Each round runs a whole sweep, takes the input impedance
at the saturation step, and sets the source to its conjugate, until the source moves by under 5 %.
The main stage starts from 4 ohm and the auxiliary stage from 15 ohm. The auxiliary
branch of the interstage is to present this same source, so the auxiliary stage is never driven
from a match to its off state, which would leave it about 6 minus j95 ohm at small signal.

Load grid
---------

The loads form a square grid of 7 by 7 reflection coefficients on 35 ohm, 0.12 apart, around a
centre that an AC run at the bias point gives. The centre is 35 ohm in parallel with the inductance
that resonates the small-signal collector capacitance. Each load point runs in its own folder under
``build/loadpull/STAGE/CORNER/points`` with one thread, and the points are spread over the cores by
count. The chosen load is the one of highest PAE at saturation among the points that hold the
peak current rule and the three voltage ratings. It must not lie on the grid's edge, and its eight
neighbours must all have given a figure. A point elsewhere that gives none, because its sweep
stops short of 3 dB or does not settle, stays in the grid as a hole and is listed. From the chosen
load's admittance Y we take Ropt = 1 / Re(Y) and Cdev = -Im(Y) / (2 pi f0).

The centre from the small-signal capacitance need not be near the large-signal optimum. When the
best point lies on the grid's edge, the grid moves to centre it, on the same lattice of reflection
coefficients so that it keeps every point it shares, and runs only the new ones. A grid moves at
most twice. A moved grid's points at |gamma| of 0.95 or more are holes. A stage and corner whose
search or choice fails still writes its result.json, with the reason and whatever grid it has.

At the chosen load the runner makes two more runs.

- A held run keeps the saturation drive for 720 cycles. A unit's thermal time constant on the
  kit's model card is 6083 K/W times 0.83 pF, 5.0 ns or 141 cycles, far longer than a step. The
  held run reads each unit's temperature rise from the model's own thermal node, and fails when
  any unit still moves by more than 0.1 K over the last 72 cycles.
- For the main stage, a sweep at its back-off load, half the chosen load's conductance with the
  same susceptance, as the Doherty combiner presents it at small signal.

.. code-block:: console

   make loadpull

This runs both stages at the three corners of the specification, writes
``build/loadpull/STAGE/CORNER/result.json`` and ``build/loadpull/loadpull.txt``, and draws
``doc/studies/loadpull_contours.png`` with ``doc/plot_loadpull.py``. ``make loadpull-short`` runs
a 3 by 3 grid of the main stage at the typical corner, which claims no optimum. CI runs it.

Status
------

The bench, its measurement and their tests are in place, and CI runs the short form. No whole run
of both stages at three corners has finished yet, so this note has no full sizing table and no
contour plot. Only the main stage's typical corner has a chosen load, and the held temperatures
and the gain chain at slow_hot are still open. The runs so far stopped for these reasons, each of which changed the bench.

- A sweep at a grid load of low resistance ended short of 3 dB of compression at the end of its
  drive list. The lists now reach 18 dBm for the main stage and 25 dBm for the auxiliary stage.
- ngspice stopped overdriven runs of the auxiliary stage on a too small time step. Gear
  integration and a junction gmin of 1e-10 S carried most of them, and a run that stops after its
  3 dB point is now measured on its whole steps.
- Two neighbours of the main stage's best load at the typical corner moved by 0.145 dB between the
  last two windows of their first step, from the operating point, so the choice failed. The first
  level is now held 40 cycles longer, and the limit is 0.2 dB, which the high-Q back-off load needs.
- The latest run, at commit 222bb7d with its 40 more cycles at the first level, ended in the
  auxiliary stage's search at the typical centre load, where ngspice stopped at 18 dBm after
  2.91 dB of compression. That case is open.

Search at the grid centre
~~~~~~~~~~~~~~~~~~~~~~~~~

The searches of one whole run, ``make loadpull`` at commit 759ff16, settled at every corner, and
their last round gives each stage at its grid centre with its own conjugate source. The grid
choice of that run then failed as described above. The centre is 35 ohm in parallel with the
inductance that resonates the small-signal Cdev, not the chosen load.

=====  =========  ======  =======  =======  =============  =============  =========  ========  =====
stage  corner     Vref V  Iq mA    Cdev fF  centre ohm     source ohm     conduction Pout dBm  PAE %
=====  =========  ======  =======  =======  =============  =============  =========  ========  =====
main   typical    0.8918  9.60     71.2     29.36+12.87j   11.77-1.92j    210        14.29     38.3
main   slow_hot   0.8596  9.60     79.8     28.20+13.85j   13.26-1.56j    207        14.47     34.2
main   fast_cold  0.9328  9.60     62.9     30.44+11.78j   10.42-2.70j    215        14.23     43.0
aux    typical    0.7281  0.28     76.9     28.59+13.54j   15.64-0.40j    200        16.27     30.3
aux    slow_hot   0.6669  0.28     85.0     27.48+14.38j   17.35+0.43j    199        16.49     22.4
aux    fast_cold  0.8006  0.28     68.9     29.66+12.59j   13.90-1.10j    204        15.87     33.2
=====  =========  ======  =======  =======  =============  =============  =========  ========  =====

The conduction angle is in degrees at saturation, from the units' summed collector current.

- Both stages settle their source in two or three rounds. The main stage's large-signal input is
  10 to 13 ohm, the auxiliary stage's 14 to 17 ohm, well above the 2 to 4 ohm of the plan's
  budget, since the route resistance and the return spiral add to the emitters.
- At the centre the main stage gives 14.2 to 14.5 dBm at 34 to 43 % PAE, above the plan's 12.4 dBm
  for each stage.
- The auxiliary stage conducts over 199 to 204 degrees at saturation, not about 150. Its drive
  at saturation is large against any bias offset, and the summed collector current broadens once
  the collector reaches the knee. A probe outside the repository, one sweep at the typical centre
  with 17 ohm of source, read 187 degrees at the step of highest gain with the reference at
  0.728 V and 176 degrees at 0.578 V, while that gain fell from 3.4 to 2.2 dB. The bench therefore
  biases the auxiliary stage off at rest and measures its angle, where an earlier version searched
  the reference for 150 degrees and did not settle in ten rounds. The conduction study
  (``python3 -m phenix_tiles.loadpull --conduction build/loadpull/aux/typical/result.json``)
  is to record that cost once a whole run exists.

Main stage, whole grids
~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m phenix_tiles.loadpull --stage main`` at commit cff3cf0 ran the whole 7 by 7 grid of
the main stage at all three corners, every point with a figure. It wrote the typical corner's
result and then stopped at slow_hot, whose highest PAE lies on the grid's edge at
33.90+46.62j ohm, so that grid does not surround its optimum. The fast_cold result was not
written, and the held runs and back-off sweeps did not run.

==========================================  ===================
quantity                                    main, typical
==========================================  ===================
chosen load (Ropt, Cdev)                    39.45+30.40j ohm (62.9 ohm, 69.7 fF)
saturation at                               6 dBm available
Pout, PAE and gain at saturation            12.34 dBm, 45.9 %, 6.35 dB
small-signal gain, AM-PM                    9.57 dB, 1.9 deg
supply at saturation, conduction            19.04 mA, 216 deg
peak collector and emitter current          3.34 and 2.71 mA an emitter
largest Vcb, Vce and reverse Veb            2.978 V, 3.458 V, -0.384 V
knee, load line                             0.049 V, 12.24 dBm (+0.10 dB)
==========================================  ===================

- The typical optimum sits at a higher resistance and reactance than the small-signal centre
  (29.36+12.87j ohm), and the slow_hot optimum lies beyond the grid. The grid's centre has to
  come from the large-signal point, for instance the first round's best, before the grid can
  surround every corner.
- PAE over the grid runs from 1.5 to 45.9 %, and Pout from 10.2 to 16.1 dBm, the highest at
  14.23-5.29j ohm, where PAE is 1.5 %.
- No point of the grid keeps the peak collector terminal current at or under 2.8 mA an emitter,
  not even the ones of least output. The terminal current carries the collector-base junction's
  charging current, which a swing of about 3 V at 28 GHz makes a large share of it, so the rule
  of the plan, which is about the transport current at the knee, cannot be read from it. The
  bench has to read the transport current, or subtract the charging current, before the rule
  can be judged.
- The main stage's Pout at its best PAE, 12.34 dBm, sits at the plan's 12.4 dBm for each stage.

Short form at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI's ``make loadpull-short`` runs a 3 by 3 grid of the main stage around the same centre. At commit
cff3cf0 its best load gave the figures below, with the held run and the back-off sweep. The short
grid does not surround its best point, which lies on its edge, so this is not the optimum.

==========================================  ===================
quantity                                    main, typical
==========================================  ===================
load (Ropt, Cdev)                           32.13+23.86j ohm (49.9 ohm, 84.7 fF)
Pout, PAE and gain at saturation            12.89 dBm, 44.9 %, 5.91 dB
small-signal gain, AM-PM                    8.93 dB, 3.0 deg
supply at saturation, conduction            21.43 mA, 213 deg
peak collector and emitter current          3.30 and 3.01 mA an emitter
largest Vcb, Vce and reverse Veb            2.929 V, 3.324 V, -0.327 V
knee, load line                             0.125 V, 12.78 dBm (+0.11 dB)
back-off load, small-signal gain there      31.10+46.19j ohm, 11.19 dB
held at 7 dBm                               12.89 dBm, 44.9 %, hottest unit XQ1 7.57 K at 1.21 mW
==========================================  ===================

- The load-line estimate with the collector's least voltage as the knee agrees with the FFT within
  0.11 dB.
- The held run's hottest unit rises 7.57 K at 1.21 mW, where the card's 6083 K/W gives 7.36 K by
  hand.
- The peak collector current of the busiest unit is 3.30 mA an emitter, over the 2.8 mA of the
  design rule. This is the device's terminal current, which carries the collector-base junction's
  charging current as the collector swings, so it overstates the transport current, but the bench
  does not yet separate the two. Whether the chosen load of a whole grid meets the rule is open,
  and the short form prints the figure without holding it.
- The junction voltages stay within BVCBO, 3.8 V, and the emitter never rises above the base.
  The collector-emitter voltage exceeds BVCEO (1.4 V) as planned, since every base sits on its own
  bypass.

What was simulated and what was not
-----------------------------------

We simulated both stages on their route netlists without K lines, at the three corners, in the
searches above and in the grid runs that preceded each stop. We did not yet simulate the
following.

- A whole grid of the auxiliary stage, and a choice of the main stage at slow_hot and fast_cold,
  the held runs of whole grids, the back-off sweeps at slow_hot, the gain chain and the contour
  plot.
- The route netlist with its kept mutual terms. The replay (``--replay``) compares them at one
  point under KLU, and checks KLU and the trapezoidal rule on the netlist without them. Its
  first attempt, under the default solver, stopped on a too small time step after 2.6 hours, and
  its second was stopped to free the cores.
- The harmonics above 3f0, which the ideal network leaves to its elements, and the input
  harmonics, which see the source's R and series element.
