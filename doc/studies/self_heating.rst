Self-heating of the ballasted power arrays
==========================================

Each unit of a power array heats itself, and a hotter npn13G2 draws more collector current at the
same base voltage. If the extra dissipation raised the temperature by more than it started with, the
unit would run away. The rppd ballast in each unit's DC emitter return is what holds this loop back.
This note measures the thermal loop gain of every unit of both power arrays at the three corners of
the output stage, with the heat of the neighbouring units included. At the main stage's chosen loads
of the load-pull bench every loop gain of hbt_array_24 lies between 0.080 and 0.100. The auxiliary
stage has no chosen load yet, so hbt_array_28 is checked on a made-up case only, where the loop
gains of both arrays lie between 0.093 and 0.110. The design review's finding R6 asked for this
check.

Design
------

The arrays are built from ``cells/hbt_array/hbt_array_24.toml`` and
``cells/hbt_array/hbt_array_28.toml``. Every unit is an npn13G2 of two emitters whose DC emitter
current returns to edc through its own rppd of w = 5 um and l = 0.5 um, 40 ohm by design. RF
reaches the emitter through a MIM, so the ballast carries DC only. The base is common to all units.

============  ==============  =====  ====  ===========================================
cell          stage           units  rows  unit centres
============  ==============  =====  ====  ===========================================
hbt_array_24  main            12     3     26.05 um along a row, 51.55 um between rows
hbt_array_28  auxiliary       14     2     26.05 um along a row, 51.55 um between rows
============  ==============  =====  ====  ===========================================

The table gives the corner-fed arrays of commit 8ce3426, on which the study ran. The centre-fed
arrays that replaced them have two rows of units on each side of the collector bus, and the study
has not run on them.

The unit centres are the midpoints of the two emitter windows of each npn13G2 instance in the
array's GDS. ``phenix_tiles.thermal`` reads them and names them XQ1, XQ2 and so on by origin, rows
from the top and left to right along each, as the route extractor names the units of its netlist.
The load-pull's unit records carry those names, so each unit's current and voltage land on the
instance they were simulated at.

At commit 8ce3426 the study named the units from the bottom row instead. In the corner-fed
hbt_array_24 the route netlist's XQ1 to XQ4 were then the study's XQ9 to XQ12 and the other way
round, and only the middle row, XQ5 to XQ8, matched. In the tables of the main array below, XQ9
and XQ10 were therefore placed in the top row while their currents came from the bottom row, so
their neighbour sums, G and hand rises saw the neighbours' powers in mirrored places. The closed
runs take each unit on its own and do not depend on its place. We have not rerun the study with the
mended naming.

Method
------

The loop gain of unit i is

.. math::

   G_i = \Big(R_\mathrm{self} + \sum_{j \ne i} R_{ij} \frac{P_j}{P_i}\Big) \frac{dP_i}{dT}

where the sum runs over the other units of the array and P is each unit's mean dissipation at
saturation. The array is stable when every G is under 1. The weighting by power assumes that a
neighbour's dP/dT scales with its power, which holds for units at nearly the same current.

- R_self is the rth of the model card of npn13G2 in the kit's ngspice models, model
  npn13G2_NX_vbic, ``1*selft*3.26E+03*(4/Nx)**0.9``. With selft = 1 and Nx = 2 it is 6083 K/W.
  ``thermal.self_resistance`` reads the expression from the card and evaluates it, and fails when
  the card, the model or the expression is missing or cannot be evaluated.
- R_ij is a point source on semi-infinite silicon, 1 / (2 pi k r), at the distance r between two
  unit centres. We take k = 148 W/m/K at 300 K times (300 K / T)^1.3 at the corner temperature, a
  power law through the measurements of Glassbrenner and Slack (Thermal Conductivity of Silicon
  and Germanium from 3 K to the Melting Point, Physical Review 134, 1964) near room temperature.
  Two units 26.05 um apart see 41.3 K/W at 27 C and 52.0 K/W at 85 C.
- dP/dT is Vce times dIc/dT at fixed base voltage and fixed supply, with the ballast in place. The
  bench below gives dIc/dT.

The model itself has no coupling between units, so the neighbour terms are ours alone. Against
6083 K/W for the self term they add 2 to 5.5 %.

Unit bench
~~~~~~~~~~

The deck ``studies/self_heating/unit.sp`` holds one unit with the npn13G2_5t form of the device,
whose fifth terminal t gives the model's temperature rise in kelvin.

======  ===============================================================================
node    bench connection
======  ===============================================================================
c       ideal DC supply at the unit's Vce plus the emitter's drop across the ballast
b       ideal DC source at the base voltage of the bias search
e       the rppd ballast of the array's schematic to ground
t       the model's thermal node, read only
======  ===============================================================================

