Cost of the route netlist in a power transient
==============================================

CI has to end within 60 minutes on a machine of two cores, and the power transients decide whether
it does. We had budgeted about 1 ms a time point for the output stage without routes. The route
netlist adds a series R and L to every branch and couples the branches by K lines, and ngspice
factors the circuit matrix with that inductance block at every Newton step. This note measures
what the reduced route netlist, which the transient benches run, costs on hbt_array_24 in a power
transient at one corner, against the schematic and the full route netlist.

Design
------

The block is hbt_array_24, twelve npn13G2 units of two emitters fed from the centre of their
collector bus, built from ``cells/hbt_array/hbt_array_24.toml``. The deck
``studies/route_cost/power_stage.sp`` puts it in common base as a power stage and includes one of
three netlists of the same subcircuit.

- The schematic, ``build/schematic/hbt_array_24.spice``, from ``make build``.
- The full route netlist, ``build/route/hbt_array_24.spice``, from ``make route``. It holds the
  same devices, read from the layout, with one series R and L for each branch of each net, a skin
  ladder on most of them, and a K line for every mutual term the extractor keeps, 12,946 of them.
- The reduced route netlist, ``build/route/reduced/hbt_array_24.spice``, from the same command. Its
  branches keep their DC resistance with a shunt across the inductor for the skin loss, and only
  the collector, the emitter feed and the ground branches coupled to them keep their mutual terms,
  2,301 K lines (Route extractor, Reduced netlist).

======  ===========================================================================================
node    bench connection
======  ===========================================================================================
erf     28 GHz sine source of 4 ohm, 8 dBm available (0.449 V peak), through an ideal 100 pF block
c       1.5 V through an ideal 10 nH choke, and a 35 ohm load through an ideal 10 pF block
b       ideal DC source at the base voltage of the bias search
edc     ideal 1 nH to ground
gnd     ground
======  ===========================================================================================

At 28 GHz the blocks show 0.06 and 0.57 ohm, the choke 1.76 kohm and the emitter return 176 ohm.
We kept the ideal elements finite so that every bias time constant stays under 10 cycles.

Bias and analysis
-----------------

The base is held at the voltage that gives 9.6 mA of collector current on the schematic at the
typical corner, found once by a DC sweep of the base from 0.75 to 1.0 V in 1 mV steps. The route
netlists run at the same base voltage, so their bias shows what the route resistance of the
emitter return does.

Every run uses the kit's typical models at 27 C, the kit's .spiceinit copied beside the deck,
PDK=ihp-sg13g2 and one thread. It computes the operating point, then a transient of 1000 cycles at
28 GHz with a 1 ps maximum step, and saves only four vectors.

- The cost of a run is ngspice's own transient analysis time, read from the statistics that
  ``rusage all`` prints, which counts the rejected points with the accepted ones. A run whose
  statistics are missing or garbled fails.
- The output power is the 28 GHz component of ``v(out)`` into 35 ohm over the last 50 cycles, and
  half the peak-to-peak swing of ``v(c)`` must agree with it within 2.5 dB.

The schematic, the reduced netlist under KLU and the schematic again run whole, and the study
fails if any stops short. Three probes stop at 1,000 points to price a point: the reduced netlist
under the default solver, the full netlist under KLU, and the full netlist without its K lines,
which the load-pull bench ran on before. The cost limits, at most three times the schematic's
whole-run analysis time on each array and every transient of output_stage and cbdpa projected
within 40 minutes on two cores, are read from the extractor's design file, and the study exits 1
past either.

.. code-block:: console

   python3 studies/route_cost/run.py

Results
-------

The tables are taken from the output of ``python3 studies/route_cost/run.py`` on the reduced
netlist of commit eadceb0, whose shunts are fitted at 2f0. The runner found the base voltage at
0.86495 V. The machine's load average was 2.7 to 3.0 on eight cores during the runs.

