Ballasted npn13G2 array
=======================

hbt_array is the power cell of the library's common-base stages. It holds npn13G2 units of a few
emitters each in two mirror-image rows that face a collector bus between them. Every unit has its
own rppd ballast in its DC return, its own cap_cmim in its RF feed and its own cap_cmim base bypass
to the RF ground. The ballast so stays out of the 3 to 4 ohm common-base input while each unit's DC
current is still set by its own resistor, and no base sits more than a few micrometres of wide
metal from its bypass. The collector bus and the RF feed both reach the rows at their middle, so no
unit sits far from the collector pin. A substrate guard ring closes the cell.

Floor plan
----------

.. code-block:: text

            c exit (TopMetal2, up the corridor to the top edge)
   +--------------------------||-----------------------------------+
   |  +-- upper arm run ------||--+                                |
   |  |                       ||  | drop                           |
   |  |  RF row (TopMetal1) ==||==+===============================  |
   |  |  [MIM] [MIM] [MIM]    ||    [MIM] [MIM] [MIM]    ground strip
   |  |  npn   npn   npn      ||    npn   npn   npn      (TopMetal2)
   |erf  ====================[c]==========================  b  edc  |
   |  |  npn   npn   npn            npn   npn   npn                |
   |  |  [MIM] [MIM] [MIM]          [MIM] [MIM] [MIM]              |
   |  |  RF row (TopMetal1) ==========+============================  |
   |  |                             | drop                         |
   |  +-- lower arm run ------------+                              |
   +---------------------------------------------------------------+

- The lower row is the unit tile as drawn, its collector landing on top, and the upper row is the
  same tile mirrored about the bus, so every collector landing lies under the bus.
- The collector bus is TopMetal2 of the design file's ``collector_width`` on the axis between the
  rows. Each unit reaches it by its own via stack and a TopVia2 pad, a strap of about 10 um in
  height and no length along the bus.
- The pin c sits at the bus's middle. From there the collector exit, TopMetal2 of the same width,
  climbs a corridor between the middle columns of the upper row to the cell's top edge, where the
  stage joins it. The corridor holds no device, MIM or strap, and the exit crosses only the upper
  row's trunks and the upper feed arm, each at a right angle. A row with an odd number of units,
  as in hbt_array_28, puts its extra unit right of the corridor.
- The RF feed enters at erf, on the bus axis left of the array. Two mirror-image arms of TopMetal1,
  ``feed_arm_width`` wide, climb the left side, run along the rows ``feed_arm_lift`` outside the RF
  trunks and drop at right angles onto each row's trunk ``feed_arm_offset`` right of the exit's
  centre. Both rows so see the same feed, and neither row is driven through the other.
- The RF ground is TopMetal2 over each row's MIM band and along both long edges of the cell, over
  the feed arms, joined by ribs between the tiles. The gnd pins lie on the edge strips, so the
  stage's ground meets the array along both edges.
- The DC ports b and edc join the rows at spines on the right.

The placer (``phenix_tiles/placer.py``) places the units on a grid of two rows, every site filled,
and the generator opens the corridor between the middle columns.

Ports
-----

========  =========  ===========================================================================
port      layer      connection
========  =========  ===========================================================================
c         TopMetal2  the collector bus at its middle, with its exit up the corridor to the top edge
b         Metal2     every base, DC only, on its spine right of the array
erf       TopMetal1  the two feed arms, on the bus axis left of the array
edc       TopMetal2  far end of every ballast, DC only, on its spine right of the array
gnd       TopMetal2  RF ground strips, top plate of every bypass, the guard ring, and the substrate
                     of every device, a pin at each rib on both long edges
========  =========  ===========================================================================

The stage joins c at the exit's end on the top edge, so the exit, about 90 um of TopMetal2 on the
power arrays, belongs to the stage's collector network and not to the array's route netlist, whose
c port is the label at the bus's middle. The gnd pins, eight to twelve of them, are one net, and the
stage's ground plane joins every one. The route extractor takes labels of one name as one node, so
the route netlist and every bench on it assume that plane.

Unit
----

Each unit stacks its parts in bands, from the bus outwards.

- The collector strip of the npn13G2 rises on Metal1 to a landing beside the device, where a via
  stack reaches TopMetal1 and a TopVia2 pad joins the bus. The pads of two facing units meet on
  the bus axis.
