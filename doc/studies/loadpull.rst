Load-pull and sizing of the CB stages
=====================================

The output stage has two common-base stages, the main stage on hbt_array_24 in class AB and the
auxiliary stage on hbt_array_28 in class C. This note describes the load-pull bench on the
arrays' route netlists that sizes both. For each stage and corner it gives the load of highest PAE
at saturation with its Ropt and Cdev, which the combiner and interstage synthesis start from. It
holds the peak current per emitter and the junction voltages to their limits, and gives the gain
chain of the whole PA and the units' temperatures.

Bench
-----

The deck ``benches/loadpull.sp`` is a template that ``phenix_tiles/loadpull.py`` fills for each
stage, corner and load. Its numbers live in ``benches/loadpull.toml``. The array is the route
netlist of its cell from ``make route``'s extractor, written with ``--mutual none``, so every route
branch keeps its R, its skin ladder and its L but no K line. The kept mutual terms cost hundreds of
times the schematic a time point (Cost of the route netlist in a power transient), and the replay
in the results shows what they change at one point.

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
each with a one-cycle ramp, the first level 60 cycles and the second 40, at a 1 ps maximum step,
under Gear integration with a junction gmin of 1e-9 S, and with one thread. The trapezoidal rule
and smaller gmin values stopped overdriven runs of the auxiliary stage on a too small time step. The
runner measures each step from one FFT over its last four whole periods
(``phenix_tiles/large_signal.py``). It gives Pout at f0 into the load, the power delivered into erf
at f0, the DC power of the supply and the reference, PAE, gain (Pout over the delivered power), the
input impedance and the phase of the collector against the source. A step up to saturation whose
Pout moves by more than 0.2 dB between its last two windows fails the run.

The first level starts the networks from the operating point. After the step to the second, the
loads of high Q took more than 20 cycles to settle, so the second level lasts 40. The main stage's
list runs in 1 dB steps from 6 to 18 dBm. The auxiliary stage's runs in half-dB steps from 5 to 12
dBm, where its current and junction voltages climb fastest, so that its saturation step lies close
to 1 dB of compression, and on in 1 dB steps to 22 dBm.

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
- The peak current rule of 2.8 mA an emitter holds the transport current, the current carried across
  the base. The terminal currents also carry the junctions' charging currents, which at 28 GHz are a
  few percent of the peak at the emitter and more at the collector, whose swing is large. The runner
  takes the emitter's current less the rate of change of the model's base-emitter charge (VBIC's
  ``qbe``, saved for every unit). A test runs one npn13G2 under a large collector swing and finds
  the same current, within 1.5 % of its peak at every time point, from the collector's side, its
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
most twice. Points of a moved grid whose reflection coefficient reaches a magnitude of 0.95 are
holes. A stage and corner whose search or choice fails still writes its result.json, with the
reason and whatever grid it has.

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

Results
-------

The bench of ``make loadpull``, ``python3 -m phenix_tiles.loadpull``, ran both stages at the three
corners at commit 8ce3426 in 61 minutes on eight cores. It gives the main stage a chosen load at
every corner, with its held run and back-off sweep, and the auxiliary stage at none. The tables
below come from its ``build/loadpull/loadpull.txt`` and from ``doc/plot_loadpull.py`` at commit
e13506c, which printed them from the same results and drew the contours.

.. figure:: loadpull_contours.png

   Pout at saturation (blue, dBm) and PAE (red, dashed, %) over each stage's final grid, on
   reflection coefficients of 35 ohm. The cross marks the chosen load. Grey dots are the grid's
   points, holes included.

Search at the grid centre
~~~~~~~~~~~~~~~~~~~~~~~~~

Every search settled, in one to three rounds. The last round gives each stage at its grid centre
with its own conjugate source.

=====  =========  ======  =====  =======  ============  =============  ==========  ========  =====
stage  corner     Vref V  Iq mA  Cdev fF  centre ohm    source ohm     conduction  Pout dBm  PAE %
=====  =========  ======  =====  =======  ============  =============  ==========  ========  =====
main   typical    0.8918  9.60   71.2     29.36+12.87j  11.77-1.93j    210         14.29     38.3
main   slow_hot   0.8596  9.60   79.8     28.20+13.85j  13.26-1.56j    206         14.47     34.2
main   fast_cold  0.9328  9.60   62.9     30.44+11.78j  10.42-2.70j    214         14.23     43.0
aux    typical    0.7281  0.28   76.9     28.59+13.54j  15.00+0.00j    200         16.27     30.3
aux    slow_hot   0.6669  0.28   85.0     27.48+14.38j  17.33+0.42j    200         16.48     22.3
aux    fast_cold  0.8006  0.28   68.9     29.66+12.59j  13.87-1.11j    204         15.88     33.2
=====  =========  ======  =====  =======  ============  =============  ==========  ========  =====

