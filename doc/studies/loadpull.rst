Load-pull and sizing of the CB stages
=====================================

The output stage has two common-base stages, the main stage on hbt_array_24 in class AB and the
auxiliary stage on hbt_array_28 in class C. This note sizes both from a load-pull bench on the
arrays' route netlists. It gives each stage's optimum load at saturation with its Ropt and Cdev,
which the combiner and interstage synthesis start from, and checks the peak current per emitter,
the junction voltages against the kit's ratings, the gain chain of the whole PA and the units'
temperatures.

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

Each run is one transient. The drive steps through a fixed list of available powers, 24 cycles
each with a one-cycle ramp, at a 1 ps maximum step and under Gear integration, with one thread. The
runner measures each step from one FFT over its last four whole periods
(``phenix_tiles/large_signal.py``). It gives Pout at f0 into the load, the power delivered into erf
at f0, the DC power of the supply and the reference, PAE, gain (Pout over the delivered power), the
input impedance and the phase of the collector against the source. A step whose Pout moves by more
than 0.1 dB between its last two windows fails the run.

- Every sweep must reach 3 dB of compression under its highest gain, or the run fails.
- Saturation is 3 dB of compression for the class AB main stage. For the class C auxiliary stage
  it is 1 dB, because its gain peaks only where the collector already reaches the knee, and at
  3 dB its gain is near 0 dB and its PAE gone.
- At the saturation step the runner reads every unit's junction voltages (largest collector-base,
  collector-emitter and reverse emitter-base voltage up to that step), its peak collector and
  emitter current over the step's window, and the conduction angle of the summed collector
  current (the share of the period above a tenth of its peak). The emitter current carries the
  junction's charging current, so the conduction angle is read from the collector.

Bias and source
---------------

The main stage's reference is set by a DC sweep on the route netlist to 9.6 mA of quiescent
collector current. The auxiliary stage starts from a reference of 10 uA an emitter and is then
moved until its conduction angle at saturation is 150 degrees within 7.5 degrees.

Both stages are driven from the conjugate of their own large-signal input impedance at saturation,
found by iteration at the grid's centre. Each round runs a whole sweep, takes the input impedance
at the saturation step, and sets the source to its conjugate, until the source moves by under 5 %
(and, for the auxiliary stage, the conduction angle is within its tolerance). The auxiliary
branch of the interstage is to present this same source, so the auxiliary stage is never driven
from a match to its off state, which would leave it about 6 minus j95 ohm at small signal.

Load grid
---------

The loads form a square grid of 7 by 7 reflection coefficients on 35 ohm, 0.12 apart, around a
centre that an AC run at the bias point gives. The centre is 35 ohm in parallel with the inductance
that resonates the small-signal collector capacitance. Each load point runs in its own folder under
``build/loadpull/STAGE/CORNER/points`` with one thread, and the points are spread over the cores by
count. The chosen load is the one of highest PAE at saturation, and it must not lie on the grid's
edge. From its admittance Y we take Ropt = 1 / Re(Y) and Cdev = -Im(Y) / (2 pi f0).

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