For each array, corner and unit the runner takes the unit's DC collector current and Vce at
saturation from the load-pull result and runs these steps.

- A bisection of the base voltage over 0.7 to 1.3 V finds the unit's DC current with selft = 0,
  first with the supply at Vce. A second bisection within 5 mV of the first raises the supply by
  the emitter's drop, so that the unit sits within 1 mV of its Vce. The current must land within
  0.1 % of the target.
- The open run at the found bias, with selft = 0, gives Ic and the open-loop dissipation P0.
- The warm run raises the transistor alone by 1 K through its dtemp, which leaves the ballast at
  the corner temperature, and gives dIc/dT. Both runs with selft = 0 must show no rise at t.
- The closed run sets selft = 1 at the same bias and gives the model's own rise dT_closed.

The closed run is the second simulation of the self term. Its rise over its dissipation must
match R_self of the card within 1 %. Its loop gain, 1 - R_self P0 / dT_closed, must agree with
the formula's self-only G, R_self dP/dT, within 25 %, against 50 % or 100 % for a factor of 2.
The two are not expected to be equal. The formula holds Vce, while the fixed supply lets Vce fall
across the ballast as Ic rises, which takes about 8 % off the real loop. The closed run also
takes the secant over its rise of some 25 K where the formula takes the slope at the corner.

The runner also holds each unit's rise in the load-pull result to within a factor of 2 of R_self
times its power, which catches a power or a rise in the wrong unit, and prints the range of their
ratio. The units come from the load-pull bench's held run at the chosen load, which keeps the
saturation drive for five of the model's thermal time constants (rth times cth, 5.0 ns or 141
cycles at 28 GHz), so the model's rise there has settled.

Every run uses the kit's corner sections (``hbt_typ``, ``hbt_wcs`` or ``hbt_bcs`` with the
matching ``res_`` section), the corner temperature, the kit's .spiceinit copied beside the deck,
PDK=ihp-sg13g2 and one thread. Each unit has its own folder under
``build/studies/self_heating/<cell>/<corner>/<unit>``, and a pool of processes spreads the 78 units
over the machine's cores. The runner fails when a file, a corner, a unit or a printed value is
missing or garbled, when ngspice fails, when a bias search misses, or when a check above fails. It
exits non-zero when any G reaches 1.

The load-pull bench writes its results to ``build/loadpull/<stage>/<corner>/result.json``, which
the runner reads by default. ``--results`` points it elsewhere. The tests use the case
``tests/cases/self_heating_loadpull``, which holds made-up units at about 2.9 mA and 1.45 V in the
main array and 2.5 mA and 1.46 V in the auxiliary array.

.. code-block:: console

   python3 studies/self_heating/run.py --results tests/cases/self_heating_loadpull

Results
-------

Main array at its chosen loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load-pull bench's held runs at the main stage's chosen loads (Load-pull and sizing of the CB
stages, Results), from the load-pull bench at commit 8ce3426, give the units of hbt_array_24 1.08 to
1.85 mA and 1.37 to 1.40 V. The study ran on them with

.. code-block:: console

   python3 studies/self_heating/run.py --stage main

at commit 8ce3426.

============  =========  =====  ========  ==========  ==========  ======  ==========  =========
cell          corner     worst  Rth self  neighbours  dP/dT uW/K  G       rise model  rise hand
============  =========  =====  ========  ==========  ==========  ======  ==========  =========
hbt_array_24  typical    XQ10   6083      207.6       14.73       0.0927  6.65        6.42
hbt_array_24  slow_hot   XQ10   6083      263.8       13.15       0.0835  5.27        4.89
hbt_array_24  fast_cold  XQ9    6083      143.6       16.04       0.0999  5.68        5.25
============  =========  =====  ========  ==========  ==========  ======  ==========  =========

Every loop gain lies between 0.080 and 0.100, the greatest 0.0999 on XQ9 at fast_cold, a margin
of ten to one. The model's rise in the held runs is 1.02 to 1.15 times R_self times the unit's
power, since the held run's dissipation includes the RF swing that the DC bench leaves out. The
formula and the closed loop agree within 7.3 % on every unit.

============  =========  ====  =========  ========  ======  ========  ===============
cell          corner     unit  G formula  G closed  apart   G device  Rth closed, K/W
============  =========  ====  =========  ========  ======  ========  ===============
hbt_array_24  typical    XQ9   0.0901     0.0857    +5.1%   0.0854    6084
hbt_array_24  slow_hot   XQ9   0.0807     0.0752    +7.3%   0.0776    6083
hbt_array_24  fast_cold  XQ8   0.0956     0.0985    -2.9%   0.0922    6083
============  =========  ====  =========  ========  ======  ========  ===============