- The emitter plate of the device carries a stack up to Metal5, whose column runs straight into
  the bottom plate of the feed MIM. The same plate reaches the top contact of the ballast on Metal2.
- The base strip reaches on Metal1 a stack up to Metal5 that lands on the bottom plate of the
  bypass. The b trunk on Metal2 taps the same stack.
- Beyond the device lies the MIM band, the bypass on one side of the emitter column and the feed on
  the other. Their plates keep 0.6 um of Metal5 between them, the space the layout rules ask of wide
  plates.
- The ballast stands beside the device. Its far contact runs on Metal1 under the bypass to a stack
  up to the Metal4 edc trunk beyond the band.
- The feed's top plate runs on TopMetal1 to the RF trunk, which lies beyond the band over the edc
  trunk. TopVia2 cuts join the bypass's top plate to the ground strip over the band.

The ballast width follows from the design file's resistance and is never less than the unit's DC
current over the rppd limit of 1.2 mA/um. With the minimum length of 0.5 um, 40 ohm needs 5 um of
width, which drops 67 mV at the main stage's 1.67 mA.

RF ground and route widths
--------------------------

The RF ground is a TopMetal2 strip over each row's MIM band, which the bypasses' top plates join,
and a second strip along each long edge over the feed arm's run. Ribs of TopMetal2 join the two
strips of a row in every gap between tiles, beside the corridor and at both ends. The ribs beside
the corridor parallel the collector exit for longer than the run of TM2.bR, so they keep its wider
space from the exit, while the strip ends, whose runs are shorter, stop at the plain TopMetal2
space. The band strips are bridged on TopMetal1 under the collector exit, a strap on the left joins
the two rows, and the strap drops to the guard ring through a full stack. No part of the ground or
the bus is wider than 30 um, so the layout rules ask for no slits.

The edge strips came from the base inductance study. At commit 56a37b0 the arrays had a single gnd
pin on the left strap, so the bases of the far units reached the stage's ground through some 130 um
of strip, and ``python3 studies/base_inductance/run.py route`` gave every route row K under 1 in
the band: K min from -0.36 to 0.00 and K at 28 GHz from -0.17 to 0.27. We then ran the same stage
bench by hand on hbt_array_24 at typical, on copies of its route netlist and generator that the
repository does not keep. With every bypass tied straight to ground K min was 1.205, and with pins
at the two corridor bridges as well as the strap 1.151, but the stage cannot reach the upper bridge
past the collector exit, and a 5 um finger of TopMetal2 from each bridge to the edge brought K min
back to -0.41. The edge strips give the stage's plane the whole length of both edges instead.

The design file gives a least width to each RF route, and the router takes the larger of it and
the width the current needs.

=====================  ===============  ====================================================
key                    um               routes
=====================  ===============  ====================================================
collector_width        16, 8 on the 8   collector bus and exit on TopMetal2
emitter_feed_width     10               RF trunks and the drops from the feed MIMs
feed_arm_width         20, 10 on the 8  feed arms on TopMetal1
base_width             1.3              the base stack into the bypass, which the generator checks
ground_width           7                the ground strap and bridges
=====================  ===============  ====================================================

``make route`` writes each array's route netlist and its report in build/route. At commit a20786c
it gives, at 28 GHz, these impedances from a port to its device pins tied together, with the
series resistance of the emitter feed from erf to the feed MIMs and on from each MIM to its
emitter.

============  ==================  ==================  ===========================================
cell          c to collectors     erf to feed MIMs    emitter feed resistance
============  ==================  ==================  ===========================================
hbt_array_24  0.376 + j1.021 ohm  0.246 + j8.948 ohm  0.346 ohm, 8.7 to 11.5 % of a 3 to 4 ohm input
hbt_array_28  0.377 + j1.020 ohm  0.246 + j8.932 ohm  0.331 ohm, 8.3 to 11.0 % of a 3 to 4 ohm input
============  ==================  ==================  ===========================================

The feed arms cost the emitter side about 51 pH and 0.25 ohm in series with the stage's input,
which the interstage's last section absorbs as part of its series inductance. The resistance stays
within the plan's gain budget, which carries about 0.4 dB for the emitter feeds, the loss of the
0.36 ohm of design review R15. On the corner-fed arrays
the same report gave erf 0.043 + j0.51 ohm, but there the erf label sat on the end of one row's
trunk, so the figure left out the spine that fed the other rows.

