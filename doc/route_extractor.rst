Route extractor
===============

Magic gives our routes no inductance, and signoff takes no inductor in an extracted netlist, so
the route R and L of a cell enter through the benches. The route extractor reads a cell's GDS and
writes a netlist of the same subcircuit as the cell's schematic, with the devices read from the
layout and one series R and one series L for every branch of every net. It also derives a
reduced form of the same netlist for transient benches. A bench puts either in place of the
cell's schematic (Applying route netlists to a bench).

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

Reduced netlist
---------------

The full route netlist keeps nearly every mutual term, 12,946 K lines on hbt_array_24, and ngspice
spends nearly all of a power transient factoring the matrix they fill. ``--reduced DESIGN`` writes
a second netlist into OUT/reduced with the same subcircuit, ports, devices and branches, in two
steps. ``make route`` writes both, with benches/route.toml as the extractor's design file.

- Each branch keeps its DC resistance in series. Its skin ladder becomes one resistor across its
  inductor, and the inductor and that resistor are set so that the branch's impedance at the
  design file's ``shunt_fit_hz``, 56 GHz, is the full branch's. The ladder's inner node goes, and
  the operating point stays exactly that of the full netlist, since the shunt carries no DC. The
  shunt's loss grows about as the square of frequency where the ladder's levels off, so it reads
  low below 2f0 and high above it. We fit at 2f0, the middle of the carrier and its third
  harmonic on a log scale, since a fit at the carrier left the loss at 4f0 nearly nine times the
  ladder's on the worked branch below.
- Only a set of branches keeps mutual terms, every term of the full netlist among them and none to
  any other branch. The set holds the branches of the nets that the design file names in
  ``coupled_nets``, and those of its ``return_nets`` whose coupling coefficient to one of them
  reaches ``return_coupling``. It is a principal block of the full matrix, so the reduced matrix
  stays positive definite, and the run checks it. The design file names the collector and the
  emitter feed, c and erf, with the ground, gnd, as their return at 0.02, which takes in every
  ground branch with a kept term to them.

The worked case is branch 146 of net c of hbt_array_24, a piece of the collector bus. The full
netlist gives it 17.9 mohm and 8.803 pH in series with a ladder of 54.1 mohm across 0.324 pH. At
56 GHz the ladder is 0.0442 + j0.0210 ohm and the branch 0.0621 + j3.1182 ohm. The reduced
branch keeps the 17.9 mohm and puts 220.05 ohm across 8.864 pH, which at 56 GHz is again
0.0442 + j3.1182 ohm above the DC part, and is 17.9 mohm at DC as before. Above the DC part its
loss is 0.0111 ohm at 28 GHz against the ladder's 0.0285 ohm, and 0.177 ohm at 112 GHz against
0.051 ohm.

On hbt_array_24 the reduced netlist keeps 2,301 K lines and on hbt_array_28 2,974, against 12,946
and 17,795. It has 792 circuit equations on hbt_array_24 against 1,082.

