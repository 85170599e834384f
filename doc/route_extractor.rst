Route extractor
===============

Magic gives our routes no inductance, and signoff takes no inductor in an extracted netlist, so
the route R and L of a cell enter through the benches. The route extractor reads a cell's GDS and
writes a netlist of the same subcircuit as the cell's schematic, with the devices read from the
layout and one series R and one series L for every branch of every net. A bench swaps this file
for build/schematic/CELL.spice.

It serves every cell of the library without a spiral and refuses a cell with an IND marker, whose
netlist comes from our own extraction (Spiral inductors, section Extraction).

Use
---

.. code-block:: console

   python3 -m phenix_tiles.route build/gds/CELL.gds build/schematic/CELL.spice --out build/route
   make route

``make route`` runs it on every built hbt_array cell. ``--cell NAME`` picks a cell other than the
single top cell. ``--mutual all`` writes every mutual term between branches instead of those the
rule below keeps, and ``--mutual none`` writes none, both for comparison runs.

================  ==============================================================================
output            content
================  ==============================================================================
CELL.spice        ``.subckt CELL`` with the schematic's ports, the devices, the branches and the
                  coupling lines, its first line naming the GDS it came from
CELL.txt          branches per net, the largest branch L and R, the positive-definite check,
                  the mutual pairs kept, the port impedances with and without the neglected
                  terms, and the series resistance of the emitter feed
================  ==============================================================================

Both files are generated in build/ and are never committed. The command prints one line and exits
0, or prints the reason and exits 1.

Branches
--------

The extractor traces the layout with the EM check's code (phenix_tiles/trace.py), with one change.
It merges the metal of each layer and cuts it again into rectangles that do not overlap, so that a
landing drawn over a line does not count its metal twice. Each rectangle is a chain along its long
axis between the points where other shapes meet it, and each via group joins the chains of its two
metals.

- Same-layer contacts and device pins join nodes without length, and these joins are contracted
  first. The labels of one port on one net become one node, as the cell around joins them.
- An end node is a device pin, a label, or a junction of three or more ways. A branch is a maximal
  chain of pieces between end nodes.
- Dead ends carry no current and are left out. A piece whose two ends a join without length
  shorts, such as a strip that touches one pin at two points, is left out too.
- A ring with no end node gets one, and a chain that comes back to its start is split in the
  middle, so the guard ring becomes two branches between the point where it joins its net and the
  far side.
- Pins or labels that meet only through diffusion fail the run, as the route cannot be traced in
  metal.

Inductance
----------

A piece of a rectangle runs along the chain's axis at the metal's mid-plane, the metal's bottom
plus half its thickness from the stack of the process specification, with its short side as width
and the metal's thickness. A via group is a vertical piece from the lower metal's mid-plane to the
upper's, with the group's box as its section.

The L of a branch is its partial self inductance, the Grover and Rosa bar value of each piece plus
the filament mutual term of every pair of its pieces, signed by the direction of the current along
the branch. This is the code of the spiral model (phenix_tiles/inductor_model.py), and pieces at
right angles have no mutual term. Parallel pieces close together take the mean over a grid of
filaments across their sections, as described under mutual terms below.

Resistance
----------

Each piece has its sheet resistance times length over width, and a via group the resistance of a
cut over its cut count, both typical values of the SG13G2 Process Specification, sections 2.13 and
2.14. The netlist gives the R of a branch its coefficient as ``tc1``, weighted by the resistance of
its pieces, and ngspice applies it about 27 C.

=========================  ================
layer                      TC1, ppm/K
=========================  ================
Metal1                     3400
Metal2 to Metal5           3500
TopMetal1                  3700
TopMetal2                  3800
vias                       none
=========================  ================

The specification gives the via resistances no coefficient, so they get none.

The skin effect enters with the one-pole ladder of the inductor model. Each piece has its shell
resistance at 28 and 56 GHz, and ``inductor_model.skin_ladder`` fits a resistance and the part of
L across it that put the branch's R on both points. That part comes off the series L, so the
branch's L at DC is unchanged, and the skin resistance follows half the coefficient, as a
skin-limited resistance does.

- A branch whose rise at 28 GHz is under 1 % of its DC resistance has no ladder. Via branches,
  whose rise is zero, are most of these.
- A branch whose rise the one-pole ladder cannot follow (a rise at 56 GHz outside 1 to 4 times the
  one at 28 GHz), or whose ladder would need more inductance than the branch has, gets its 28 GHz
  resistance as a plain R. Its loss is right at the carrier and somewhat high at DC.

The report counts the branches each rule covered. On the cells built so far, ``python3 -m
phenix_tiles.route`` on each, the second rule has covered none. ``inductor_model.shell_factor``
gives every metal from 0.2 to 14 um wide a rise at 56 GHz of 1.49 to 1.90 times its rise at 28 GHz,
well inside the ladder's range.

Mutual terms between branches
-----------------------------

A mutual term between two different branches is kept only where this rule names it. Each has a
straight piece that is parallel to a piece of the other, the two overlap along their common axis,
and their gap in plan, edge to edge, is at most three times the wider of the two widths. For vias
the common axis is the vertical and the gap is the distance between the group boxes.

Branches the rule names together share a group, and every pair within a group keeps its term, even
a pair the rule does not name directly. The named pairs alone left the matrix of hbt_array_24
indefinite, with a least eigenvalue of -2.0 pH, because the wide TopMetal2 ground strips and the
TopMetal1 erf trunks beside them couple strongly and the terms of their farther pieces were
dropped. A group's block is a principal block of the full matrix, so the kept matrix is positive
definite wherever the full one is. A kept pair gets the sum of the mutual terms of all its piece
pairs. With ``--mutual all`` every pair gets its term.