Cdev is the small-signal collector capacitance of the AC run, and the conduction angle is in
degrees at saturation.

- The main stage's large-signal input is 10 to 13 ohm, the auxiliary stage's 14 to 17 ohm, well
  above the 2 to 4 ohm of the plan's budget, since the route resistance and the return spiral add
  to the emitters.
- The auxiliary stage conducts over 200 to 204 degrees at saturation, not about 150. Its drive
  at saturation is large against any bias offset, and the summed collector current broadens once
  the collector reaches the knee. The bench therefore biases it off at rest and measures its
  angle. The conduction study (``--conduction``), which would show what a lower reference costs,
  needs a chosen auxiliary load and did not run.

Main stage
~~~~~~~~~~

=========  ============  =====  =======  ======  ========  =====  =======  ========  ===  ========
corner     load ohm      Ropt   Cdev fF  at dBm  Pout dBm  PAE %  gain dB  small dB  deg  AM-PM
=========  ============  =====  =======  ======  ========  =====  =======  ========  ===  ========
typical    39.45+30.40j  62.9   69.7     6       12.34     45.9   6.35     9.56      216  1.9 deg
slow_hot   33.90+46.62j  98.0   79.8     4       10.70     43.1   6.71     10.13     219  2.0 deg
fast_cold  21.35+33.62j  74.3   120.5    4       11.20     41.5   7.22     10.33     212  8.6 deg
=========  ============  =====  =======  ======  ========  =====  =======  ========  ===  ========

The columns give the chosen load, its Ropt and Cdev, the available power of the saturation step,
and Pout, PAE and gain there, the small-signal gain of the first step, the conduction angle and
AM-PM up to saturation. The held runs give the same Pout within 0.01 dB and PAE within 0.1 %.

=========  ===========  ===========  =====  =====  =========  ======  ===============  ============
corner     It peak mA   Ic peak mA   Vcb V  Vce V  Veb rev V  knee V  load line dBm    hottest unit
=========  ===========  ===========  =====  =====  =========  ======  ===============  ============
typical    2.69         3.29         2.978  3.458  -0.384     0.051   12.23 (+0.11)    XQ12 7.20 K
slow_hot   2.05         2.75         2.808  3.394  -0.435     -0.017  10.70 (-0.00)    XQ12 5.43 K
fast_cold  2.30         4.48         3.189  3.786  -0.526     0.118   11.09 (+0.11)    XQ7 7.21 K
=========  ===========  ===========  =====  =====  =========  ======  ===============  ============

The currents are peaks an emitter of the busiest unit at saturation, It the transport current
that the 2.8 mA rule holds and Ic the collector terminal's. The voltages are the largest of any
unit up to saturation, held to BVCBO (3.8 V) and BVEBO (1.0 V). The load line is the hand
estimate, with the FFT's Pout above it in brackets, and the hottest unit's rise is over ambient
at the end of the held run.

- The main stage holds every rating at its chosen load at every corner. At typical the chosen
  load is also the grid's highest PAE. At slow_hot and fast_cold the grid moved once to centre
  its best point. At fast_cold the highest PAE of all, 48.2 % at 33.31+36.60j ohm, takes Vce to
  3.878 V, over its rating, and the chosen load is the best within every rating.
- Ropt is 63 to 98 ohm and Cdev 70 to 120 fF, well above the 35 ohm of the plan's budget. Pout at
  saturation is 10.7 to 12.3 dBm, against the plan's 12.4 dBm for each stage.
- The collector terminal's peak runs 0.6 to 2.2 mA above the transport current, most at fast_cold,
  where the collector swings furthest.
- The load-line estimate, with the collector's least voltage as the knee, agrees with the FFT
  within 0.11 dB at every corner.
- The held runs last 720 cycles, and every unit's rise settles within 0.1 K over the last 72. The
  hottest unit rises 5.4 to 7.2 K. The self-heating study (Self-heating of the ballasted power
  arrays, Results) takes the units from these runs.

Back-off and the gain chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The back-off sweep runs the main stage at half the chosen load's conductance with the same
susceptance.

