Ballasted npn13G2 array
=======================

hbt_array is the power cell of the library's common-base stages. It is a grid of npn13G2 units of
a few emitters each. Every unit has its own rppd ballast in its DC return and its own cap_cmim in
its RF feed, so the ballast stays out of the 3 to 4 ohm common-base input while each unit's DC
current is still set by its own resistor. A substrate guard ring closes the cell.

Ports
-----

========  =========  ========================================================
port      layer      connection
========  =========  ========================================================
c         TopMetal2  every collector, to the collector feed of the stage
b         Metal2     every base, to the base bypass of the stage
erf       TopMetal1  top plate of every feed MIM, the RF input of the stage
edc       TopMetal1  far end of every ballast, to the emitter return spiral
gnd       Metal1     guard ring, and the substrate of every device
========  =========  ========================================================

The collector port leaves at the top edge and the others at the bottom edge, each at the end of a
spine that joins the row trunks.

Unit
----

Each unit stacks its parts in bands, from the top down.

- The collector strip of the npn13G2 rises on Metal1 to a landing above the device, where a via
  stack reaches the TopMetal2 collector trunk of its row.
- The emitter plate of the device carries a stack up to Metal5, which runs down to the bottom plate
  of the feed MIM. The same plate reaches the top contact of the ballast on Metal2.
- The ballast stands beside the device. Its bottom contact drops on Metal1 to a stack up to the
  TopMetal1 trunk of edc.
- The base strip drops on Metal1 to the Metal2 base trunk.
- The feed MIM lies under the device, and its top plate drops on TopMetal1 to the erf trunk.

The ballast width follows from the design file's resistance and is never less than the unit's DC
current over the rppd limit of 1.2 mA/um. With the minimum length of 0.5 um, 40 ohm needs 5 um of
width, which drops 67 mV at the unit's 1.67 mA.

Sizing from the current table
-----------------------------

The current table beside the design files gives the DC, rms and peak current of each unit
terminal, taken for now from the budget of the plan, and the device pins each one flows in. The
router sizes every wire for the larger of its DC and rms current, and every trunk piece for the sum
of the taps beyond it, and it refuses anything narrower. Every via array holds enough cuts for its
current at the process specification's per-cut limit. The generator refuses a table whose
collector peak exceeds 2.8 mA an emitter, where alpha at 28 GHz starts to fall at the knee.

The EM check then reads the finished GDS and the same table on its own, and ``make em`` prints the
worst utilisation of every net.

==========  ============================  ============================
net         hbt_array_8                   hbt_array_24
==========  ============================  ============================
c           0.76, npn13G2 collector pin   0.97, TopMetal2 spine
b           1.00, Metal2 spine            1.00, Metal2 row trunk
erf         0.31, TopMetal1 trunk         0.92, TopMetal1 spine
edc         0.40, rppd head contacts      0.81, TopMetal1 spine
emitters    0.54, Metal2 to the ballast   0.54, Metal2 to the ballast
==========  ============================  ============================

The base lines sit at 1.00 because the router draws them exactly as wide as their current needs.

Sizes
-----

==============  ========  =====  ======  =========  ==========  ===========
cell            emitters  units  grid    feed MIM   area um2    size um
==============  ========  =====  ======  =========  ==========  ===========
hbt_array_8     8         4      2 x 2   0.507 pF   4922.9      50.5 x 97.6
hbt_array_24    24        12     3 x 4   0.507 pF   12169       84.9 x 143.4
==============  ========  =====  ======  =========  ==========  ===========

The size comes from ``make build`` and the area from ``signoff run signoff/tiles.toml``, which
passes drc, lvs and pex on both cells.

Limits of the present cell
--------------------------

- The array has no base bypass of its own. The base inductance study finds about 223 pH of Metal2
  between the b port and the farthest unit of hbt_array_24, and 25 pH at the base already gives
  hbt_array_8 a negative resistance at the collector at 28 GHz. A bypass at each row is still to
  be drawn, and the row stands in signoff/pending.
- No thermal bench has run on the array yet.
