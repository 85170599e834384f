Base inductance of the common-base array
========================================

In common base a base inductance is regenerative, and the input of the CB Doherty PA's stage is only 3 to 4 ohm, so a route of 20 to 25 pH, about 4 ohm at 28 GHz, could matter. Our extraction from Magic gives routes no inductance, so we set up our own simulations to answer the question.

The study has two parts. The first part puts a lumped inductance in the base of hbt_array_8 and measures the base route that hbt_array_24 drew, before the array had a bypass of its own. It led to the distributed bypass that every unit now carries. The second part puts the two power arrays, with that bypass, in the bench the stage will have, on the schematic netlist and on the route netlist at the three corners of the specification. Neither array is regenerative at 28 GHz on the route netlist at any corner.

Lumped base inductance on hbt_array_8
-------------------------------------

We ran this part at commit 3f0fa66, before each unit had a bypass, and both of its tables are the output at that commit. Every unit now carries a bypass MIM from b to gnd, which this bench ties to ground, so ``lb`` no longer sits between a base and its AC ground. The same command still runs, but it no longer reproduces these figures, and the second part replaces this one for the present array.

Design
~~~~~~

The block is hbt_array_8, generated from ``cells/hbt_array/hbt_array_8.toml``. It holds four npn13G2 units of two emitters each. Each unit's emitter returns to edc through its own 40 ohm rppd ballast and is fed from erf through its own 0.5 pF cap_cmim.

The bench ``studies/base_inductance/cb_stage.sp`` includes the generated subcircuit and puts the block in common base.

======  ==================================================================================
node    bench connection
======  ==================================================================================
erf     port 1, 50 ohm, straight to the node because the feed MIMs block DC
c       port 2, 50 ohm, through an ideal 1 F block, and 1.5 V through an ideal 1 H choke
b       base inductance ``lb`` to an ideal 0.9 V source, which is also the AC ground
edc     ideal DC current sink of 3.1667 mA
gnd     ground
======  ==================================================================================

Bias
~~~~

We take 9.5 mA over 24 emitters and scale it to the 8 emitters of this block, which gives 3.17 mA. We set it with the current sink on edc, so the emitter current does not depend on the base-emitter voltage. With the base at 0.9 V the edc node settles at 36 mV, as the ngspice log of each run prints. The collector current is 3.16 mA in every run.

Analysis
~~~~~~~~

Each run is an ``.sp`` analysis from 1 to 60 GHz in 0.1 GHz steps, with the kit's typical models (``hbt_typ``, ``res_typ`` and ``cap_typ``) at 27 C and one thread. The base inductance takes the values 0, 10, 25, 50 and 100 pH.

The runner builds hbt_array_8 and hbt_array_24 into ``build/``, then runs one ngspice process for each value in its own folder ``build/studies/base_inductance/lb_<value>ph``. It reads each Touchstone file with scikit-rf and computes Rollett's K and delta from the S-parameters. It exits non-zero when ngspice fails, a file is missing or a figure is not a number.

.. code-block:: console

   python3 studies/base_inductance/run.py

Results
~~~~~~~

The table is taken from the output of ``python3 studies/base_inductance/run.py`` at commit 3f0fa66. K min and the greatest ``|delta|`` are taken over 1 to 60 GHz, the last four columns at 28 GHz.

=====  ======  ======  =============  ===========  ======  =======  =======
lb pH  K min   at GHz  \|delta\| max  K at 28 GHz  S21 dB  \|S11\|  \|S22\|
=====  ======  ======  =============  ===========  ======  =======  =======
0      0.308   4.9     0.860          0.516        3.70    0.577    0.986
10     -0.084  60.0    0.860          0.054        3.75    0.586    0.993
25     -0.603  60.0    0.860          -0.419       3.82    0.600    1.003
50     -0.805  60.0    0.860          -0.718       3.95    0.624    1.020
100    -0.899  50.3    0.860          -0.873       4.23    0.676    1.058
=====  ======  ======  =============  ===========  ======  =======  =======

The bare block is only conditionally stable even with no base inductance. K stays under 1 over the whole band and is lowest, at 0.31, near 5 GHz, while ``|delta|`` stays under 1. The ideal choke and the missing load network leave the collector almost lossless, with ``|S22|`` at 0.986 at 28 GHz, and that alone keeps K low. Whether K falls under 1 somewhere therefore does not tell the cases apart, and we read the sign of K and the port reflections instead.

Base inductance moves the block from conditional stability towards oscillation. At 10 pH K already turns negative at the top of the band. At 25 pH K is -0.42 at 28 GHz and ``|S22|`` is 1.003, so with 50 ohm at erf the collector shows a negative resistance at the carrier. At 100 pH ``|S22|`` reaches 1.058 at 28 GHz.

