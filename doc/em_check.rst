Current-density check
=====================

The EM check holds a finished layout to the kit's current limits. It is separate from the router:
it reads only the GDS and the cell's current table, so a router that draws a line too narrow, or a
hand edit of the layout, shows up here.

Use
---

.. code-block:: console

   python3 -m phenix_tiles.em_check build/gds/CELL.gds cells/GENERATOR/TABLE.currents.toml
   make em

It prints one line for each net with its worst utilisation, what carries it and where, and a last
line ``em: CELL pass`` or ``em: CELL FAIL``. It exits 1 on any figure over 1, and on anything it
cannot judge.

How it works
------------

- **Geometry.** The routing is the top cell's own metal, cut into rectangles. Child cells are kit
  devices, and the trace stops at their pins: the C, B and E pins of npn13G2, both ends of rppd
  and both plates of cap_cmim. A spiral's winding inside its IND marker is a device too, an
  inductor2 whose pins are its IndPin boxes, and its leads outside the marker are routing.
- **Nets.** Rectangles that touch on one layer, via cut groups between two rectangles, and device
  pins make the nets. A net is named by its label, or after its first device pin.
- **Currents.** Each terminal of the table names the device pins it flows in, and its DC and rms
  current leave the net there. The net's labels are the reference where the current enters. A net
  without a label may have one pin that the table does not name, such as the emitter of an array
  unit, which then supplies the net. A device with every pin on one net is a shorted dummy and
  carries nothing.
- **Network.** Each rectangle is a chain of resistors along its longer side, between the points
  where other shapes meet it. A via group of n cuts is one resistor of a cut's resistance over n.
  The sheet and cut resistances are the typical values of the process specification. The check
  solves the node voltages twice with scipy, once for DC and once for rms.
- **Diffusion.** Activ and GatPoly stay out of the network. Beside the metal of a substrate ring
  they only share its current, so leaving them out is on the safe side, and metal joined through
  diffusion alone fails as a network that does not connect.

DC ports
--------

A port that carries DC only is named in the current table's top-level list ``dc_ports``, such as
``dc_ports = ["b", "edc"]`` for an array whose base RF current returns through a bypass MIM at each
unit. In a net whose label is a DC port and which holds capacitor plates, the rms solve takes those
plates as its reference instead of the label, so the RF current of each pin comes from the plates
and none of it from the port. The DC solve keeps the label. A DC port net without plates keeps its
label for both solves. A ``dc_ports`` that is not a list of names, or that names a port no label
marks, fails the check.

Limits
------

The limits come from the SG13G2 Process Specification, section 2.15 (Maximum Current Densities),
and section 2.8 (Rppd) for the resistor. Utilisation is the larger of the DC and the rms figure.

===============================  ======================================================
item                             allowed current
===============================  ======================================================
rectangle of a metal             the layer's mA/um times its width, with the narrow-line
                                 allowance of Metal1 to Metal5
via group                        cuts times the per-cut limit, 0.3 mA for Cont
npn13G2 collector pin            3.5 mA an emitter, against the table's peak current
rppd body                        1.2 mA/um of its width
rppd head                        0.3 mA a contact, a slot contact counted by its length
inductor2 winding                its width, as the deck reads it, at 15 mA/um, the lower
                                 of TopMetal1 and TopMetal2
===============================  ======================================================

Results on the library's cells are in the notes on hbt_array and mirror.

What the check does not see
---------------------------

- A rectangle whose current crosses its shorter side has no length in its chain, so no line limit
  applies to that crossing. The crossing's cross-section is the rectangle's longer side, so the
  lines that feed it reach their limit first in the cells built so far, but the check does not
  prove that for every layout.
- Device pins stop the trace, so the wiring inside a kit device is held only to the device ratings
  above.
- The current table is a budget until the power bench writes one at saturation.
