Bias resistors
==============

rppd_bias draws a resistor of rppd segments with b = 0, in series or in parallel. The design file
gives the resistance, the number of segments and their arrangement, and the segment's current comes
from the current table. A cell holding only rppd needs no substrate ring, and the schematic ties
each segment's body to sub!.

Sizing
------

A segment is as wide as the largest of four figures.

- The design file's minimum width, 2 um where the process specification recommends it for
  precision.
- The rppd limit of 1.2 mA/um.
- The head contacts at 0.3 mA each, with the kit's slot contact counted as one cut for each
  contact pitch of 0.34 um along it. For a head this binds before the body does.
- The Metal1 of the head at 1 mA/um.

The length then follows from the segment's share of the resistance, with 260 ohm/sq and 35 ohm um
at each end, and a segment under the 0.5 um minimum is refused.

Each head rises to Metal2 through a Metal1 pad beyond the head, with enough Via1 rows for the
current. A series chain turns at alternate ends on Metal2. A parallel resistor has a Metal2 bus
along each end, as wide as its heaviest piece and growing away from the body.

Sizes
-----

==============  ===========  ========  ==============  ============  ============  ===========
cell            arrangement  segments  resistance ohm  segment w um  segment l um  size um
==============  ===========  ========  ==============  ============  ============  ===========
rppd_bias_ref   series       4         1740            2.00          3.08          12.6 x 4.3
rppd_bias_damp  parallel     6         25              2.34          1.09          26.9 x 13.4
==============  ===========  ========  ==============  ============  ============  ===========

rppd_bias_ref feeds the reference of mirror_8 from 1.5 V, and rppd_bias_damp damps the supply
feed of the driver at 2 mA a segment. The sizes come from ``make build``, and ``signoff run
signoff/tiles.toml`` passes drc, lvs and pex on both. ``make em`` passes them, with the buses of
rppd_bias_damp at 1.00 of their Metal2 limit and the chain of rppd_bias_ref at 0.42.

The kit's LVS deck compares the series chain as one merged resistor, so the segment count is held
by the tests on the schematic and the layout rather than by LVS.