Two parallel pieces closer than three times the larger side of their sections are each split into
five filaments across every side of 1 um or more, and their mutual term is the mean over the
filament pairs. One centreline filament would overstate the coupling of two wide bars side by side.

The netlist writes a kept pair as a K line on the two series inductors, with the coefficient the
term over the root of their product. Its sign follows the directions of the two branches, each from
the first node of its R to the last node of its ladder.

The inductance matrix of the netlist, series L on the diagonal and the kept terms off it, must be
positive definite, and the run fails with the least eigenvalue and the branches that carry it when
it is not. Since the series L is the self L less the ladder's part, this also holds the matrix
with the self L on its diagonal.

Netlist and schematic
---------------------

The devices come from the layout, in the instance forms of the schematic. npn13G2 takes Nx from
its emitter count, rppd takes w and l from its body, and cap_cmim takes w and l from its MIM box
with the top plate first. Substrate pins go on the net the schematic gives them, which must be a
port or a global net. Ports attach at their label's node, and other nodes are named after their
net.

Before it writes anything, the extractor holds the layout to the schematic. It compares the
multiset of devices with their parameters, and the multiset of nets described by the device pins
they join, port nets by name. A mismatch fails the run and names what differs, for example
``rppd w=2 l=1: 1 in the layout, 0 in the schematic``. Layout metal with no pin and no label is
left out and counted in the report.

Report figures
--------------

For each port net the report solves, at 28 GHz, the impedance between the port node and all the
net's device pins tied together, from the branch impedances. It solves it once with the kept
mutual terms and once with every term, and gives the relative difference.

The series resistance of the emitter feed is the real part of two such impedances in series, erf to
the top plates of its MIMs, then each emitter net from its MIM's bottom plate to the npn13G2
emitter, the emitter nets in parallel. The report gives it against the 3 to 4 ohm input of the
common-base stage.

Errors
------

Each of these fails the run with its message and exit 1.

- a missing or garbled GDS, or one without the cell
- a missing or garbled schematic, or an instance of a model the extractor does not know
- a route it cannot trace, such as an unreadable shape, a via with no metal, or a label on no metal
- a device pin that touches no metal
- a port with no label, or with labels on nets that do not connect
- a layout that does not match the schematic
- an inductance matrix that is not positive definite

Hand comparisons
----------------

``pytest tests/test_route.py`` holds the extractor to hand values.

=================================  =================================  =======================
case                               hand value                         held to
=================================  =================================  =======================
TopMetal1 bar, 100 x 4 um          80.53 pH, 0.450 ohm                1e-4 of L
TopMetal1 bend, 50 and 48 um       33.534 + 31.817 pH, no mutual      1e-4 of L
Metal1 stub of the drawn rppd      2.355 pH and 0.5192 ohm            netlist lines
longest single-piece branch of     bar formula and sheet resistance   netlist lines, 1e-5
hbt_array_4                        for the width drawn there
erf port impedance of hbt_array_4  ngspice on the net's own lines     1e-4
=================================  =================================  =======================

The same file runs the netlist of hbt_array_4 in ngspice for an operating point, checks the rule
just inside and just outside three widths, the sign of a coupling, and a made-up matrix that is
not positive definite.

Bypass check
------------

The bypass check holds the route from each npn13G2 base to its bypass MIM to the limit in pH that
the design file gives as ``bypass_limit_ph``.

.. code-block:: console

   python3 -m phenix_tiles.bypass_check build/gds/CELL.gds cells/hbt_array/CELL.toml
   make bypass

A bypass of an npn13G2 is any cmim with a plate on the net of its base pin, and its other plate
must be on the ground net, the label ``gnd`` unless ``--ground`` names another. The figure is the
partial inductance, by the code above, of the pieces of the shortest route by length from the base
pin to each bypass plate, and the least of these over the bypasses counts. The check prints one
line per npn13G2 with its position, its bypass and the figure, then the worst, and ends with
``bypass: CELL PASS`` or ``bypass: CELL FAIL``.

It fails on a base with no bypass, a bypass whose other plate is not on ground, a worst figure over
the limit, a limit that is missing or not a positive number, and a GDS that is missing or garbled.
``pytest tests/test_bypass_check.py`` holds a drawn base route, a Metal1 bar and a via column, to
its hand value of 17.743 pH, with the limit 1 % either side of it.

Known limits
------------

- A wide plate is a chain along its long axis, so current that crosses it sideways has no length
  and no inductance, as in the EM check.
- The filament grid takes the current as uniform over a section, which a wide conductor at 28 GHz
  does not quite have.
- On the arrays the groups of the rule take in nearly every branch, so their netlists carry nearly
  the full matrix and the rule saves little there. In a power transient that matrix makes the route
  netlist of hbt_array_24 577 times dearer a time point than the schematic
  (Cost of the route netlist in a power transient), while without any mutual term its least K falls from 1.30 to 0.87
  (Base inductance of the common-base array). A sparser rule that keeps the coupling of the ground mesh to
  the routes beside it is still to be found.
- The rule names no pair of collinear pieces of neighbouring branches, which do not overlap along
  their axis, unless a group joins them. The report of each cell gives what the neglected terms
  change on its port impedances.
- The comparison with the schematic counts devices and nets by the pins they join. It is no LVS and
  does not tell which unit's pin lands on which of two alike nets.
- The netlist holds no capacitance of the routes.
