Ballasted npn13G2 array
=======================

hbt_array is the power cell of the library's common-base stages. It is a grid of npn13G2 units of
a few emitters each. Every unit has its own rppd ballast in its DC return, its own cap_cmim in its
RF feed and its own cap_cmim base bypass to the RF ground. The ballast so stays out of the 3 to 4
ohm common-base input while each unit's DC current is still set by its own resistor, and no base
sits more than a few micrometres of wide metal from its bypass. A substrate guard ring closes the
cell.

Ports
-----

========  =========  ===========================================================================
port      layer      connection
========  =========  ===========================================================================
c         TopMetal1  every collector, to the collector feed and load of the stage
b         Metal2     every base, DC only, to the bias feed
erf       TopMetal1  top plate of every feed MIM, the RF input of the stage
edc       TopMetal2  far end of every ballast, DC only, to the emitter return spiral
gnd       TopMetal2  RF ground mesh, top plate of every bypass, the guard ring, and the substrate
                     of every device
========  =========  ===========================================================================

The collector port leaves at the top edge, b, edc and erf at the bottom edge, each at the end of a
spine that joins the row trunks. The gnd label sits on the mesh at the middle of the array, so the
path from it to the farthest bypass stays short. The stage around the array joins its own ground
plane to the mesh, which is what carries the input and output returns to the bypasses.

Unit
----

Each unit stacks its parts in bands, from the top down.

- The collector strip of the npn13G2 rises on Metal1 to a landing above the device, where a via
  stack reaches the TopMetal1 collector trunk of its row.
- The emitter plate of the device carries a stack up to Metal5, whose column runs straight down
  into the bottom plate of the feed MIM. The same plate reaches the top contact of the ballast on
  Metal2.
- The base strip drops on Metal1 to a stack up to Metal5 that lands on the bottom plate of the
  bypass. The b trunk on Metal2 taps the same stack.
- Below the device lies the MIM band, the bypass left of the emitter column and the feed right of
  it. Their plates keep 0.6 um of Metal5 between them, the space the layout rules ask of wide
  plates.
- The ballast stands beside the device. Its bottom contact drops on Metal1 under the bypass to a
  stack up to the Metal4 edc trunk below the band.
- The feed's top plate drops on TopMetal1 to the erf trunk, which runs below the band over the edc
  trunk. TopVia2 cuts join the bypass's top plate to the ground mesh above it.

The ballast width follows from the design file's resistance and is never less than the unit's DC
current over the rppd limit of 1.2 mA/um. With the minimum length of 0.5 um, 40 ohm needs 5 um of
width, which drops 67 mV at the main stage's 1.67 mA.

RF ground and route widths
--------------------------

The RF ground is a TopMetal2 mesh, a strip over each row's MIM band and a strap over each column's
bypasses, with a spine down the right side that joins the guard ring through a full stack. No part
of it is wider than 30 um, so the layout rules ask for no slits. With the collector on TopMetal1
and the DC return on Metal4 nothing else uses TopMetal2 inside the array, so the mesh crosses every
other net.

The design file gives a least width to each RF route, and the router takes the larger of it and
the width the current needs.

=====================  =====  ====================================================
key                    um     routes
=====================  =====  ====================================================
collector_width        8.0    collector rows and spine on TopMetal1
emitter_feed_width     10.0   erf drops, rows and spine on TopMetal1
base_width             1.3    the base stack into the bypass, which the generator checks
ground_width           7.0    TopMetal2 straps of the mesh
=====================  =====  ====================================================

The route extractor (Route extractor) gives the series resistance of the emitter feed at
28 GHz, from erf to the feed MIMs and on from each MIM to its emitter. On hbt_array_24 it is
0.143 ohm, 0.043 ohm in the erf routes and 0.100 ohm in the twelve emitter nets, which is 3.6 to
4.8 % of the 3 to 4 ohm common-base input. Most of the emitter nets' part is the cut resistance of
the Via2 to Via4 stack over the emitter plate. The collector routes come to 1.04 ohm at 28 GHz from
c to the twelve collector pins, 3 % of the stage's 35 ohm Ropt. The figures are those of
``make route`` in build/route/hbt_array_24.txt.

Base bypass
-----------

Each bypass is a 7 by 24 um cap_cmim of 0.254 pF, 3.05 pF on hbt_array_24, with its bottom plate
on the base and its top plate on the ground mesh. The design file states the limit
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
the top of the band (Base inductance of the common-base array).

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

The EM check reads the finished GDS and the table on its own, and ``make em`` prints the worst
utilisation of every net.

=========  ==============================  ==============================  ==============================
net        hbt_array_8                     hbt_array_24                    hbt_array_28
=========  ==============================  ==============================  ==============================
c          0.76, npn13G2 collector pin     0.76, npn13G2 collector pin     0.72, npn13G2 collector pin
b          0.10, Metal1 base link          0.10, Metal1 base link          0.10, Metal1 base link
erf        0.03, TopMetal1 trunk           0.10, TopMetal1 spine           0.09, TopMetal1 trunk
edc        1.00, Metal4 row trunk          1.00, Metal4 row trunk          1.00, Metal4 row trunk
gnd        0.01, TopMetal2 mesh            0.02, TopMetal2 mesh            0.03, TopMetal2 mesh
emitters   0.54, Metal2 to the ballast     0.54, Metal2 to the ballast     0.43, Metal2 to the ballast
=========  ==============================  ==============================  ==============================

The edc rows sit at 1.00 because the router draws them exactly as wide as their current needs.

Sizes
-----

==============  ========  =====  ======  =========  ==========  ==========  ============
cell            emitters  units  grid    feed MIM   bypass MIM  area um2    size um
==============  ========  =====  ======  =========  ==========  ==========  ============
hbt_array_8     8         4      2 x 2   0.507 pF   0.254 pF    10240       95.6 x 107.2
hbt_array_24    24        12     3 x 4   0.507 pF   0.254 pF    23562       148.5 x 158.7
hbt_array_28    28        14     2 x 7   0.507 pF   0.254 pF    24305       226.8 x 107.2
==============  ========  =====  ======  =========  ==========  ==========  ============

The size comes from ``make build`` and the area from ``signoff run signoff/tiles.toml``, which
passes drc, lvs and pex on all three cells.

Limits of the present cell
--------------------------

- The thermal coupling between units is a hand estimate. The self-heating study (Self-heating of the
  ballasted power arrays) adds it to the model's own rise of each unit, which the load-pull bench
  reads at saturation.
- The auxiliary table is still the plan's budget. The load-pull bench gives the stage's own currents
  at saturation (Load-pull and sizing of the CB stages), and the table takes them once the output
  stage's power bench confirms them in the stage.
- The stage's ground plane is not drawn yet, so how well the input and output returns reach the mesh
  is still open.
- The DC return routes add to the ballast. At the same base voltage the route netlist of
  hbt_array_24 idles at 8.03 mA against 9.60 mA on the schematic (Cost of the route netlist in a
  power transient), so the stage's bias has to be set on the route netlist.