Feed check
----------

``make feed`` runs ``python3 -m phenix_tiles.feed_check`` on the route netlist of every array,
each in its own folder under build/feed. The check flattens the array's subcircuit into two
ngspice benches at the typical corner, 27 C, one thread.

- Unbiased, every port grounded and so pin c shorted, each unit in turn takes an AC test current
  at its collector. Its collector voltage is the driving-point impedance there, which the check
  reads at 13 points from 2 x 24 to 2 x 30, 3 x 24 to 3 x 30 and 4 x 24 to 4 x 30 GHz. The devices
  keep their junction capacitances at zero bias.
- Unbiased, pin c driven with 1 V from 24 to 30 GHz, the spread of the units' collector voltage is
  the largest \|Vc\| over the smallest at each frequency, and the check keeps the greatest.
- In common base at 0.4 mA an emitter, forced by a DC current out of edc with c at 1.5 V and b at
  0 V, erf driven with 1 V from 24 to 30 GHz, the spread of the units' emitter current is taken the
  same way, read from a zero-volt source in each emitter lead.

The design file states the three limits, and the check fails past any of them, or when ngspice
fails, a file it should write is missing or garbled, the biased bench draws more than 10 % away
from the forced current, or the route netlist cannot be read. The limits are the same on the three
arrays.

==================================  =======  ==================================================
key                                 limit    why
==================================  =======  ==================================================
feed_harmonic_limit_ohm             120 ohm  a unit's own second harmonic, 1.1 mA in the main
                                             table's class B pulse (0.21 of its 5.33 mA peak),
                                             then makes at most 0.13 V at its collector
feed_collector_spread_limit         1.08     every unit within 8 % of the others' fundamental
                                             swing, about 0.7 dB of load line
feed_emitter_spread_limit           1.25     the weakest unit driven at least four fifths as
                                             hard as the strongest
==================================  =======  ==================================================

These are design targets for the floor plan, set before the stages are sized on it. The re-sizing
on the new arrays measures every unit's peak current, fundamental swing and largest Vcb under drive,
and those figures, not these, decide whether the arrays hold their ratings. One such figure exists
already: the route check runs the auxiliary stage on the full route netlist of hbt_array_28 at the
corner-fed sizing's best fast_cold load, 31.83+36.87j ohm, and its far units reach 3.48 V
collector-base at saturation, where the corner-fed array's reached 4.00 V (Route extractor, Route
check).

The table compares the centre-fed arrays, from ``make feed`` at commit 00b3008, with the corner-fed
arrays of commit 930846d, whose route netlists we built with ``make build route`` at that commit and
checked with the feed check of commit a20786c. On the corner-fed arrays the check reproduces the
driving-point impedances of design review R17, 205 and 280 ohm at 84 GHz on the far units and 6.3
and 6.9 ohm beside the pin, to 0.5 ohm. The units are named as the route netlist numbers them, from
the top row, left to right.

=============  ============  ============  ====================  ========================  =========  =========
cell           feed          far unit      far unit at 56, 84,   largest over each band,   Vc spread  Ie spread
                                           112 GHz, ohm          2f0, 3f0, 4f0, ohm
=============  ============  ============  ====================  ========================  =========  =========
hbt_array_24   corner-fed    XQ12          60.3, 205.4, 127.5    68.8, 306.7, 348.6        1.134      1.309
hbt_array_24   centre-fed    XQ7           15.6, 25.2, 39.0      16.8, 27.7, 44.4          1.019      1.186
hbt_array_28   corner-fed    XQ14          69.0, 280.5, 102.2    79.7, 374.8, 281.5        1.147      1.329
hbt_array_28   centre-fed    XQ7           19.7, 34.1, 61.0      21.4, 38.3, 74.4          1.032      1.241
hbt_array_8    centre-fed    XQ1           6.0, 8.8, 11.8        6.4, 9.4, 12.8            1.001      1.048
=============  ============  ============  ====================  ========================  =========  =========

- The centre feed takes the far unit's impedance at 3f0 from 205 and 280 ohm to 25 and 34 ohm, and
  the row resonance that made the corner-fed figures peak near 90 GHz no longer falls in any band.