===================  =======  =========  ======  ========  ==========  ==========  ========
run                  K lines  equations  points  rejected  iterations  analysis s  ms/point
===================  =======  =========  ======  ========  ==========  ==========  ========
schematic            0        218        35723   0         126338      11.36       0.318
reduced_klu          2301     792        35724   2         122702      63.59       1.780
reduced              2301     792        1000    2         3501        12.47       12.469
route_klu            12946    1082       1000    0         3511        16.45       16.451
route_no_mutual      0        1082       1000    2         3407        0.81        0.810
schematic_repeat     0        218        35723   0         126338      11.87       0.332
===================  =======  =========  ======  ========  ==========  ==========  ========

- The reduced netlist under KLU ran 1000 cycles in 63.59 s of analysis time, 5.60 times the
  schematic's 11.36 s, against the limit of 3. It needed one point more than the schematic and
  rejected two.
- The two equal runs of the schematic took 11.36 and 11.87 s, 4 % apart, far less than the margin
  by which the reduced netlist misses its limit.
- The full route netlist costs 16.5 ms a point under KLU, 52 times the schematic, and the reduced
  one 12.5 ms a point under the default solver. The benches run the reduced netlist under KLU.
- Without K lines the full netlist costs 0.81 ms a point, less than the reduced one, but the route
  check finds it off the full netlist by up to 0.12 in K min and 22 % in a far unit's impedance.

The run before, at commit 9d7016f, timed the same netlist with its shunts fitted at the carrier:
69.16 s against the schematic's 9.98 and 8.34 s, 6.93 times the first, at a load average of 2.0 to
2.1. The shunts' fit changes no node and no K line, so the two runs differ by the machine's load
and not by the netlist. An earlier run, at commit 1cfadc2, timed the reduced netlist that kept the
terms of the collector and emitter feed alone, 390 K lines: 31.05 s against the schematic's
12.80 s, 2.43 times, within the limit. The route check found that netlist far from the full one
(Route extractor, Reduced netlist), and the design file now keeps the coupled ground branches as
well.

Both route netlists idle at 7.95 mA at the schematic's base voltage, since the reduced netlist
keeps every branch's DC resistance. The reduced netlist's whole run gives 10.16 dBm against the
schematic's 13.51 dBm at this base voltage, with the FFT and the collector swing 0.2 dB apart.

What it means for CI
--------------------

output_stage runs nine power transients (three corners and the two specification faults at three
corners each), nine kick runs and 20 paths samples, and cbdpa the same less the faults. With about
36,000 points for each transient and 4,800 for each kick run, that is 1,958,400 time points. At the
plan's 1 ms a point for a stage without routes, times the reduced netlist's whole-run ratio of
5.60, they take 91.3 minutes on two cores, against the limit of 40. The netlist that kept the
collector and emitter feed alone projected to 39.6 minutes.

What follows
------------

- The reduced netlist misses both cost limits, by a factor of 1.9 on the array and 2.3 on the
  projection, and stands in signoff/pending with these figures. The forms that met the cost limit
  were far from the full netlist at harmonics and at the auxiliary stage's far units.
- A form with fewer coupled branches needs the ground's return to the collector bus in another
  shape, such as one branch per bus segment for the ground that returns it, which the extractor
  does not draw yet.
- The full route netlist stays for op and sparam, where it costs seconds.
- An earlier run of this study, on the corner-fed hbt_array_24 with 9,541 K lines, priced the full
  route netlist at 204 ms a point under the default solver, 577 times the schematic.

What was simulated and what was not
-----------------------------------

We simulated hbt_array_24 alone, as the schematic, as the reduced route netlist under KLU whole, and
as the reduced netlist under the default solver and the full netlist with and without its K lines
for their first 1,000 points, in one power transient at the typical corner and one drive level,
with an ideal source, load, choke, blocks and bias.

We did not simulate the following.

- The output stage, whose cost per point is higher than the array's, and hbt_array_28.
- The other corners, a stepped drive, the kick runs and the paths samples. Their cost per point
  was taken to equal that of this run.
- The accuracy of the reduced netlist, which the route check measures (Route extractor, Route
  check).
- CI's own machine. The runs share a machine of eight cores with other work, whose load the runner
  prints.