Both arrays on the case
~~~~~~~~~~~~~~~~~~~~~~~

The tables below are taken from the output of the case's command above, with the case's units,
the GDS and schematic of ``make build`` and the kit's models.

The worst unit of each array and corner is one of the middle units, which have the most
neighbours close by and, in the case, the highest current. The neighbour sum is in K/W, the rises
in K.

============  =========  =====  ========  ==========  ==========  ======  ==========  =========
cell          corner     worst  Rth self  neighbours  dP/dT uW/K  G       rise model  rise hand
============  =========  =====  ========  ==========  ==========  ======  ==========  =========
hbt_array_24  typical    XQ6    6083      246.6       16.20       0.1025  25.95       27.00
hbt_array_24  slow_hot   XQ6    6083      310.2       14.76       0.0943  24.70       25.96
hbt_array_24  fast_cold  XQ6    6083      177.5       17.41       0.1090  26.77       27.55
hbt_array_28  typical    XQ4    6083      261.0       16.18       0.1026  22.38       23.34
hbt_array_28  slow_hot   XQ4    6083      328.4       14.72       0.0944  21.43       22.58
hbt_array_28  fast_cold  XQ4    6083      187.9       17.43       0.1093  23.07       23.79
============  =========  =====  ========  ==========  ==========  ======  ==========  =========

Every loop gain lies between 0.093 and 0.110, the greatest 0.1093 on XQ4 of hbt_array_28 at
fast_cold. The ballast keeps dIc/dT at 10.1 to 11.9 uA/K a unit, and the stage has a margin of
nine to one. The neighbours add 0.5 to 1.3 K to each unit's rise, which the model cannot show,
since its rise is the unit's own heat only. The neighbour sum grows at slow_hot, where silicon
conducts worse, but dIc/dT falls there by more, so fast_cold has the highest G.

The closed runs agree with the card and the formula. The table gives, for each array and corner,
the unit where the formula and the closed loop lie furthest apart. G device is R_self times the
slope of the unit's own dissipation between the open and warm runs, so it includes the fall of Vce
across the ballast.

============  =========  ====  =========  ========  ======  ========  ===============
cell          corner     unit  G formula  G closed  apart   G device  Rth closed, K/W
============  =========  ====  =========  ========  ======  ========  ===============
hbt_array_24  typical    XQ6   0.0985     0.0909    +8.5%   0.0908    6084
hbt_array_24  slow_hot   XQ6   0.0898     0.0797    +12.7%  0.0829    6083
hbt_array_24  fast_cold  XQ6   0.1059     0.1047    +1.2%   0.0977    6084
hbt_array_28  typical    XQ9   0.0983     0.0919    +6.9%   0.0917    6084
hbt_array_28  slow_hot   XQ9   0.0894     0.0805    +11.1%  0.0836    6083
hbt_array_28  fast_cold  XQ8   0.1058     0.1060    -0.2%   0.0989    6084
============  =========  ====  =========  ========  ======  ========  ===============

At typical G device and G closed agree within 0.2 %, and the 8 % between them and the formula is
the fall of Vce. At slow_hot the slope falls as the unit warms, so the closed loop comes out
lower, and at fast_cold it rises, so the closed loop comes out higher and meets the formula. The
formula is therefore on the safe side at typical and slow_hot, and within 1.2 % of the closed loop
either way at fast_cold. The rise over dissipation of the closed runs matches the card's 6083 K/W
within 0.02 % on every unit, so the model does not scale rth with temperature.

What was simulated and what was not
-----------------------------------

We simulated each unit of hbt_array_24 alone, at DC, at its current and Vce from the main stage's
held runs, and each unit of both arrays at its current and Vce from the case, at the
three corners of the output stage, with and without the model's self-heating.

We did not simulate the following.

- The auxiliary array at its load-pull results, since the bench has no chosen auxiliary load yet.
  Its figures come from the case in ``tests/cases/self_heating_loadpull`` alone.
- The array with its neighbours in one circuit. The coupling is the hand formula alone, and it
  takes the substrate as semi-infinite, without the back side, the metal stack or the guard ring.
- The RF drive. dIc/dT is the DC slope at the unit's DC current, while at saturation the DC
  current is a rectified one whose slope with temperature may differ.
- The slope at the unit's working temperature, some 25 K above the corner. The closed runs cover
  the self term over that rise, not the neighbour terms.
- The heating of the ballast itself and the resistance of the route netlist in the emitter
  return. The route adds resistance in series with the ballast, which would lower G.
- The loop gain of the array as a whole. The worst row of the formula bounds it only as long as
  each neighbour's dP/dT scales with its power.