- On hbt_array_28 the far unit right of the corridor has four units of bus, one more than its
  mirror on the left, and its 4f0 figure rises towards a resonance above the band, 74 ohm at
  120 GHz. It is the closest of the nine figures to its limit.
- The emitter-side spread follows the arms. They come in from the left and drop right of the exit,
  and the units take more current from left to right along each row, 0.93 to 1.10 of the mean on
  hbt_array_24 and 0.91 to 1.12 on hbt_array_28, both at 24 GHz.

While drawing the arms we ran the check on hbt_array_24 with other arm geometries, from copies of
its design file and generator that the repository does not keep, before the ground reached the
edges. With the drop left of the exit, where the upper arm need not cross under it, the
emitter-side spread was 1.19 to 1.22 for arms 10 or 20 um wide and lifts of 2 to 20 um. Moving the
drop right of the exit and widening the arms to 20 um brought it to 1.11 to 1.14, and a lift of
50 um to 1.10 at the cost of 13.4 ohm of series reactance at erf. The design files keep a lift of
20 um, where the erf reactance is 8.9 ohm.

``pytest tests/test_feed_check.py`` holds each limit just at and just past its value, picks the
worst unit and frequency from unequal values in both orders, and fails a missing or garbled route
netlist, design file or ngspice output. It also compares one figure with a hand value: the far unit
of hbt_array_24 at 84 GHz against the reactance of its strap and of the bus from the unit to the
pin, each a Grover bar. Its 81 um of 16 um TopMetal2 bus is 43.8 pH, and its Metal1 strip and via
stack add 6.0 pH, 26.3 ohm in all, against the 25.2 ohm of the check. The test holds them within
30 %.

Base bypass
-----------

Each bypass is a 7 by 24 um cap_cmim of 0.254 pF, 3.05 pF on hbt_array_24, with its bottom plate
on the base and its top plate on the ground strip. The design file states the limit
``bypass_limit_ph`` on the inductance from any base pin to its bypass plate. ``make bypass`` reads
that inductance back from the GDS with the partial-inductance code of the spiral model, along the
drawn route from each npn13G2 base pin to the nearest bypass plate on its net, and fails over the
limit or where a base has no bypass returning to gnd.

============  =====  ==========  =========
cell          units  worst pH    limit pH
============  =====  ==========  =========
hbt_array_8   4      3.00        10
hbt_array_24  12     3.00        10
hbt_array_28  14     3.00        10
============  =====  ==========  =========

The limit of 10 pH is a quarter of the 40 pH a unit carries when hbt_array_8 has 10 pH in its
common base lead, the smallest value at which the first base inductance study found K negative at
the top of the band (Base inductance of the common-base array). That study's second part runs both
power arrays in the stage's bench on their route netlists.

Sizing from the current table
-----------------------------

The current table beside the design files gives the DC, rms and peak current of each unit
terminal, taken for now from the budget of the plan, and the device pins each one flows in. The
main stage, hbt_array_24, uses the class B table unit_2e.currents.toml. The auxiliary stage,
hbt_array_28, uses aux_unit_2e.currents.toml, a class C pulse of 150 degrees that gives 32 mA at
the fundamental from 70.4 mA at the peak, 2.51 mA an emitter. The router sizes every wire for the
larger of its DC and rms current, and every trunk piece for the sum of the taps beyond it, and it
refuses anything narrower. Every via array holds enough cuts for its current at the process
specification's per-cut limit. The generator refuses a table whose collector peak exceeds 2.8 mA
an emitter, where alpha at 28 GHz starts to fall at the knee.

Both tables name b and edc as DC ports. The EM check then takes the bypass plates, not the b port,
as the return of the bases' RF current. The bypass is the same PCell as the feed, so the check
holds its plates to the feed's current, about ten times what the bypass carries.

The EM check reads the finished GDS and the table on its own, and ``make em`` at commit 00b3008
prints the worst utilisation of every net.