=========  ============  ===========  ========  =====
corner     load ohm      small dB     Pout dBm  PAE %
=========  ============  ===========  ========  =====
typical    37.26+57.43j  11.26        10.15     37.0
slow_hot   22.89+62.95j  11.13        7.80      33.2
fast_cold  13.61+42.86j  11.15        9.20      25.3
=========  ============  ===========  ========  =====

The gain chain at slow_hot takes the plan's budget for every block but the main CB stage: the
driver 7.9 dB, the input balun -1.5 dB, the interstage with its balun -2.5 dB, the combiner
-1.2 dB and the capacitor corner's detuning -1.0 to -0.5 dB. The specification's PA gain is
12 dB, and the plan adds a pre-driver where the margin is under 1 dB.

===================  ========  ==============  ==============
main CB load         CB dB     PA dB           margin dB
===================  ========  ==============  ==============
chosen               10.13     11.83 to 12.33  -0.17 to +0.33
back-off             11.13     12.83 to 13.33  +0.83 to +1.33
===================  ========  ==============  ==============

At small signal the Doherty combiner gives the main stage its back-off load, so the second row is
the PA's small-signal gain. Its margin falls under 1 dB at the capacitor corner, and at the chosen
load the chain misses 12 dB. We therefore record the decision that the PA needs a pre-driver. The
driver's design takes it up (plan:driver).

Auxiliary stage
~~~~~~~~~~~~~~~

No corner has a chosen auxiliary load. The table gives the load the bench would choose, the
highest PAE within every rating, or at fast_cold, where no load holds them, the highest of all.

=========  ============  ========  =====  ==========  =====  =====  =========  ===========================
corner     load ohm      Pout dBm  PAE %  It peak mA  Vcb V  Vce V  Veb rev V  why it is not chosen
=========  ============  ========  =====  ==========  =====  =====  =========  ===========================
typical    34.73+46.70j  11.87     45.5   2.41        3.556  3.782  -0.031     four neighbours are holes
slow_hot   32.44+46.44j  12.30     38.7   2.69        3.453  3.617  0.220      three neighbours are holes
fast_cold  31.83+36.87j  12.50     47.7   2.58        3.997  4.229  -0.158     Vcb and Vce over 3.8 V
=========  ============  ========  =====  ==========  =====  =====  =========  ===========================

- At typical and slow_hot the neighbours of the candidate are loads of high Q whose Pout moved by
  0.205 to 0.210 dB between the last two windows of the third level, 0 dBm, just past the 0.2 dB
  limit. The second level's 40 cycles cured the same fault one level lower, and the third level
  still has 20.
- At fast_cold no load of the grid keeps the collector within BVCBO at saturation. The
  voltage rises along the array: at the candidate the units' largest Vcb runs from 2.37 V on XQ1
  to 4.00 V on XQ14, the unit furthest along its collector row, while the main stage's units at
  its fast_cold load stay between 2.04 and 3.19 V. A probe outside the repository ran one
  auxiliary load at the typical corner again and kept its waveforms. The array's collector pin
  swung 1.83 V at f0 with under 0.05 V at 2f0 and 3f0, while the collector of XQ14 carried 0.76 V
  at 3f0 and 0.88 V at 4f0. The class C current pulses drive their harmonics through the
  inductance of the collector rows, and the traps at the pin do not reach the far units.
- A second probe outside the repository built a 4 by 4 array of the same units, 32 emitters, and
  ran it at eight loads at the typical corner. Its largest Vcb was 3.49 to 4.73 V, so fewer
  columns alone do not bring the class C stage within BVCBO.
- The candidates deliver 11.9 to 12.5 dBm at 38.7 to 47.7 % PAE with 2.4 to 2.7 mA an emitter,
  within the peak current rule, so the auxiliary stage's emitter count is not what fails.

The auxiliary stage's sizing so stays open in signoff/pending (plan:loadpull). It needs the third
level settled and a collector layout or harmonic termination that keeps the far units within
BVCBO at fast_cold.

Replay of the typical main point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replay runs the main stage's chosen typical load again, under the trapezoidal rule, under the
KLU solver, and on the route netlist with its kept mutual terms under KLU.

.. code-block:: console

   python3 -m phenix_tiles.loadpull --replay build/loadpull/main/typical/result.json --out build/loadpull_replay

It ran on the bench of commit 8ce3426 and the result above, four runs on four cores.

