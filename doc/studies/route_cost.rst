Cost of the route netlist in a power transient
==============================================

CI has to end within 60 minutes on a machine of two cores, and the power transients decide whether
it does. We had budgeted about 1 ms a time point for the output stage without routes. The route
netlist adds a series R and L to every branch and couples the branches by K lines, and ngspice
factors the circuit matrix with that inductance block at every Newton step. This note measures
what it costs, on hbt_array_24 in a power transient at one corner, before any bench depends on it.

Design
------

The block is hbt_array_24, twelve npn13G2 units of two emitters, built from
``cells/hbt_array/hbt_array_24.toml``. The deck ``studies/route_cost/power_stage.sp`` puts it in
common base as a power stage and includes either of two netlists of the same subcircuit.

- The schematic, ``build/schematic/hbt_array_24.spice``, from ``make build``.
- The route netlist, ``build/route/hbt_array_24.spice``, from ``make route``. It holds the same
  devices, read from the layout, with one series R and L for each branch of each net, a skin
  ladder on most of them, and a K line for every mutual term the extractor keeps.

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
We kept the ideal elements finite so that every bias time constant stays under 10 cycles. The
choke over the load takes 0.29 ns, 8 cycles, and the return over the twelve 40 ohm ballasts in
parallel takes 0.30 ns.

Bias
----

The base is held at the voltage that gives 9.6 mA of collector current at the typical corner. The
runner finds it once, on the schematic, by a DC sweep of the base from 0.75 to 1.0 V in 251 points
1 mV apart and linear interpolation. The operating point of the schematic run must then lie within
1 % of 9.6 mA. The route netlist runs at the same base voltage, so its bias shows what the route
resistance of the emitter return does.

Analysis
--------

Every run uses the kit's typical models (``hbt_typ``, ``res_typ`` and ``cap_typ``) at 27 C, the
kit's .spiceinit copied beside the deck, PDK=ihp-sg13g2 and one thread. It computes the operating
point, then a transient of 1000 cycles at 28 GHz with a 1 ps maximum step, and saves only
``v(c)``, ``v(erf)``, ``v(out)`` and ``i(Vsupply)``.

- The cost of a run is ngspice's own transient analysis time over its accepted time points, both
  read from the statistics that ``rusage all`` prints. A run whose statistics are missing or
  garbled fails, and so does a run whose waveform file has a row count other than the accepted
  points.
- The output power is the 28 GHz component of ``v(out)`` into 35 ohm, from an FFT of the last 50
  cycles resampled at 64 points a cycle. A record that is not a whole number of periods fails.
- As a second method, the runner takes half the peak-to-peak swing of ``v(c)`` over the same
  cycles as the amplitude of a sine into 35 ohm. The two must agree within 2.5 dB. A collector
  clipped to a square wave puts its fundamental 2.1 dB above this figure, while a factor of 2 in
  power is 3 dB.

ngspice stops a run after a set number of accepted points (``stop after``). The schematic and the
route netlist run whole, with a limit of 40,000 points where they need about 35,700, and the
study fails if either stops short. Three probes stop at 1,000 points, the first nanosecond, which
is enough to measure their cost per point but not to settle the stage.

- The route netlist with every mutual term, written by ``python3 -m phenix_tiles.route ...
  --mutual all``.
- The route netlist with its K lines dropped.
- The route netlist under ngspice's KLU solver (``.options klu``), which the kit's .spiceinit
  leaves off.

The runner reads the netlists that ``make build route`` leaves in build/ and fails when the route
netlist is older than its GDS. The schematic runs a second time at the end, so that the spread
between two equal runs shows. The
runner prints the load average of the machine before each run. Each run has its own folder under
``build/studies/route_cost``.

.. code-block:: console

   python3 studies/route_cost/run.py

Results
-------

The tables are taken from the output of ``python3 studies/route_cost/run.py`` at the commit this
note was committed with. The runner found the base voltage at 0.86495 V, where the schematic's
operating point gives 9.60 mA.

===================  =======  =========  ======  ========  ==========  ==========  ========
run                  K lines  equations  points  rejected  iterations  analysis s  ms/point
===================  =======  =========  ======  ========  ==========  ==========  ========
schematic            0        218        35723   0         126338      12.61       0.353
route                9541     974        35727   10        134896      7274.42     203.611
route_every_mutual   10863    974        1000    10        3989        233.93      233.926
route_no_mutual      0        974        1000    190       4554        1.20        1.198
route_klu            9541     974        1000    10        3974        14.97       14.972
schematic_repeat     0        218        35723   0         126338      13.20       0.369
===================  =======  =========  ======  ========  ==========  ==========  ========

The runs that went whole give the stage's figures over the last 50 cycles.