Gain does not suffer. S21 at 28 GHz rises from 3.70 dB with no base inductance to 3.82 dB at 25 pH and 4.23 dB at 100 pH, as regenerative feedback would have it.

Base route of hbt_array_24
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run reads ``build/gds/hbt_array_24.gds`` with klayout.db. It finds the Metal2 label b at the foot of the base spine, takes the merged Metal2 under it, and measures the spine at the left edge and the row trunk farthest from the port. The router sizes each piece for the current beyond it, so the spine and the trunk both taper. For each of them we take the centreline length and the length-weighted mean width and evaluate the Grover and Rosa bar formula

.. math::

   L = 0.2\,l \left[\ln\frac{2l}{w+t} + 0.5 + \frac{w+t}{3l}\right]\ \mathrm{nH}

with l, w and t in mm and a Metal2 thickness of 0.49 um. The spine and the trunk meet at a right angle, so we add their values with no mutual term.

===========================  ======  =========  ========  ====
route                        pieces  length um  width um  L pH
===========================  ======  =========  ========  ====
spine, port to far row       3       125.3      0.76      145
far row, spine to last unit  4       68.3       0.27      78
port to last unit            7       193.6                223
===========================  ======  =========  ========  ====

The base of the farthest unit sees about 220 pH of Metal2, nine times the 25 pH that prompted this study. Units nearer the port see less, and each trunk piece carries only the base current of the units beyond it, so the inductance the array sees as a whole is lower than this figure. We did not compute that shared value.

The comparison with the bench also needs scaling. At the same current density a base inductance on hbt_array_24 acts like three times that inductance on hbt_array_8, because the device impedances fall with the number of emitters. The 100 pH at the top of the sweep so stands for only about 33 pH on hbt_array_24.

What follows for the design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A base inductance of 25 pH costs stability, not gain. On hbt_array_8 it turns K negative at 28 GHz and gives the collector a negative resistance into 50 ohm.
- The base route that hbt_array_24 draws is well above 25 pH to its farthest unit. A bypass MIM at the b port leaves that route inside the regenerative loop.
- The base needs its bypass close to the units, for example at each row trunk, and route inductance has to enter extraction before the stage can be signed off.

What was simulated and what was not
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We simulated the schematic netlist of hbt_array_8 from the generator, small signal, with typical models at 27 C, 50 ohm at both ports and five values of one lumped base inductance.

We did not simulate the following.

- Other corners and temperatures.
- Any extraction. The netlist carries no route resistance, inductance or capacitance other than ``lb``.
- Real bias and bypass. The current sink, the 1 H choke, the 1 F block and the ideal 0.9 V source that grounds the base are all ideal.
- The PA's source and load networks, which set the real stability of the stage.
- hbt_array_24 in ngspice, large-signal operation, mutual inductance between routes and any EM model of the route.

Route netlist in the stage's bench
----------------------------------

Design
~~~~~~

Each unit of hbt_array now has its own base bypass, a 7 by 24 um cap_cmim (0.254 pF in the build report) from its base to gnd, the array's RF ground. A TopMetal2 mesh joins every bypass to the guard ring. We study the two power arrays of the PA.

============  =====  ========  =================
cell          units  emitters  stage
============  =====  ========  =================
hbt_array_24  12     24        main, class AB
hbt_array_28  14     28        auxiliary, class C
============  =====  ========  =================

We simulate each array on two netlists with the same name and ports. The schematic netlist from ``build/schematic`` joins every base straight to net b. The route netlist from ``build/route``, which ``python3 -m phenix_tiles.route`` writes, adds each route branch's series R, with its temperature coefficient, and its L, with the mutual terms that the extractor's rule keeps. The route rows decide.

Bench
~~~~~

The deck ``studies/base_inductance/cb_stage_fed.sp`` puts the array in common base behind the feeds the stage will have.

======  ==========================================================================================
node    bench connection
======  ==========================================================================================
erf     port 1, 50 ohm, straight to the node because the feed MIMs block DC
c       port 2, 35 ohm, through an ideal 1 F block, and spiral_300p to an ideal 1.5 V supply
b       rppd_bias_damp, 25 ohm of rppd, to an ideal DC source ``Vref`` set by the bias search
edc     spiral_600p to ground
gnd     ground, as is the substrate node of the spirals and of rppd_bias_damp
======  ==========================================================================================

The bias network is not designed yet. The ideal source stands for the output of the stage's bias mirror, and rppd_bias_damp is the feed between them. The array's own bypasses are therefore the only AC ground its bases have.

The spirals are the library's cells as our own extraction gives them in ``build/extracted``, with our inductor2 model, so the collector feed has a finite Q. The ideal supply is its own bypass. Port 2 is 35 ohm, the stage's Ropt, so the collector sees a load near the one it will have. K does not depend on the port impedances, and the runner prints the same K at 28 GHz with both ports renormalised to 50 ohm. ``|S11|``, ``|S22|``, ``|delta|`` and S21 do depend on them. S21 here lies between a 50 ohm source and a 35 ohm load and is not the gain of the stage in the PA.

