MIM arrays
==========

mim_array draws cap_cmim units of one size as one or more capacitors that share a bottom plate.
The placer sets the units of the capacitors on a common centroid, so a ratioed array keeps its
ratio under a linear gradient of the MIM thickness. A MIM holds no device that needs a substrate
ring, so the guard ring check passes the cell without one.

Ports
-----

=============  =========  ==========================================================
port           layer      connection
=============  =========  ==========================================================
one per cap    TopMetal1  top plates of that capacitor's units, at the top edge
com            TopMetal2  every bottom plate, at the bottom edge
=============  =========  ==========================================================

The schematic names the top plate first, as the kit's LVS deck expects.

Layout
------

- Each unit's top plate rises on TopMetal1 into the channel above its row, crossing the lanes of the
  other capacitors, and drops onto its own TopMetal2 lane through TopVia2.
- Each unit's bottom plate drops on Metal5 into the channel below its row and rises to the Metal2
  lane of com through a stack of TopVia1 and TopVia2. Every unit so carries its own current to
  com, and no Metal5 plate carries its neighbours'.
- The lanes of a capacitor end on its TopMetal1 spine at the right, and the com lanes on a
  TopMetal2 spine at the left.
- The kit draws the top plate of a small unit out past the MIM edge and of a large one inside it,
  so the spaces to the plate are taken from the plate itself.
- Units stand apart in a row by the larger of the TopMetal1 space between their top plates and
  the Metal5 space between their bottom plates. The bottom plates of both arrays count as wide
  lines under M5.f, so its wider space sets their pitch.

Sizes
-----

=================  ===================  =======  =====  ==========================  ==============
cell               capacitors           unit     grid   use                         size um
=================  ===================  =======  =====  ==========================  ==============
mim_array_124      a 0.152, b 0.303,    10 x     1 x 7  binary-weighted trim of     106.8 x 42.7
                   c 0.606 pF           10 um           the interstage
mim_array_bypass   top 2.065 pF         18.5 x   2 x 2  base bypass of a            48.1 x 57.8
                                        18.5 um         common-base stage
=================  ===================  =======  =====  ==========================  ==============

The capacitances come from the area and perimeter figures of the process specification, 1.5 fF/um2
and 40 aF/um, and the sizes from ``make build``. ``signoff run signoff/tiles.toml`` passes drc, lvs
and pex on both, and ``make em`` passes them with the currents of their tables.

The trim array takes each unit at 0.5 V rms across it at 28 GHz, which is 13.5 mA rms a unit, and
its busiest item is the com spine at 1.00 of its TopMetal2 limit. The bypass takes 1 mA rms a unit
and stays under 0.4 everywhere.

Limits of the present cell
--------------------------

- The lanes of a capacitor pass over the straps of the others, which adds a small coupling
  between the capacitors of a ratioed array. No extraction of that coupling has been run.
- A ratioed array with empty sites leaves them empty, with no dummy units.