How we chose the coupled nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the extractor wrote the reduced form, we tried reductions of the route netlist of
hbt_array_24 with a script outside the repository, each run in the base inductance study's stage
bench at typical (K min over 1 to 60 GHz and S21 at 28 GHz, with the study's bias search) and for
100 cycles of the route cost study's power transient. The full route netlist reads K min 1.162 and
S21 3.27 dB there, and the schematic takes 1.02 s for the 100 cycles.

=========================================================  =======  =====  ======  =========
reduced netlist                                            K lines  K min  S21 dB  100 cycles
=========================================================  =======  =====  ======  =========
ladders folded into series R and L, no mutual term         0        1.074  3.17    2.0 s
ladders folded, terms with \|k\| of 0.3 or more, groups    320      1.100  3.20    3.8 s
full terms, ground net folded into the others' loop L      9,180    1.097  3.28    not run
terms with \|k\| of 0.1 or more, no groups, under KLU      943      1.247  3.24    8.3 s
terms with \|k\| of 0.05 or more, no groups, under KLU     2,723    1.054  3.26    19.1 s
every term among gnd, c and erf but c to erf, under KLU    2,170    1.152  3.23    9.4 s
every term among gnd, c and erf, shunted ladders, KLU      2,302    1.189  3.24    5.1 s
every term among c and erf, shunted ladders, KLU           390      1.159  3.21    3.0 s
=========================================================  =======  =====  ======  =========

- Pruning by the size of the coupling coefficient moved K min both ways as the threshold fell, and
  without whole groups the matrix it left was sometimes not positive definite.
- Folding the ground net into the others' loop inductance treats the ground branches as shorted
  loops, but they carry the bases' return currents, and K min fell by 0.06.
- Keeping every term among the collector and emitter nets held K min within 0.003 and S21 within
  0.06 dB, at about three times the schematic's time for the 100 cycles.

The extractor's reduced form then came to the route check (below) on both arrays and all three
corners, four times, with the design file's coupling set changed between the runs, a fifth time
on hbt_array_28 alone with the skin ladders kept, and a sixth with the shunts fitted at 2f0
(Results, below).

====================================================  =======  ===============  ============  =========
coupled set of the design file                        K lines  worst K min      worst \|Zc\|  cost
====================================================  =======  ===============  ============  =========
c and erf                                             390      -0.587, 28 fc    +107 %        2.43
c and erf, ground branches coupled at 0.3 or more     696      -0.229, 28 fc    46 %          not run
c and erf, ground branches coupled at 0.2 or more     856      -0.198, 28 fc    36 %          not run
c and erf with every coupled ground branch            2,301    +0.069, 28 fc    26 %          6.93
the same, skin ladders kept in place of the shunts    2,301    +0.051, 28 fc    17.5 %        not timed
the same with shunts, fitted at 2f0                   2,301    +0.047, 28 fc    18.3 %        5.60
====================================================  =======  ===============  ============  =========

The K lines are those of hbt_array_24, the worst differences of the route check, K min against
0.05 and the collector impedance against 10 %, and the cost the route cost study's whole-run
ratio to the schematic against 3. Without the ground the collector bus lost the return that the
ground strips give it, and the far units' impedance at 4f0 doubled. With part of the ground the
terms left out unbalanced the rest. The design file keeps every coupled ground branch, the most
faithful of the sets, which misses the cost limit, and fits the shunts at 2f0. The two costs of
that set, 6.93 and 5.60, come from runs at different loads of the machine on netlists with the
same nodes and K lines (Cost of the route netlist in a power transient).

Route check
-----------

The route check holds the reduced netlist of each power array to its full one, against the limits
of the extractor's design file. Each simulation runs in its own folder under --out, one ngspice
thread each, the cases spread over the cores.

.. code-block:: console

   python3 -m phenix_tiles.route_check --full build/route --reduced build/route/reduced --out build/route_check
   make route-check
   make route-check-small

- In small signal, at the three corners, it runs both arrays in the base inductance study's stage
  bench (``benches/route_stage.sp``, the same elements) and compares K min over 1 to 60 GHz and S21
  at 28 GHz. It runs each unit's collector driving-point impedance on the feed check's unbiased
  bench at two, three and four times 24 to 30 GHz and compares every unit at every point.
- In large signal it runs the load-pull bench under KLU at one load of each stage at the three
  corners, given with its source in the design file's ``[check]`` table, and compares Pout and PAE
  at saturation. At the auxiliary stage's fast_cold load it compares each unit's largest Vcb and
  peak transport current.
- The reference of each case is set on the full netlist, and the reduced netlist runs at the same
  reference, so that a DC difference of the reduction would show.

It prints a row for every figure with both values, their difference and the limit, then the worst
of each figure, and ends with ``route_check: PASS``, ``route_check: OPEN (...)`` or
``route_check: FAIL (...)``. CI runs the small-signal part, ``make`` the whole.

A figure that the reduced netlist does not meet yet stands in signoff/pending under the reduced
netlist's row as ``plan:route_netlist:FIGURE/CASE``, where FIGURE is the key of its limit in the
design file and CASE the row's case with a slash for each space, ``*`` and ``[...]`` allowed. Such a figure is still run and printed, with
``listed`` for its verdict, and a check whose every miss is listed ends OPEN and exits 0. It exits 1
on a miss that no row holds, a case that could not run, a crash, a missing or garbled pending list,
and a pending row of a figure it compared under which nothing is past its limit, so that a figure
once met fails the check when it is missed again. A row that matches no case at all counts only in
a run on both power arrays.

``pytest tests/test_route_check.py`` holds each comparison just inside and just past its limit,
picks the worst corner and unit from unequal values in both orders, fails a missing or garbled
netlist, result or pending list, holds a listed miss, an unlisted one and a row with nothing under
it, and runs the small-signal part on a built array against itself, which must agree exactly.

Results
~~~~~~~

The whole check ran at commit eadceb0 with the command of ``make route-check``, on the reduced
netlists of the design file as it stands, with the shunts fitted at 2f0, eight ngspice runs at
once. Its small-signal part took 356 s and its large-signal part 2,639 s, most of it in the full
netlist's load-pull runs of the auxiliary stage, 1,773 to 2,629 s each against 168 to 261 s on the
reduced netlist. It found 22 of its 130 figures past their limits.

In small signal the reduced netlist keeps S21 within 0.031 dB and K min within 0.047 on both arrays
at the three corners. K min is higher on the reduced netlist in five of the six cases, and most at
fast_cold on hbt_array_28, where it reads the stage as more stable than it is by nearly the limit.

==============  =====  =========  ======  =======  ======
figure          array  corner     full    reduced  limit
==============  =====  =========  ======  =======  ======
K min           24     typical    1.1616  1.1678   0.05
K min           24     slow_hot   1.2768  1.2789   0.05
K min           24     fast_cold  1.0476  1.0677   0.05
K min           28     typical    1.1375  1.1433   0.05
K min           28     slow_hot   1.2503  1.2486   0.05
K min           28     fast_cold  1.0063  1.0528   0.05
==============  =====  =========  ======  =======  ======

The collector driving-point impedance is higher on the reduced netlist at every unit, and the
difference grows with frequency and towards the right-hand end of each row. The table gives the
worst unit of each array and band, all at the band's top frequency.

=====  =====  ====  =========  ============  ==========
array  unit   band  full, ohm  reduced, ohm  difference
=====  =====  ====  =========  ============  ==========
24     XQ6    2f0   15.77      16.80         6.7 %
24     XQ6    3f0   25.76      27.63         7.3 %
24     XQ6    4f0   40.62      44.59         10.5 %
28     XQ7    2f0   21.36      22.92         7.4 %
28     XQ7    3f0   38.32      42.11         9.9 %
28     XQ7    4f0   74.40      86.49         18.3 %
=====  =====  ====  =========  ============  ==========

Every unit is within the limit of 10 % at 2f0 and 3f0. At 4f0 the right-hand end unit of each row
of hbt_array_24, XQ6 and XQ12, misses it by half a point, and the three right-hand units of each row
of hbt_array_28, XQ5 to XQ7 and XQ12 to XQ14, by 4.1 to 8.3 points.

In large signal the reduced netlist meets Pout and PAE at all six points, at the same saturation
step as the full netlist.

=====  =========  ==========  ============  ========  ===========
stage  corner     Pout full   Pout reduced  PAE full  PAE reduced
=====  =========  ==========  ============  ========  ===========
main   typical    12.628 dBm  12.637 dBm    41.76 %   41.91 %
main   slow_hot   12.710 dBm  12.724 dBm    37.85 %   38.12 %
main   fast_cold  12.525 dBm  12.553 dBm    44.07 %   44.32 %
aux    typical    11.804 dBm  11.835 dBm    40.33 %   40.46 %
aux    slow_hot   11.925 dBm  11.973 dBm    32.98 %   33.58 %
aux    fast_cold  12.791 dBm  12.790 dBm    43.19 %   43.01 %
=====  =========  ==========  ============  ========  ===========

At the auxiliary stage's fast_cold load the reduced netlist gives every unit 0.032 to 0.111 V less
Vcb than the full one, and misses the limit of 0.1 V on XQ3 and XQ10 alone. The far units, which
come nearest the rating, are within 0.045 V. The transport current misses on twelve of the
fourteen units. The reduced netlist gives the three right-hand units of each row 3 to 28 % more
and the others 2.6 to 5.9 % less, so the current it spreads across a row is not the full netlist's.

=====  ========  ===========  ===========  ==============
unit   Vcb full  Vcb reduced  It full, mA  It reduced, mA
=====  ========  ===========  ===========  ==============
XQ1    2.573 V   2.485 V      1.930        1.841
XQ3    2.505 V   2.396 V      1.894        1.817
XQ5    3.137 V   3.080 V      1.893        1.975
XQ7    3.476 V   3.444 V      1.747        2.223
XQ14   3.478 V   3.445 V      1.778        2.275
=====  ========  ===========  ===========  ==============

Every figure past its limit stands in signoff/pending under plan:route_netlist with its value, so
that CI's small-signal part ends OPEN and fails on any other miss. The re-sizing of the stages on the
reduced netlist has to replay its chosen points on the full netlist, since the reduced one spreads
the units' current differently.

With the ribs beside the corridor at the wide-line space of TM2.bR, ``make route-check-small`` at
commit 00b3008 misses three more figures, all on hbt_array_28, and they stand in signoff/pending
with the rest. K min at fast_cold is 1.0434 on the reduced netlist against 0.9898 on the full one,
0.054 high, and the collector impedance of XQ7 and XQ14 at 3f0 is 10.00 and 10.02 % high. The
large-signal part has not been run on these arrays.

Fitted at the carrier
~~~~~~~~~~~~~~~~~~~~~

The same netlist with its shunts fitted at 28 GHz ran the whole check at commit 9d7016f and missed
58 of the 130 figures. K min on hbt_array_28 at fast_cold came out 0.069 high, every unit's
impedance at 4f0 10.5 to 25.8 % high, and every unit's Vcb at the auxiliary stage's fast_cold load
0.133 to 0.230 V low, while Pout and PAE held. A fifth form then kept every skin ladder of the full
netlist in place of the shunts, with the same coupled set. On hbt_array_28 its small-signal part
gave K min 0.051 high at fast_cold and the worst impedance difference 17.5 % at 4f0, against 25.8 %
with the shunts fitted at the carrier. The ladders' loss above the carrier so accounted for a third
of the impedance miss, and the fit at 2f0 recovers nearly as much without the ladders' 290 inner
nodes on hbt_array_24. We ran that form with the route check's small-signal part on a copy of the
reduced netlist outside the repository, and did not time it.

Applying route netlists to a bench).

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