Bias
~~~~

Both arrays run at 0.4 mA an emitter, which is 9.6 mA for hbt_array_24 and 11.2 mA for hbt_array_28. The auxiliary stage runs in class C near zero quiescent current. A small-signal study of an off device would read stable where the device, which conducts under drive, may not be, so we study it while it conducts, at the main stage's current density.

For each case the runner finds ``Vref`` by bisection over 0.7 to 1.1 V in 16 steps, each step one ngspice ``op`` run. The search fails when the target lies outside the currents at the two ends of that range or when its last step misses the target by more than 0.1 %. The sp run then starts from its own operating point at the ``Vref`` found, and the run fails when that collector current differs from the search's by more than 0.1 %.

Corners and analysis
~~~~~~~~~~~~~~~~~~~~

The runner reads the corners from the specification's limits for the tiles. All three run at 1.5 V.

=========  =======  =======  =======  ===========
corner     HBT      RES      CAP      temperature
=========  =======  =======  =======  ===========
typical    hbt_typ  res_typ  cap_typ  27 C
slow_hot   hbt_wcs  res_wcs  cap_wcs  85 C
fast_cold  hbt_bcs  res_bcs  cap_bcs  -40 C
=========  =======  =======  =======  ===========

The bench holds no MOS device, so the corners' MOS sections do not enter.

Each case is an ``.sp`` analysis from 1 to 60 GHz in 0.1 GHz steps with one thread. It runs in a folder of its own, ``build/studies/base_inductance/stage/<cell>_<corner>_<netlist>``, with the kit's ``.spiceinit`` copied beside the deck. A pool of at most one worker a core runs the cases. Before that the runner builds the cells, extracts the two spirals and writes the route netlists, and on hbt_array_24 also the route netlist with every mutual term (``--mutual all``). It exits non-zero when a build step or ngspice fails, a file is missing or garbled, or a figure is not a number.

.. code-block:: console

   python3 studies/base_inductance/run.py route

Results
~~~~~~~

The table is taken from the output of ``python3 studies/base_inductance/run.py route`` at the commit this note was committed with. K min and the greatest ``|delta|`` are taken over 1 to 60 GHz, the next four columns at 28 GHz. A row is regenerative at 28 GHz where K there is negative or ``|S22|`` is over 1.

============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============
cell          corner     netlist    Vref V  Ic mA   K min  at GHz  \|delta\| max  K      S21 dB  \|S11\|  \|S22\|  regenerative
============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============
hbt_array_24  typical    schematic  0.8780  9.60    1.237  44.4    0.892          1.316  3.26    0.818    0.923    no
hbt_array_24  typical    route      0.8918  9.60    1.296  36.9    0.879          1.321  3.70    0.777    0.899    no
hbt_array_24  slow_hot   schematic  0.8440  9.60    1.340  39.2    0.873          1.403  3.03    0.788    0.908    no
hbt_array_24  slow_hot   route      0.8596  9.60    1.398  33.2    0.857          1.413  3.53    0.750    0.877    no
hbt_array_24  fast_cold  schematic  0.9209  9.60    1.142  50.8    0.913          1.221  3.47    0.852    0.936    no
hbt_array_24  fast_cold  route      0.9328  9.60    1.202  42.5    0.904          1.236  3.83    0.807    0.917    no
hbt_array_28  typical    schematic  0.8802  11.20   1.224  42.9    0.895          1.286  3.39    0.839    0.918    no
hbt_array_28  typical    route      0.9022  11.20   1.262  41.1    0.880          1.289  4.14    0.780    0.872    no
hbt_array_28  slow_hot   schematic  0.8466  11.20   1.321  37.8    0.878          1.367  3.14    0.812    0.901    no
hbt_array_28  slow_hot   route      0.8713  11.20   1.367  37.2    0.859          1.387  3.94    0.753    0.845    no
hbt_array_28  fast_cold  schematic  0.9226  11.20   1.136  49.2    0.916          1.199  3.60    0.869    0.933    no
hbt_array_28  fast_cold  route      0.9417  11.20   1.176  43.1    0.904          1.203  4.28    0.808    0.895    no
============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============

No row is regenerative at 28 GHz. K stays above 1 over the whole band in every row and ``|delta|`` stays under 1, so each array is unconditionally stable at its two ports in this bench from 1 to 60 GHz at all three corners. The lowest K of a route row is 1.18, near 43 GHz, on hbt_array_28 at fast_cold.

