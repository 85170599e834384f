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

The table is taken from the output of ``python3 studies/base_inductance/run.py route`` at commit a20786c. K min and the greatest ``|delta|`` are taken over 1 to 60 GHz, the next four columns at 28 GHz. A row is regenerative at 28 GHz where K there is negative or ``|S22|`` is over 1.

============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============
cell          corner     netlist    Vref V  Ic mA   K min  at GHz  \|delta\| max  K      S21 dB  \|S11\|  \|S22\|  regenerative
============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============
hbt_array_24  typical    schematic  0.8780  9.60    1.237  44.4    0.892          1.316  3.26    0.818    0.923    no
hbt_array_24  typical    route      0.8927  9.60    1.162  46.3    0.877          1.271  3.27    0.808    0.917    no
hbt_array_24  slow_hot   schematic  0.8440  9.60    1.340  39.2    0.873          1.403  3.03    0.788    0.908    no
hbt_array_24  slow_hot   route      0.8611  9.60    1.277  39.4    0.854          1.349  3.04    0.778    0.900    no
hbt_array_24  fast_cold  schematic  0.9209  9.60    1.142  50.8    0.913          1.221  3.47    0.852    0.936    no
hbt_array_24  fast_cold  route      0.9329  9.60    1.048  59.8    0.902          1.189  3.48    0.842    0.932    no
hbt_array_28  typical    schematic  0.8802  11.20   1.224  42.9    0.895          1.286  3.39    0.839    0.918    no
hbt_array_28  typical    route      0.9044  11.20   1.138  47.0    0.879          1.237  3.44    0.828    0.911    no
hbt_array_28  slow_hot   schematic  0.8466  11.20   1.321  37.8    0.878          1.367  3.14    0.812    0.901    no
hbt_array_28  slow_hot   route      0.8738  11.20   1.250  38.5    0.857          1.308  3.19    0.801    0.892    no
hbt_array_28  fast_cold  schematic  0.9226  11.20   1.136  49.2    0.916          1.199  3.60    0.869    0.933    no
hbt_array_28  fast_cold  route      0.9434  11.20   1.006  60.0    0.904          1.164  3.64    0.858    0.928    no
============  =========  =========  ======  ======  =====  ======  =============  =====  ======  =======  =======  ============

No row is regenerative at 28 GHz. K stays above 1 over the whole band in every row and ``|delta|`` stays under 1, so each array is unconditionally stable at its two ports in this bench from 1 to 60 GHz at all three corners. The margin is thin at the top of the band at fast_cold: K min of the route rows is 1.048 on hbt_array_24 and 1.006 on hbt_array_28, both at 60 GHz.

Against the schematic, the route branches lower K at 28 GHz by 0.03 to 0.06 and K min by 0.06 to 0.13. S21 at 28 GHz rises by 0.01 to 0.05 dB.

Since no route row is regenerative, the fallback of a few ohms of rppd in series with each bypass is not needed, and the runner did not simulate it.

The first run on the centre-fed arrays, at commit 56a37b0, had a single gnd pin on a strap at the left end of the array. There every route row had K under 1 in the band, K min from -0.36 to 0.00 and K at 28 GHz from -0.17 to 0.27, and hbt_array_28 was regenerative at 28 GHz at typical and fast_cold, with the rppd fallback no help (K at 28 GHz -0.035 and -0.143). The bases of the far units reached the bench's ground through some 130 um of ground strip. The array note gives the hand runs that located the cause and the ground along both edges that mended it.

The corner-fed arrays of commit 930846d, which this study first ran on, had K min of 1.176 to 1.398 on their route netlists with a gnd pin in the middle of a TopMetal2 mesh, so the new floor plan costs 0.15 and 0.17 of K min at fast_cold.

Mutual terms
~~~~~~~~~~~~

On hbt_array_24 at typical, ``python3 studies/base_inductance/run.py route`` also simulates the route netlist with every mutual term and with none (``--mutual none``). The route extractor reports 13,447 coupled pairs with every term, against the 12,946 that its rule keeps.

=========================  ======  ======  =======  ======  =======
route netlist              K min   at GHz  K        S21 dB  \|S22\|
=========================  ======  ======  =======  ======  =======
mutual terms of the rule   1.162   46.3    1.27113  3.2745  0.91730
every mutual term          1.166   45.8    1.27165  3.2738  0.91714
no mutual term             1.087   57.9    1.27565  3.1678  0.91900
=========================  ======  ======  =======  ======  =======

The terms that the rule leaves out move K at 28 GHz by 0.0005 and S21 by 0.0007 dB. Dropping every mutual term leaves K at 28 GHz nearly where it was and lowers K min to 1.087 near 58 GHz. On the corner-fed arrays the netlist without mutual terms fell under 1 there, since the ground mesh's coupling to the routes beside it shortened the ground path. The edge strips now give the ground a path short enough that the coupling matters less, but the netlist without mutual terms still reads 0.1 dB less S21 and is no stand-in for the route netlist.

Checks
~~~~~~

Below its table, ``python3 studies/base_inductance/run.py route`` prints the operating point and the S-parameters of hbt_array_24 at typical on the route netlist, which we checked by hand.

- The bias search ends at 9.6000 mA with ``Vref`` at 0.892685 V, and the op of the sp run prints 9.6000 mA. Node edc sits 12.728 mV above ground. The inductor2 model gives spiral_600p 1.324 ohm at DC, so 9.613 mA leave the emitters. That matches the 9.6000 mA of collector and 0.0116 mA of base current to 0.01 %.
- At 28 GHz the run prints S11 = -0.76836 + 0.25101j, S12 = 0.01984 + 0.01813j, S21 = 1.44702 - 0.17762j and S22 = 0.89916 + 0.18154j. They give ``|S11|^2`` = 0.6534, ``|S22|^2`` = 0.8415, ``|S12 S21|`` = 0.03918 and ``|delta|^2`` = 0.5944, so K = (1 - 0.6534 - 0.8415 + 0.5944) / (2 x 0.03918) = 1.271, as the table has it. Renormalised to 50 ohm at both ports, K is again 1.27113.

Cost of the route netlist
~~~~~~~~~~~~~~~~~~~~~~~~~

The small-signal runs above take seconds, but the route netlist is far dearer in a power transient.
Under KLU the full route netlist of hbt_array_24 costs about 50 times the schematic a time point,
and the transient benches run a reduced form of it instead. The note Cost of the route netlist in a
power transient gives the runs and what they mean for the CI budget of the output stage.

What follows for the design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The distributed bypass does what it was drawn for, once the ground reaches the stage along both edges of the array. On the route netlist neither array is then regenerative at 28 GHz at any corner, and both are unconditionally stable at their ports from 1 to 60 GHz in this bench, hbt_array_28 by a margin of 0.006 at 60 GHz at fast_cold.
- The stage's layout has to join its ground plane to the gnd pins along both edges of each array. With one pin at the end of the array both arrays lose stability in this bench.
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