Reduced netlist
---------------

The full route netlist keeps nearly every mutual term, 12,946 K lines on hbt_array_24, and ngspice
spends nearly all of a power transient factoring the matrix they fill. ``--reduced DESIGN`` writes
a second netlist into OUT/reduced with the same subcircuit, ports, devices and branches, in two
steps. ``make route`` writes both, with benches/route.toml as the extractor's design file.

- Each branch keeps its DC resistance in series. Its skin ladder becomes one resistor across its
  inductor, and the inductor and that resistor are set so that the branch's impedance at the
  design file's ``shunt_fit_hz``, 56 GHz, is the full branch's. The ladder's inner node goes, and
  the operating point stays exactly that of the full netlist, since the shunt carries no DC. The
  shunt's loss grows about as the square of frequency where the ladder's levels off, so it reads
  low below 2f0 and high above it. We fit at 2f0, the middle of the carrier and its third
  harmonic on a log scale, since a fit at the carrier left the loss at 4f0 nearly nine times the
  ladder's on the worked branch below.
- Only a set of branches keeps mutual terms, every term of the full netlist among them and none to
  any other branch. The set holds the branches of the nets that the design file names in
  ``coupled_nets``, and those of its ``return_nets`` whose coupling coefficient to one of them
  reaches ``return_coupling``. It is a principal block of the full matrix, so the reduced matrix
  stays positive definite, and the run checks it. The design file names the collector and the
  emitter feed, c and erf, with the ground, gnd, as their return at 0.02, which takes in every
  ground branch with a kept term to them.

