Base inductance of the common-base array
========================================

Our extraction from Magic gives routes no inductance. In common base a base inductance is regenerative, and the input of the CB Doherty PA's stage is only 3 to 4 ohm, so a route of 20 to 25 pH, about 4 ohm at 28 GHz, could matter. This note gives the shortest simulation we could set up to answer that for one block at one corner. It also estimates the base route that hbt_array_24 actually draws.

Design
------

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
----

We take 9.5 mA over 24 emitters and scale it to the 8 emitters of this block, which gives 3.17 mA. We set it with the current sink on edc, so the emitter current does not depend on the base-emitter voltage. With the base at 0.9 V the edc node settles at 36 mV, as the ngspice log of each run prints. The collector current is 3.16 mA in every run.

Analysis
--------

Each run is an ``.sp`` analysis from 1 to 60 GHz in 0.1 GHz steps, with the kit's typical models (``hbt_typ``, ``res_typ`` and ``cap_typ``) at 27 C and one thread. The base inductance takes the values 0, 10, 25, 50 and 100 pH.

The runner builds hbt_array_8 and hbt_array_24 into ``build/``, then runs one ngspice process for each value in its own folder ``build/studies/base_inductance/lb_<value>ph``. It reads each Touchstone file with scikit-rf and computes Rollett's K and delta from the S-parameters. It exits non-zero when ngspice fails, a file is missing or a figure is not a number.

.. code-block:: console

   python3 studies/base_inductance/run.py

Results
-------

The table is taken from the output of ``python3 studies/base_inductance/run.py``. K min and the greatest ``|delta|`` are taken over 1 to 60 GHz, the last four columns at 28 GHz.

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
--------------------------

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
---------------------------

- A base inductance of 25 pH costs stability, not gain. On hbt_array_8 it turns K negative at 28 GHz and gives the collector a negative resistance into 50 ohm.
- The base route that hbt_array_24 draws is well above 25 pH to its farthest unit. A bypass MIM at the b port leaves that route inside the regenerative loop.
- The base needs its bypass close to the units, for example at each row trunk, and route inductance has to enter extraction before the stage can be signed off.

What was simulated and what was not
-----------------------------------

We simulated the schematic netlist of hbt_array_8 from the generator, small signal, with typical models at 27 C, 50 ohm at both ports and five values of one lumped base inductance.

We did not simulate the following.

- Other corners and temperatures.
- Any extraction. The netlist carries no route resistance, inductance or capacitance other than ``lb``.
- Real bias and bypass. The current sink, the 1 H choke, the 1 F block and the ideal 0.9 V source that grounds the base are all ideal.
- The PA's source and load networks, which set the real stability of the stage.
- hbt_array_24 in ngspice, large-signal operation, mutual inductance between routes and any EM model of the route.