=============  ========  ======  ========  =====  =======  ========  =========  ======  ========
mutual terms   solver    method  Pout dBm  PAE %  gain dB  small dB  supply mA  at dBm  ms/point
=============  ========  ======  ========  =====  =======  ========  =========  ======  ========
none           default   gear    12.34     45.9   6.35     9.56      19.04      6       1.79
none           default   trap    12.33     45.8   6.35     9.94      19.03      6       1.66
none           KLU       gear    12.34     45.9   6.35     9.56      19.04      6       1.63
kept           KLU       gear    12.77     46.3   5.82     9.35      19.99      7       22.61
=============  ========  ======  ========  =====  =======  ========  =========  ======  ========

- KLU gives the default solver's figures to the printed digit, and the trapezoidal rule the same
  figures at saturation. Its small-signal gain lies 0.38 dB higher, which we have not explained.
- The kept mutual terms move the saturation step from 6 to 7 dBm and give 0.43 dB more Pout at
  0.4 % more PAE, 0.21 dB less small-signal gain and 0.53 dB less gain at saturation. The load
  was chosen without them, so these are not the figures of their own optimum.
- They cost 22.6 ms a time point under KLU, 14 times the netlist without them, and the run took
  526 s of transient time against 37 to 49 s.

Short form in CI
~~~~~~~~~~~~~~~~

CI's ``make loadpull-short`` runs a 3 by 3 grid of the main stage at the typical corner around the
same centre and holds its best point to the load line alone, since the short grid claims no
optimum. It prints the ratings it does not hold. In CI at commit e13506c its best point was
32.13+23.86j ohm, at 12.89 dBm and 44.8 % PAE, with the load line 0.11 dB under the FFT and a peak
transport current of 2.98 mA an emitter, which it printed as not held. The load-pull stage took
282 s of CI's 484.

On the centre-fed arrays of commit a20786c, ``make loadpull-short`` picks 33.76+22.96j ohm, at
12.71 dBm and 40.7 % PAE, with the load line 0.15 dB under the FFT. Its busiest unit's peak
transport current is 2.41 mA an emitter, within the 2.8 mA rule, where the corner-fed array's was
2.98 mA. The figures above this paragraph are those of the corner-fed arrays, and the stages are
sized again on the new ones.

What was simulated and what was not
-----------------------------------

We simulated both stages on their route netlists without K lines at the three corners, over the
grids above, with held runs and back-off sweeps at the main stage's chosen loads. We did not
simulate the following.

- A chosen load of the auxiliary stage, and so its held runs, its Ropt and Cdev, its conduction
  study and its self-heating at saturation.
- The route netlist with its kept mutual terms, except the one point of the replay.
- The harmonics above 3f0, which the ideal network leaves to its elements, and the input
  harmonics, which see the source's R and series element. The auxiliary stage's far units show
  that the harmonics at the units, not only at the pin, matter.
- The array's collector rows with harmonic terminations of their own.

Runs that shaped the bench
--------------------------

Each of these runs stopped or failed a choice, and each changed the bench.

- A sweep at a grid load of low resistance ended short of 3 dB of compression at the end of its
  drive list. The lists now reach 18 dBm for the main stage and 22 dBm for the auxiliary stage.
- ngspice stopped overdriven runs of the auxiliary stage on a too small time step. Gear
  integration and a larger junction gmin carried most of them, and a run that stops after its
  3 dB point is measured on its whole steps. The run at commit 222bb7d still ended in the
  auxiliary stage's search at the typical centre, stopped at 18 dBm after 2.91 dB of compression.
  With gmin at 1e-9 S that search settles. Loads far from the optimum still stop, and stay holes.
- On the main stage's whole grid at commit cff3cf0 every load read more than 2.8 mA of peak
  collector current an emitter. That is the terminal current, which carries the junctions'
  charging currents, so the bench now reads the transport current.
- The same grid's optimum at slow_hot lay on its edge, beyond the small-signal centre. Grids now
  move to centre their best point.
- A run of the working tree that became commit 165072b, with 1 dB steps through the auxiliary
  stage's 1 dB point, took that stage's saturation step as much as 1.5 dB into compression. At
  29.94+37.07j ohm at the typical corner its PAE was 47.9 % at 8 dBm, 0.37 dB compressed, and
  38.7 % at the 10 dBm step that the bench took as saturation. The list now has half-dB steps
  there.
- The run at commit 165072b left holes beside the best auxiliary loads at typical and slow_hot,
  and failed the main stage's back-off sweep at slow_hot, all on the second level, whose Pout
  moved by 0.21 to 0.46 dB between its last two windows. The failed back-off sweep also stopped
  every held run. A probe outside the repository ran two of those loads again with 40 cycles a
  step, and the second level moved by 0.011 dB and 0.008 dB. The second level now lasts 40
  cycles, and a held run or back-off sweep that gives no figure no longer stops the others.