The worked case is branch 146 of net c of hbt_array_24, a piece of the collector bus. The full
netlist gives it 17.9 mohm and 8.803 pH in series with a ladder of 54.1 mohm across 0.324 pH. At
56 GHz the ladder is 0.0442 + j0.0210 ohm and the branch 0.0621 + j3.1182 ohm. The reduced
branch keeps the 17.9 mohm and puts 220.05 ohm across 8.864 pH, which at 56 GHz is again
0.0442 + j3.1182 ohm above the DC part, and is 17.9 mohm at DC as before. Above the DC part its
loss is 0.0111 ohm at 28 GHz against the ladder's 0.0285 ohm, and 0.177 ohm at 112 GHz against
0.051 ohm.

On hbt_array_24 the reduced netlist keeps 2,301 K lines and on hbt_array_28 2,974, against 12,946
and 17,795. It has 792 circuit equations on hbt_array_24 against 1,082.

How we chose the coupled nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the extractor wrote the reduced form, we tried reductions of the route netlist of
hbt_array_24 with a script outside the repository, each run in the base inductance study's stage
bench at typical (K min over 1 to 60 GHz and S21 at 28 GHz, with the study's bias search) and for
100 cycles of the route cost study's power transient. The full route netlist reads K min 1.162 and
S21 3.27 dB there, and the schematic takes 1.02 s for the 100 cycles.

=========================================================  =======  =====  ======  =========
reduced netlist                                            K lines  K min  S21 dB  100 cycles
=========================================================  =======  =====  ======  =========
ladders folded into series R and L, no mutual term         0        1.074  3.17    2.0 s
ladders folded, terms with \|k\| of 0.3 or more, groups    320      1.100  3.20    3.8 s
full terms, ground net folded into the others' loop L      9,180    1.097  3.28    not run
terms with \|k\| of 0.1 or more, no groups, under KLU      943      1.247  3.24    8.3 s
terms with \|k\| of 0.05 or more, no groups, under KLU     2,723    1.054  3.26    19.1 s
every term among gnd, c and erf but c to erf, under KLU    2,170    1.152  3.23    9.4 s
every term among gnd, c and erf, shunted ladders, KLU      2,302    1.189  3.24    5.1 s
every term among c and erf, shunted ladders, KLU           390      1.159  3.21    3.0 s
=========================================================  =======  =====  ======  =========

- Pruning by the size of the coupling coefficient moved K min both ways as the threshold fell, and
  without whole groups the matrix it left was sometimes not positive definite.
- Folding the ground net into the others' loop inductance treats the ground branches as shorted
  loops, but they carry the bases' return currents, and K min fell by 0.06.
- Keeping every term among the collector and emitter nets held K min within 0.003 and S21 within
  0.06 dB, at about three times the schematic's time for the 100 cycles.

The extractor's reduced form then came to the route check (below) on both arrays and all three
corners, four times, with the design file's coupling set changed between the runs, a fifth time
on hbt_array_28 alone with the skin ladders kept, and a sixth with the shunts fitted at 2f0
(Results, below).

====================================================  =======  ===============  ============  =========
coupled set of the design file                        K lines  worst K min      worst \|Zc\|  cost
====================================================  =======  ===============  ============  =========
c and erf                                             390      -0.587, 28 fc    +107 %        2.43
c and erf, ground branches coupled at 0.3 or more     696      -0.229, 28 fc    46 %          not run
c and erf, ground branches coupled at 0.2 or more     856      -0.198, 28 fc    36 %          not run
c and erf with every coupled ground branch            2,301    +0.069, 28 fc    26 %          6.93
the same, skin ladders kept in place of the shunts    2,301    +0.051, 28 fc    17.5 %        not timed
the same with shunts, fitted at 2f0                   2,301    +0.047, 28 fc    18.3 %        5.60
====================================================  =======  ===============  ============  =========

The K lines are those of hbt_array_24, the worst differences of the route check, K min against
0.05 and the collector impedance against 10 %, and the cost the route cost study's whole-run
ratio to the schematic against 3. Without the ground the collector bus lost the return that the
ground strips give it, and the far units' impedance at 4f0 doubled. With part of the ground the
terms left out unbalanced the rest. The design file keeps every coupled ground branch, the most
faithful of the sets, which misses the cost limit, and fits the shunts at 2f0. The two costs of
that set, 6.93 and 5.60, come from runs at different loads of the machine on netlists with the
same nodes and K lines (Cost of the route netlist in a power transient).

Route check
-----------

The route check holds the reduced netlist of each power array to its full one, against the limits
of the extractor's design file. Each simulation runs in its own folder under --out, one ngspice
thread each, the cases spread over the cores.

.. code-block:: console

   python3 -m phenix_tiles.route_check --full build/route --reduced build/route/reduced --out build/route_check
   make route-check
   make route-check-small

- In small signal, at the three corners, it runs both arrays in the base inductance study's stage
  bench (``benches/route_stage.sp``, the same elements) and compares K min over 1 to 60 GHz and S21
  at 28 GHz. It runs each unit's collector driving-point impedance on the feed check's unbiased
  bench at two, three and four times 24 to 30 GHz and compares every unit at every point.
- In large signal it runs the load-pull bench under KLU at one load of each stage at the three
  corners, given with its source in the design file's ``[check]`` table, and compares Pout and PAE
  at saturation. At the auxiliary stage's fast_cold load it compares each unit's largest Vcb and
  peak transport current.
- The reference of each case is set on the full netlist, and the reduced netlist runs at the same
  reference, so that a DC difference of the reduction would show.

It prints a row for every figure with both values, their difference and the limit, then the worst
of each figure, and ends with ``route_check: PASS``, ``route_check: OPEN (...)`` or
``route_check: FAIL (...)``. CI runs the small-signal part, ``make`` the whole.

A figure that the reduced netlist does not meet yet stands in signoff/pending under the reduced
netlist's row as ``plan:route_netlist:FIGURE/CASE``, where FIGURE is the key of its limit in the
design file and CASE the row's case with a slash for each space, ``*`` and ``[...]`` allowed. Such a figure is still run and printed, with
``listed`` for its verdict, and a check whose every miss is listed ends OPEN and exits 0. It exits 1
on a miss that no row holds, a case that could not run, a crash, a missing or garbled pending list,
and a pending row of a figure it compared under which nothing is past its limit, so that a figure
once met fails the check when it is missed again. A row that matches no case at all counts only in
a run on both power arrays.

``pytest tests/test_route_check.py`` holds each comparison just inside and just past its limit,
picks the worst corner and unit from unequal values in both orders, fails a missing or garbled
netlist, result or pending list, holds a listed miss, an unlisted one and a row with nothing under
it, and runs the small-signal part on a built array against itself, which must agree exactly.

Results
~~~~~~~

The whole check ran at commit 9d7016f with the command of ``make route-check``, on the reduced
netlists of the design file as it stands, eight ngspice runs at once. Its small-signal part took
833 s beside a second small-signal run on the same machine, and 400 s alone in a repeat with the
same figures. Its large-signal part took 2,796 s, most of it in the full netlist's load-pull runs
of the auxiliary stage, 1,774 to 2,783 s each against 121 to 258 s on the reduced netlist.

In small signal the reduced netlist keeps S21 within 0.042 dB and K min within the limit on five
of the six cases. Every K min difference is positive, so the reduced netlist reads the stage as more
stable than the full one, and at fast_cold on hbt_array_28 by more than the limit.

=============  =========  =========  ===========  ==========  ======
figure         array      corner     full         reduced     limit
=============  =========  =========  ===========  ==========  ======
K min          24         typical    1.1616       1.1893      0.05
K min          24         slow_hot   1.2768       1.2987      0.05
K min          24         fast_cold  1.0476       1.0907      0.05
K min          28         typical    1.1375       1.1658      0.05
K min          28         slow_hot   1.2503       1.2693      0.05
K min          28         fast_cold  1.0063       1.0751      0.05
S21 at 28 GHz  24         worst      3.274 dB     3.242 dB    0.2 dB
S21 at 28 GHz  28         worst      3.194 dB     3.152 dB    0.2 dB
=============  =========  =========  ===========  ==========  ======

The collector driving-point impedance is higher on the reduced netlist at every unit, and the
difference grows with frequency and towards the far units of each row. The table gives the worst
unit of each array and band, all at the band's top frequency.

=========  =====  ====  ============  ============  ==========
array      unit   band  full, ohm     reduced, ohm  difference
=========  =====  ====  ============  ============  ==========
24         XQ6    2f0   15.77         16.97         7.8 %
24         XQ6    3f0   25.76         27.90         10.5 %
24         XQ6    4f0   40.62         44.58         16.3 %
28         XQ7    2f0   21.36         23.15         8.7 %
28         XQ7    3f0   38.32         42.40         13.3 %
28         XQ7    4f0   74.40         83.69         25.8 %
=========  =====  ====  ============  ============  ==========

At 2f0 every unit is within the limit of 10 %. At 3f0 the unit at the right-hand end of each row of
hbt_array_24, XQ6 and XQ12, misses it, as do the two right-hand units of each row of hbt_array_28,
XQ6, XQ7, XQ13 and XQ14. At 4f0 every unit of both arrays misses it, by 0.5 to 15.8 points.

In large signal the reduced netlist meets Pout and PAE at all six points, at the same saturation
step as the full netlist.

=====  =========  ==========  =============  ===========  ==============
stage  corner     Pout full   Pout reduced   PAE full     PAE reduced
=====  =========  ==========  =============  ===========  ==============
main   typical    12.628 dBm  12.612 dBm     41.76 %      41.62 %
main   slow_hot   12.710 dBm  12.701 dBm     37.85 %      37.87 %
main   fast_cold  12.525 dBm  12.524 dBm     44.07 %      44.07 %
aux    typical    11.804 dBm  11.858 dBm     40.33 %      40.82 %
aux    slow_hot   11.925 dBm  11.982 dBm     32.98 %      33.76 %
aux    fast_cold  12.791 dBm  12.817 dBm     43.19 %      43.34 %
=====  =========  ==========  =============  ===========  ==============

At the auxiliary stage's fast_cold load the units' figures miss. The reduced netlist gives every
unit 0.133 to 0.230 V less Vcb than the full one. It gives the two right-hand units of each row,
XQ6, XQ7, XQ13 and XQ14, 11 to 25 % more transport current and the others 4.9 to 10.1 % less, XQ5
and XQ12 aside. It thus hides part of the harmonic swing that sets the far units' ratings.

=====  ===========  ==============  ============  ===============
unit   Vcb full     Vcb reduced     It full, mA   It reduced, mA
=====  ===========  ==============  ============  ===============
XQ1    2.573 V      2.387 V         1.930         1.802
XQ4    2.832 V      2.700 V         1.900         1.712
XQ5    3.137 V      2.946 V         1.893         1.897
XQ7    3.476 V      3.247 V         1.747         2.176
XQ14   3.478 V      3.248 V         1.778         2.228
=====  ===========  ==============  ============  ===============

Every figure past its limit stands in signoff/pending under plan:route_netlist with its value, so
that CI's small-signal part ends OPEN and fails on any other miss. The re-sizing of the stages on the
reduced netlist has to replay its chosen points on the full netlist, since the reduced one reads
the far units' Vcb low and K high.

A fourth form kept every skin ladder of the full netlist in place of the shunts, with the same
coupled set. On hbt_array_28 its small-signal part gave K min 0.0508 above the full netlist's at
fast_cold, just past the limit, and the worst impedance difference 17.5 % at 4f0, on XQ7 and XQ14,
against 25.8 % with the shunts, with every unit within the limit at 2f0 and 3f0. The shunts thus account for about a third of the impedance
miss and the mutual terms left out for the rest. We ran it with the route check's small-signal
part on a copy of the reduced netlist outside the repository, and did not time it, since it carries
the ladders' 290 inner nodes of hbt_array_24 on top of a netlist that already misses the cost limit.

Applying route netlists to a bench
----------------------------------

A command bench of signoff reads the cells from $SIGNOFF_NETLIST. On a schematic item each array
there is a ``.subckt`` block of its own, and ``python3 -m phenix_tiles.route_apply NETLIST --route
hbt_array_24=PATH --route hbt_array_28=PATH --out FILE`` writes a copy of the netlist with each
named block replaced by the route netlist's, the rest unchanged. It fails when a named
subcircuit is missing or defined twice, when its ports differ from the route netlist's, when the
block holds capacitors, which would be lost, or when a route netlist is missing or garbled.

Magic's extraction of a cell that holds the arrays is flat, with no array block left, so the step
refuses it. The output stage's layout has to give its own extracted netlist, with the arrays as
blocks and Magic's capacitance at the stage level, for the route netlists to enter its benches.
``pytest tests/test_route_apply.py`` runs the step on netlists that signoff wrote for a scratch
cell holding both arrays, in the schematic form, the flat extraction and the cell's own extraction.

Errors
------

Each of these fails the run with its message and exit 1.

- a missing or garbled GDS, or one without the cell
- a missing or garbled schematic, or an instance of a model the extractor does not know
- a route it cannot trace, such as an unreadable shape, a via with no metal, or a label on no metal
- a device pin that touches no metal
- a port with no label, or with labels on nets that do not connect
- a layout that does not match the schematic
- an inductance matrix that is not positive definite, full or reduced
- a design file without a readable ``[reduction]`` table, or naming a net the cell does not label
- ``--reduced`` with other mutual terms than the rule's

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
  the full matrix and the rule saves little there. Under KLU that matrix makes the full netlist of
  hbt_array_24 about 50 times dearer a time point than the schematic (Cost of the route netlist in a
  power transient), while without any mutual term its least K falls from 1.162 to 1.087 at typical
  (Base inductance of the common-base array). The reduced netlist is the sparser form for
  transients, and none of the forms we tried meets both its cost and its accuracy limits.
- The reduced netlist's shunts follow the skin loss at 2f0 only. Below it their loss is low, and
  above it their loss grows about as the square of frequency, and at 4f0 the right-hand units'
  collector impedance is the figure the route check finds furthest from the full netlist.
- The reduced netlist meets neither its cost limits nor all of its accuracy limits, and its misses
  stand in signoff/pending. It reads K min high and spreads the units' current differently.
- The rule names no pair of collinear pieces of neighbouring branches, which do not overlap along
  their axis, unless a group joins them. The report of each cell gives what the neglected terms
  change on its port impedances.
- The comparison with the schematic counts devices and nets by the pins they join. It is no LVS and
  does not tell which unit's pin lands on which of two alike nets.
- The netlist holds no capacitance of the routes.