=========  ==============================  ==============================  ==============================
net        hbt_array_8                     hbt_array_24                    hbt_array_28
=========  ==============================  ==============================  ==============================
c          0.76, npn13G2 collector pin     0.76, npn13G2 collector pin     0.72, npn13G2 collector pin
b          0.10, Metal1 base link          0.10, Metal1 base link          0.10, Metal1 base link
erf        0.03, TopMetal1 arm             0.04, TopMetal1 trunk           0.04, TopMetal1 arm
edc        1.00, Metal4 row trunk          1.00, Metal4 row trunk          1.00, Metal4 row trunk
gnd        0.01, TopMetal2 rib             0.01, TopMetal2 rib             0.01, TopMetal2 rib
emitters   0.54, Metal2 to the ballast     0.54, Metal2 to the ballast     0.43, Metal2 to the ballast
=========  ==============================  ==============================  ==============================

The edc rows sit at 1.00 because the router draws them exactly as wide as their current needs.

Sizes
-----

==============  ========  =====  ======  =========  ==========  ==========  ============
cell            emitters  units  rows    feed MIM   bypass MIM  area um2    size um
==============  ========  =====  ======  =========  ==========  ==========  ============
hbt_array_8     8         4      2 x 2   0.507 pF   0.254 pF    15689       106.6 x 147.2
hbt_array_24    24        12     2 x 6   0.507 pF   0.254 pF    45095       231.1 x 195.2
hbt_array_28    28        14     2 x 7   0.507 pF   0.254 pF    50190       257.2 x 195.2
==============  ========  =====  ======  =========  ==========  ==========  ============

The size comes from ``make build`` and the area from ``signoff run signoff/tiles.toml --only
drc,lvs,pex`` at commit 00b3008, which passes all three checks on the three cells, and ``make
space`` passes them too. The centre feed roughly doubles the area of the power arrays, from 23562
and 24305 um2. The corridor adds 28 um of width, and the feed arms with their lift and edge strips
about 88 um of height.

Limits of the present cell
--------------------------

- The feed check's limits are design targets, not figures derived from the stages' ratings. The
  stages are sized on the new arrays in a later step, whose record of every unit's voltages and
  currents under drive is what holds BVCBO and the knee.
- The ribs beside the corridor keep the wide-line space of TM2.bR from the collector exit, so the
  ground there lies further from the exit than the strip ends, and two figures are worse for that
  distance. At commit 00b3008 ``make feed`` gives hbt_array_28 an emitter-side spread of 1.241,
  within 1 % of its limit, and ``make route-check-small`` gives the route check's stage bench on
  hbt_array_28 a K min of 0.990 at fast_cold on the full route netlist, at 60 GHz, the top of its
  sweep. The same runs on the layout of commit 0708c30, whose ribs stood at the plain TopMetal2
  space and broke TM2.bR, gave 1.178 and 1.006.
- The route netlist holds no capacitance, so it leaves out all of the arrays' wiring capacitance.
  Summed over Magic's wiring capacitors between each pair of nets, the extracted netlists of
  ``signoff run signoff/tiles.toml --only drc,lvs,pex`` at commit 00b3008 hold the capacitances
  below. At 28 GHz the 332 fF of hbt_array_24 from erf to gnd is about -j17 ohm, which an interstage sized
  on the route netlist, or a bench run on it, does not see.

  ============  ==========  ==========  ========
  cell          erf to gnd  erf to edc  c to erf
  ============  ==========  ==========  ========
  hbt_array_24  332.2 fF    33.4 fF     10.7 fF
  hbt_array_28  359.4 fF    36.8 fF     11.0 fF
  ============  ==========  ==========  ========

- The array is stable in the stage's bench only with its ground joined to the stage along both
  edges. A layout of the stage that joins fewer of the gnd pins has to be run in that bench again.
- The thermal coupling between units is a hand estimate. Facing units now sit 24.6 um apart across
  the bus on the power arrays, nearer than their 26 um neighbours along a row. The self-heating
  study (Self-heating of the ballasted power arrays) was run on the corner-fed arrays and is not
  repeated here.
- The auxiliary table is still the plan's budget. The load-pull bench gives the stage's own currents
  at saturation (Load-pull and sizing of the CB stages), and the table takes them once the output
  stage's power bench confirms them in the stage.
- The stage's ground plane is not drawn yet, so how well the input and output returns reach the
  strips is still open.
- The DC return routes add to the ballast, so the stage's bias has to be set on the route netlist,
  as the base inductance study's bias search does.