===================  ============  ============  ==============  =========
run                  Ic at op, mA  Pout FFT dBm  Pout swing dBm  supply mA
===================  ============  ============  ==============  =========
schematic            9.60          13.51         12.48           27.57
route                8.03          11.43         11.19           21.33
schematic_repeat     9.60          13.51         12.48           27.57
===================  ============  ============  ==============  =========

The route netlist costs 204 ms a time point against 0.353 ms for the schematic, a ratio of 577.
Its whole run took 7,274 s of analysis time, two hours, for 36 ns of one array. The two equal runs
of the schematic differ by 4.5 %, so the ratio is far beyond the spread of the measurement.

The cost is in the factoring of the matrix. The ngspice log of the route run
(``build/studies/route_cost/route/ngspice.log``) gives 6,744 s of the 7,274 s to it. The 974
equations hold 22,917 non-zeroes, and factoring adds 35,092 more. The probes show where they come
from.

- Without its K lines the route netlist costs 1.2 ms a point, 3.4 times the schematic. That is the
  price of the 756 extra equations of the branches and their skin ladders. This probe also
  rejected 190 points in its first 1,000, so a whole run would need more points than the
  schematic.
- With every mutual term it costs 234 ms a point over its first 1,000 points, 15 % more than the
  whole route run. The rule keeps 9,541 of the 10,863 pairs, so it saves little. At that cost a
  whole run would take about 139 minutes, which is why this run stops at the limit.
- Under the KLU solver the route netlist costs 15 ms a point over its first 1,000 points, 14 times
  less than the whole run under the default solver and still 42 times the schematic.

The route netlist does not break the stage. Both whole runs pass the check of the FFT against the
collector swing, within 1.0 dB on the schematic and 0.2 dB on the route netlist. The route netlist
gives 11.43 dBm, 2.1 dB under the schematic, and draws 21.3 mA from the supply where the schematic
draws 27.6 mA. At the same base voltage the route netlist idles at 8.03 mA, not 9.60 mA, since the
route resistance of the emitter return adds to the ballast. We did not separate that from the
route's other effects on the drive.

What it means for CI
--------------------

output_stage runs nine power transients (three corners and the two specification faults at three
corners each), nine kick runs and 20 paths samples. With about 36,000 points for each transient
and 4,800 for each kick run, that is 1,087,200 time points. The runner prices them at the cost per
point of each run. It gives two cores half the time of one, since the 38 runs are independent.

===================================  ========  ==========  ===========
cost per point                       ms        1 core min  2 cores min
===================================  ========  ==========  ===========
schematic                            0.353     6.4         3.2
route                                203.611   3689.4      1844.7
route_every_mutual                   233.926   4238.7      2119.4
route_no_mutual                      1.198     21.7        10.8
route_klu                            14.972    271.3       135.6
the budget's 1 ms times 577          577.028   10455.7     5227.9
===================================  ========  ==========  ===========

The budget does not hold with the route netlist as the extractor writes it. At the measured cost
of one array, output_stage alone needs 1,845 minutes on CI's two cores, 31 times the 60 minutes
that the whole of CI may take. The stage holds two arrays, the combiner, the interstage and their
spirals, so its cost per point is higher than the array's, and the runs of cbdpa come on top.

Even the route netlist without K lines leaves little room. At the array's 1.2 ms a point,
output_stage takes 10.8 minutes on two cores before the rest of the stage is counted. Under KLU
the kept mutual terms still cost 136 minutes.

What follows
------------

- The route netlist cannot enter the CI transients with thousands of K lines. Its mutual terms
  have to be cut to far fewer, or replaced by a form that keeps the matrix sparse, before any bench
  of the stage runs on it.
- Dropping them all is no answer. The second part of the base inductance study finds the least K
  of hbt_array_24 from 1 to 60 GHz at 0.87 on the route netlist without mutual terms, against 1.30
  with the kept ones, so a cut has to keep the coupling between the ground mesh and the routes
  beside it.
- The KLU solver is worth a factor of 14 on a dense route netlist. Its accuracy on our decks has
  to be checked against the default solver before a bench uses it.
- The next power bench on a route netlist should be timed again on the whole stage, and CI's
  stage times should show the result.

What was simulated and what was not
-----------------------------------

We simulated hbt_array_24 alone, as the schematic and as the route netlist of the extractor, in one
power transient at the typical corner and one drive level, with an ideal source, load, choke,
blocks and bias.

We did not simulate the following.

- The output stage. It holds two arrays, the combiner, the interstage and the spirals with their
  own extraction, so its cost per point is higher than the array's.
- The other corners, a stepped drive, the kick runs and the paths samples. Their cost per point
  was taken to equal that of this run.
- The route netlist with every mutual term, without K lines and under KLU for a whole run. Their
  figures come from the first 1,000 points only.
- The accuracy of the KLU solver, which the kit's .spiceinit reports as not yet right for every
  simulation. We measured only its cost.
- CI's own machine. The runs share a machine of eight cores with other work, whose load the runner
  prints.