Against the schematic, the route branches raise K at 28 GHz by 0.003 to 0.020 and S21 there by 0.4 to 0.5 dB on hbt_array_24 and 0.7 to 0.8 dB on hbt_array_28. They also lower ``|S22|`` by 0.02 to 0.06.

Since no route row is regenerative, the fallback of a few ohms of rppd in series with each bypass is not needed, and the runner did not simulate it. It does so only for a regenerative route row, in a copy of the route netlist with 4 ohm of rppd (w = 50 um, l = 0.5 um) between each bypass MIM and its base.

Mutual terms
~~~~~~~~~~~~

On hbt_array_24 at typical, ``python3 studies/base_inductance/run.py route`` also simulates the route netlist with every mutual term and with none (``--mutual none``). The route extractor reports 10,863 coupled pairs with every term, against the 9,541 that its rule keeps.

=========================  ======  ======  =======  ======  =======
route netlist              K min   at GHz  K        S21 dB  \|S22\|
=========================  ======  ======  =======  ======  =======
mutual terms of the rule   1.296   36.9    1.32144  3.7017  0.89881
every mutual term          1.296   36.9    1.32156  3.7013  0.89884
no mutual term             0.871   60.0    1.32770  3.4825  0.91812
=========================  ======  ======  =======  ======  =======

The terms that the rule leaves out move K at 28 GHz by 0.0001 and S21 by 0.0004 dB. Dropping every mutual term instead leaves K at 28 GHz nearly where it was, but K falls under 1 at the top of the band. The ground mesh runs beside the erf and collector routes, and the coupling between them lets the return currents cancel part of the mesh's own inductance. Without it the ground path looks longer than it is, so a netlist without mutual terms is no cheap stand-in for the route netlist.

Checks
~~~~~~

Below its table, ``python3 studies/base_inductance/run.py route`` prints the operating point and the S-parameters of hbt_array_24 at typical on the route netlist, which we checked by hand.

- The bias search ends at 9.6003 mA with ``Vref`` at 0.891843 V, and the op of the sp run prints 9.6003 mA. Node edc sits 12.728 mV above ground. The inductor2 model gives spiral_600p 1.324 ohm at DC (0.911 ohm of TopMetal2, 0.046 ohm of TopMetal1 and 0.367 ohm of TopVia2), so 9.612 mA leave the emitters. That matches the 9.6003 mA of collector and 0.0116 mA of base current to 0.01 %.
- At 28 GHz the run prints S11 = -0.76056 + 0.16072j, S12 = 0.03479 + 0.01625j, S21 = 1.52461 - 0.14397j and S22 = 0.88758 + 0.14161j. They give ``|S11|^2`` = 0.6043, ``|S22|^2`` = 0.8079, ``|S12 S21|`` = 0.05880 and ``|delta|^2`` = 0.5675, so K = (1 - 0.6043 - 0.8079 + 0.5675) / (2 x 0.05880) = 1.321, as the table has it. Renormalised to 50 ohm at both ports, K is again 1.32144.

Cost of the route netlist
~~~~~~~~~~~~~~~~~~~~~~~~~

The small-signal runs above take seconds, but the route netlist is far dearer in a power transient.
``python3 studies/route_cost/run.py`` runs hbt_array_24 for 1,000 cycles at 28 GHz with a 1 ps
maximum step on both netlists in one invocation. The route netlist costs 204 ms a time point
against 0.353 ms for the schematic, a ratio of 577, nearly all of it in factoring the matrix that
its 9,541 K lines fill. doc/studies/route_cost.rst gives the runs and what they mean for the CI
budget of the output stage.

What follows for the design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The distributed bypass does what it was drawn for. On the route netlist neither array is regenerative at 28 GHz at any corner, and both are unconditionally stable at their ports from 1 to 60 GHz in this bench.
- The bypass stays as drawn, without the rppd fallback.
- The mutual terms that the route extractor's rule keeps are enough for K and S21 of the array, and they cannot be dropped.
- The stage's stability with its real source and load networks still has to be shown in the output stage's bench, and the kick test has to look for the loops that K at two ports cannot see.

What was simulated and what was not
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We simulated the schematic and route netlists of hbt_array_24 and hbt_array_28 in small signal at 0.4 mA an emitter, at the three corners at 1.5 V, with 50 ohm at erf and 35 ohm at the collector. On hbt_array_24 at typical we also simulated the route netlist with every mutual term and with none.

We did not simulate the following.

- The bias mirror and its output impedance. An ideal source behind 25 ohm of rppd stands for them.
- The PA's source and load networks, which set the real terminations of the stage.
- Large-signal and class C operation, and the auxiliary stage at its real quiescent current.
- Modes between the units of an array, which the S-parameters at two ports do not show.
- Route capacitance. The route netlist adds series R and L only.
- The rppd fallback in the bypass, since no route row needed it.
- Mismatch between units, hbt_array_8 and any EM model of the routes.
