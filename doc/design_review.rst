Design review
=============

The plan was reviewed before any design work by three reviewers, who each hunted one kind of
failure. A second review read the plan and the specification again and found two more cases, and a
review of the plan's Release 2 part, before the output stage was started, found five more. The
plan's change to centre-fed power arrays and two route netlists was reviewed in turn, and its
findings that the arrays' floor plan covers are listed here with the rest. This note keeps the
project's table of those findings, with what the design does about each one and the test or run
that covers it. A finding whose part is not built yet says so, and its rule stands in
the part's row of signoff/pending until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - what the design does
     - covered by
   * - R1
     - The kit's LVS deck counts spiral turns as separate TopMetal2 pieces, so a multi-turn spiral
       drawn as one winding extracts as one turn. A 100 um spiral of w 8 and s 3 is 352 to 725 pH
       for 1.5 to 3 turns, while the model fed nr_r = 1 gives 202 pH.
     - high
     - Spirals are drawn with one TopMetal2 piece per turn, and L is computed twice, from
       (w, s, d, nr_r) and from the drawn segments, which must agree within 10 %.
     - ``test_deck_reads_back_the_design_file`` and ``test_one_continuous_winding_reads_as_one_turn``
       in tests/test_spiral.py, and the agreement tests of tests/test_inductor_model.py, whose kit
       PCell case is a listed miss at 17.6 %.
   * - R2
     - A CB stage whose emitter has no DC return biases itself off, and Psat falls about 5 dB.
     - high
     - In hbt_array every emitter returns to the edc port through its own rppd, and RF arrives
       through its own MIM. Each CB stage will tie edc to a shunt return spiral.
     - ``test_every_emitter_has_a_dc_return_and_an_rf_feed`` on the array schematic, which lvs
       matches to the layout. The output stage netlist test waits for the output stage.
   * - R3
     - Driving each stage from its own driver drain lets the off auxiliary input load its drain
       with about minus j12 ohm, and small-signal gain falls to 0 to 11.7 dB.
     - high
     - One common node after a lumped balun, with an even number of inverting sections in the
       auxiliary branch.
     - Waits for the interstage network and the sparam bench (output_stage:spec rows).
   * - R4
     - 16 emitters at 64 mA peak is 4 mA an emitter, over the kit's ICMAX, and alpha at 28 GHz
       falls to 0.81 at the knee.
     - high
     - hbt_array_24 has 24 emitters. The generator refuses a current table whose collector peak
       exceeds 2.8 mA an emitter.
     - ``test_emitter_peak_held_to_the_knee`` (5.6 mA for two emitters passes, 5.62 mA fails).
       The load-pull bench reads each unit's transport current, the emitter's current less the
       rate of change of its base-emitter charge, checked against the collector's side in
       ``test_transport_current_of_one_unit_by_both_terminals``, and chooses only loads whose peak
       stays within 2.8 mA an emitter at saturation
       (``test_chosen_point_passes_over_a_higher_pae_past_a_rating``). The load-pull bench at commit
       8ce3426 gives the main stage 2.05 to 2.69 mA at its chosen loads at the three corners
       (Load-pull and sizing of the CB stages, Results). The auxiliary stage has no chosen load
       yet (plan:loadpull), and the power bench's figure waits for the output stage.
   * - R5
     - The gain chain falls to 11.7 dB at slow_hot, since the CB input resistance is 9.6 ohm at
       5 mA there.
     - high
     - Main quiescent current of 9 to 10 mA, a schematic gain-chain run at slow_hot first, and a
       pre-driver if the margin is under 1 dB.
     - The load-pull bench measures the main stage's small-signal gain on the route netlist at its
       chosen and back-off loads at every corner and recomputes the gain chain at slow_hot
       against the specification's 12 dB (``gain_chain``, tested by hand). At commit 8ce3426 the
       CB stage gives 10.13 dB at its chosen load and 11.13 dB at its back-off load at slow_hot,
       so the PA reaches 12.83 to 13.33 dB at small signal, under the 1 dB margin, and 11.83 to
       12.33 dB at the chosen load. The decision is that the PA needs a pre-driver, which the
       driver's design takes up (plan:driver). The PA's own gain waits for the output stage and
       driver (cbdpa:spec:gain).
   * - R6
     - An rppd emitter ballast in the RF path adds 6.25 ohm to a 2 to 4 ohm CB input and the gain
       drops to 6.8 dB. A base ballast is divided by beta.
     - high
     - The ballast is DC only. Each unit's rppd sits in its DC return and is at least as wide as
       its DC current over 1.2 mA/um, and a per-unit MIM carries the RF.
     - ``test_ballast_width_from_resistance``, ``test_ballast_width_never_under_the_rppd_limit``
       and the schematic test above. The EM check holds each ballast to 1.2 mA/um of its width
       (``test_rppd_held_to_its_body_width``). ``python3 studies/self_heating/run.py`` gives every
       unit's thermal loop gain with its neighbours, against a closed-loop run of the model. On
       the main stage's held runs of the load-pull bench at commit 8ce3426 every gain of
       hbt_array_24 lies between 0.080 and 0.100 at the three corners. hbt_array_28 is checked on
       a made-up case only, where its gains lie under 0.11, until the auxiliary stage has a chosen
       load (plan:self_heating; Self-heating of the ballasted power arrays).
   * - R7
     - Power transients of the extracted block cost 1 to 12 ms a time point, so the nine output
       stage runs and three PA runs take 12 to 90 minutes.
     - high
     - One stepped transient per corner, merged MOS fingers, few saved vectors, 20 to 30 samples.
     - CI prints the wall time of each stage now. The measurement of the first power bench waits
       for it.
   * - R8
     - Holding each net's whole current against its narrowest segment fails every correct HBT
       array, and a via stack thinned to 8 cuts passes because vias are not counted.
     - high
     - The router sizes every trunk piece for the taps beyond it and every via array for its own
       current, and refuses anything narrower. The EM check, separate from the router, solves each
       traced net's resistive network from the GDS and the current table, holds every rectangle
       and via group to its own limit, stops at device pins where the kit's ratings apply, and
       knows the rppd and contact limits.
     - ``tests/test_router.py`` and ``tests/test_em_check.py``, among them
       ``test_metal2_line_at_its_limit``, ``test_via_array_short_of_one_cut``,
       ``test_tee_splits_by_the_conductance_of_its_arms`` and ``test_bad_current_table_fails``.
       ``make em`` passes on every cell, and the ``em_narrow`` fault of signoff/tiles.toml is
       caught by it.
   * - R9
     - AC at the quiescent point sees the class C auxiliary stage off and reads 45 to 90 degrees
       of phase error on a correct design.
     - medium
     - The paths bench is a stepped-frequency transient near Psat.
     - Waits for the paths bench (output_stage and cbdpa paths rows).
   * - R10
     - Halving the auxiliary emitters costs only about 2 dB of Psat, which a design with more
       margin will not fail.
     - medium
     - The fault is to be simulated at schematic level at every corner once the load-pull bench
       exists, and listed as a miss where the drop is under the margin.
     - The load-pull bench exists, but the Release 2 review (R14) moved the fault's drop to the
       output stage's power bench, since in the stage the auxiliary current also sets the main
       stage's load. It waits there (plan:fault_aux_emitters).
   * - R11
     - A guard ring check that reads its requirement from the design file passes when the fault
       flips the ring flag, because LVS treats ptap1 as a wire.
     - medium
     - The requirement is a rule of the check: every cell holding an npn13G2 or a MOS device must
       be enclosed by a closed, contacted p+ ring tied to its ground label. The fault removes the
       drawn ring in the generator and leaves the design file alone.
     - ``tests/test_guard_ring.py`` (closed ring, gap, untied ring, no ring, partial enclosure,
       bad input) and the ``guard_ring_removed`` fault of signoff/tiles.toml, caught by
       ``make guard``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - what the design does
     - covered by
   * - S1
     - The extracted netlist gives routes no inductance, so a long base, emitter, supply or ground
       route is invisible to gain, K, Psat and PAE, although a base inductance is regenerative in
       common base.
     - high
     - Every unit of hbt_array has its own base bypass MIM to a TopMetal2 ground mesh. The route
       extractor gives every route of a cell its series R and L in a netlist with the schematic's
       interface, and the benches are to run on it.
     - The case held on the first array. The first part of the base inductance study put 25 pH at
       the base of hbt_array_8 and turned K negative at 28 GHz, while the Metal2 base route of
       hbt_array_24 was about 223 pH to its farthest unit. Its second part
       (``python3 studies/base_inductance/run.py route``) finds both power arrays with the bypass
       unconditionally stable at their ports from 1 to 60 GHz at all three corners on the route
       netlist. No signoff bench runs on the route netlist yet, which stands in the
       plan:route_netlist row of signoff/pending.
   * - S2
     - The kick test for internal stability runs with no RF drive, when the class C auxiliary
       stage has no gain and a loop between the paths is open. A slow oscillation under drive
       would pass every row.
     - high
     - The kick test is to run at every corner under RF drive, at several levels from auxiliary
       turn-on to Psat, and the difference from an unkicked run must decay over several periods of
       the lowest frequency of concern.
     - Not built yet. The rule stands in the stability_k rows of signoff/pending.

Release 2 review
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - what the design does
     - covered by
   * - R12
     - The route netlist may make each time point of a power transient 5 to 10 times dearer than
       the schematic, because its inductance matrix is dense, so nine power runs alone could take
       27 to 54 minutes of CI. The kick test was not in the budget.
     - high
     - Each route branch gets one lumped R and L. Mutual terms are kept only for the groups of
       branches that a rule names as parallel within three widths, the kept matrix is checked
       positive definite, and on hbt_array_24 the kept terms are compared with the full sum.
     - ``tests/test_route.py`` (the rule just inside and outside three widths, the groups, a matrix
       that is not positive definite), the report of ``make route``, and the rows of the base
       inductance study with every and with no mutual term. The case holds, and worse than the
       review feared: ``python3 studies/route_cost/run.py`` times the route netlist of hbt_array_24
       at 577 times the schematic a time point (Cost of the route netlist in a power transient). No
       bench of the stage runs on the route netlist until that is mended, which stands in the
       plan:route_netlist row.
   * - R13
     - One bypass per row leaves the end units of hbt_array_24 about 24 pH of Metal2 from the
       MIM, where the first base inductance study found K negative from 10 pH, and no schematic
       bench can see it.
     - high
     - A bypass MIM at every unit, its bottom plate reached from the base strip by a stack, its
       top plate joined to the TopMetal2 ground mesh. The design file states a limit in pH on the
       inductance from any base to its bypass, and RF routes have least widths of their own.
     - ``make bypass`` reads 3.00 pH on every unit of the three arrays against the 10 pH limit,
       and ``tests/test_bypass_check.py`` holds a base just under and just past its limit and a
       missing bypass. The second part of the base inductance study runs both power arrays on
       their route netlists, b fed through 25 ohm of rppd and the collector through spiral_300p.
   * - R14
     - A load-pull source matched at small signal to the class C auxiliary stage passes about 1 %
       of the power at saturation and lifts the emitter about 3 V above the base in the off
       half-cycle.
     - high
     - The main stage is to be driven from its large-signal conjugate and the auxiliary stage
       from the source its branch presents, with the reverse emitter-base voltage printed and held
       to the kit's rating.
     - The load-pull bench drives both stages from the conjugate of their own large-signal input
       at saturation, found by iteration, and holds the largest reverse emitter-base voltage up to
       saturation to BVEBO (1.0 V, SG13G2 Process Specification, Section 3.1) with the
       collector-base and collector-emitter voltages. At commit 8ce3426 its searches settle the
       auxiliary stage's source at 14 to 17 ohm at every corner, and the largest reverse
       emitter-base voltage of its candidate loads is 0.22 V. The auxiliary stage has no chosen
       load yet (plan:loadpull), and the output stage's power bench waits (plan:soa).
   * - R15
     - With Magic keeping to capacitance in a cell with no MOS, routes have no resistance. A 100 um
       emitter feed at its EM width is about 0.36 ohm in series with a 3 to 4 ohm input, 0.4 dB of
       gain that no figure shows.
     - medium
     - Each route branch gets its R from the sheet resistance with its temperature coefficient and
       the skin ladder of the inductor model, from the same code as its L. The erf routes have a
       least width of 10 um of TopMetal1.
     - The straight-bar test of ``tests/test_route.py`` against the bar formula and its DC
       resistance by hand. ``make route`` gives the emitter feed of the centre-fed hbt_array_24
       0.346 ohm at 28 GHz, 8.7 to 11.5 % of the input, under the 0.36 ohm whose loss the plan's
       gain budget carries (Ballasted npn13G2 array). The corner-fed array read 0.143 ohm, but there the erf label
       sat on one row's trunk and the figure left out the spine to the other rows. The load-pull bench runs on the
       route netlist, so the main stage's 10.13 dB at slow_hot in the gain chain carries the route
       resistance.
   * - R16
     - At a 150 degree conduction angle a 32 mA fundamental needs 70.4 mA peak, 2.93 mA on each
       of 24 emitters, over the 2.8 mA knee limit. The halved copy runs past the model card's range.
     - medium
     - The auxiliary array hbt_array_28 has 28 emitters, with a class C current table at 2.51 mA
       an emitter.
     - The generator's knee check, which ``test_emitter_peak_held_to_the_knee`` holds at 2.8 mA,
       passes hbt_array_28 in ``make build``. The load-pull bench gives each stage its own Ropt and
       Cdev at its chosen load, 63 to 98 ohm and 70 to 120 fF for the main stage at commit 8ce3426.
       The auxiliary stage's candidate loads keep 2.41 to 2.69 mA an emitter, within the rule, but
       it has no chosen load yet (plan:loadpull). Each Cdev in the combiner and the model's range
       in the fault record wait for the output stage (output_stage rows, plan:fault_aux_emitters).

Release 2 review, second part
-----------------------------

The findings of this review that the re-sizing of the stages covers (R20, R23 to R25) join the
table when that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - what the design does
     - covered by
   * - R17
     - The power arrays take the collector out at one corner and the RF feed in at the opposite
       one. With the pin shorted, the far unit's collector sees 24 to 26 ohm at 28 GHz and 205 to
       280 ohm at 84 GHz, against 2.6 and 6 to 7 ohm beside the pin. The auxiliary stage's far
       unit reaches 4.00 V collector-base at fast_cold, and the main stage's best fast_cold load is
       passed over for one unit's Vce.
     - high
     - The units stand in two mirror-image rows that face a TopMetal2 collector bus, each joined to
       it by its own stack. The pin c sits at the bus's middle, and the exit leaves through a
       corridor between the middle columns over no device. The design file states three limits
       on the feed.
     - ``make feed`` runs the feed check on the route netlist of every array, and
       ``tests/test_feed_check.py`` holds each limit at and just past its value, picks the worst
       unit in both orders and compares the far unit of hbt_array_24 at 84 GHz with a Grover hand
       value. At commit a20786c the far unit's impedance at 84 GHz falls to 25.4 ohm on
       hbt_array_24 and 34.1 ohm on hbt_array_28, from 205 and 280 ohm on the corner-fed arrays
       (Ballasted npn13G2 array, Feed check). Every unit's Vcb under drive waits for the
       re-sizing of the stages on the new arrays (plan:loadpull).
   * - R19
     - One feed entering from one side of a mirror-image array drives the far row through about
       73 pH more feed, so the rows differ by up to 1.5 dB and 33 degrees, which two
       collector-side limits cannot see.
     - high
     - The RF feed reaches both rows by mirror-image TopMetal1 arms from erf on the bus axis, each
       dropping at right angles onto its row's trunk beside the collector exit. The feed check's
       third limit holds the spread of the units' emitter current with erf driven.
     - ``test_feed_arms_mirror_each_other`` in ``tests/test_hbt_array.py`` holds the TopMetal1 of
       each array to its mirror image, and the feed check holds the emitter-side spread to 1.25:
       1.134 on hbt_array_24 and 1.178 on hbt_array_28 at commit a20786c, against 1.309 and 1.329
       on the corner-fed arrays. A feed into one row would show as the two rows' units apart.
   * - R18
     - The full route netlist costs 204 ms a transient point on hbt_array_24 (15 ms under KLU)
       against 0.35 ms for the schematic, and without its K lines K falls under 1 near 60 GHz and
       Pout moves by 0.43 dB, so neither serves the power benches.
     - high
     - The route extractor derives a reduced netlist for transients from the full one. Each
       branch keeps its DC resistance with a shunt across its inductor for the skin loss, fitted
       at 2f0, and only the collector and emitter feed nets keep their mutual terms, with the
       ground branches that couple to them, a principal block of the full matrix. The full
       netlist serves op and sparam.
     - ``tests/test_route_reduced.py`` holds one branch to the full one at its fit frequency, the
       operating point to the full netlist's and the kept terms to the named nets. The route check
       compares the two netlists (Route extractor, Reduced netlist), and the load-pull bench now
       runs on the reduced netlist under KLU. The reduced netlist misses its cost limits and part of
       its accuracy limits, each in signoff/pending with its figure.
   * - R21
     - A reduction checked on K to 60 GHz, S21 at 28 GHz and one main-stage point can misplace
       the collector rows' resonance near 84 GHz and misread the far units' Vcb by up to a volt.
     - high
     - The route check also holds each unit's driving-point impedance at two to four times 24 to
       30 GHz within 10 %, and at the auxiliary stage's fast_cold load each unit's Vcb within
       0.1 V and peak transport current within 3 %, with Pout and PAE of both stages at three
       corners.
     - ``python3 -m phenix_tiles.route_check`` and ``tests/test_route_check.py``; CI runs its small
       signal part on both power arrays, ``make`` the whole. At commit eadceb0 the whole check
       found K min, S21, Pout and PAE within their limits everywhere, and the right-hand units'
       impedance up to 18.3 % high at 4f0, two units' Vcb 0.11 V low and the units' transport
       current up to 28 % off, all listed in signoff/pending (Route extractor, Route check).
   * - R22
     - A limit on the cost per point ignores rejected points, and five times the schematic on
       each array fills the whole CI hour with the transients of output_stage and cbdpa.
     - medium
     - The cost limit is a whole-run analysis time, at most three times the schematic's on each
       array, and the transients of output_stage and cbdpa projected within 40 minutes on two
       cores, both in the extractor's design file.
     - ``python3 studies/route_cost/run.py`` measures the reduced netlist of hbt_array_24 whole
       under KLU against the schematic whole and projects the transients (Cost of the route
       netlist in a power transient). At commit eadceb0 it found 5.60 times the schematic and
       91.3 minutes, both listed in signoff/pending.

Findings from the work
----------------------

- The first review found a 1:16 mirror within 5 % at every corner with 50 to 100 mV of
  degeneration, which holds for the corners. With the kit's mismatch models it does not hold for
  every sample: mirror_8 with 75 mV missed mirror_ratio_mc on 5 of 30 typical samples, because the
  kit varies each npn13G2's area by 10 % one sigma. Its degeneration is now 250 mV, and the note on
  the mirror gives the figures.
- The EM check takes a substrate ring's diffusion out of its network, so the ring's metal carries
  the whole current it is given. A mirror whose ground trunks were tied to the ring at both ends
  sent its emitter current around the 1 um Metal1 of the ring, and its ground now leaves on a spine
  of its own, tied to the ring once next to the port.
- The route extractor's rule first kept only the pairs it names, and the matrix of hbt_array_24
  came out indefinite, with a least eigenvalue of -2.0 pH, where the 24 um TopMetal2 ground strips
  run beside the 10 um erf trunks. Branches the rule names together now share a group that keeps
  every term among them, which holds the matrix positive definite wherever the full one is, and
  parallel pieces close together average their term over a grid of filaments across their
  sections instead of one centreline each.
- With the bypass on every unit, b became a port that carries DC only, and the EM check takes the
  bypass plates as the return of the bases' RF current. The narrowed-line fault used to narrow the
  b spine, which now carries far less than it is drawn for, so the fault narrows the first piece
  of a DC return row instead, whose width the router sets exactly.
- The array's ground label sits on the TopMetal2 mesh, which reaches the guard ring through a full
  stack, so the guard ring check now follows the ring's net up the whole metal stack.
- The route netlist of hbt_array_24 keeps 9,541 mutual terms, nearly all of them, and ngspice spends
  nearly all of a power transient factoring the matrix they fill: 204 ms a time point against
  0.353 ms for the schematic, and 15 ms under the KLU solver. The output stage's CI transients would
  take some 1,800 minutes on two cores. Dropping the terms costs only 1.2 ms a point, but then the
  least K of the array falls from 1.30 to 0.87, because the coupling between the ground mesh and
  the routes beside it shortens the ground path. The plan's route netlist in command benches so
  needs a sparser form of the coupling that keeps this term before it serves the stage's
  transients.
- At the same base voltage the route netlist of hbt_array_24 idles at 8.03 mA against 9.60 mA on
  the schematic and gives 2.1 dB less output in the power transient of the route cost study. The
  resistance of the DC return routes adds to the ballast, so the stage's bias has to be set on the
  route netlist, as the base inductance study's bias search already does.
- The load-pull searches put the CB stages' large-signal input at 10 to 17 ohm on the route netlist
  with the planned return spiral, against the 2 to 4 ohm of the plan's budget, and the auxiliary
  stage, biased off at rest, conducts over 199 to 204 degrees at saturation rather than about 150
  (Load-pull and sizing of the CB stages). A search of its reference for 150 degrees did not settle,
  since its drive at saturation is large against any bias offset. Driven to 3 dB of compression, the
  auxiliary stage also stops ngspice on a too small time step unless the integration is Gear with a
  larger junction gmin.
- On the main stage's whole grid at the typical corner every load read more than 2.8 mA of peak
  collector terminal current an emitter, because the terminal current carries the junctions'
  charging currents. The load-pull bench now holds the transport current to R4's rule. At the main
  stage's chosen loads the collector terminal reads 0.6 to 2.2 mA an emitter above it.
- The main stage's optimum load at saturation lies at Ropt of 63 to 98 ohm with Cdev of 70 to
  120 fF, far from the small-signal centre and from the plan's 35 ohm, and at slow_hot and
  fast_cold beyond a grid centred on the small-signal point. The bench's grids now move to centre
  their best point.
- The gain chain at slow_hot with the main stage's measured gain leaves the PA's small-signal gain
  under the 1 dB margin, so the PA needs a pre-driver. This adds a block to the plan's driver.
- The auxiliary stage on hbt_array_28 exceeds BVCBO at every load of its fast_cold grid at
  saturation, 4.00 V at the best PAE. The units furthest along the collector rows carry large
  3f0 and 4f0 voltages that the harmonic traps at the array's pin do not reach, and the class C
  pulses drive them. A probe of a 4 by 4 array of the same units was no better. The auxiliary
  stage so needs its collector rows terminated at the harmonics, or a layout that brings every
  unit close to the pin (plan:loadpull).
- The centre-fed arrays with a single gnd pin at one end of the array were regenerative in the
  base inductance study's stage bench, K min under 1 at every corner and K at 28 GHz down to
  -0.17, while the corner-fed arrays, whose pin sat in the middle of their ground mesh, had K min
  of 1.18 to 1.40. With every bypass tied straight to ground the same netlist was stable. The
  ground now reaches both long edges of each array with a pin at every rib, which gives K min of
  1.006 to 1.277 at commit a20786c, and the stage's layout has to join its ground to those pins
  (Ballasted npn13G2 array, RF ground).
- At the first drive levels the loads of high Q take more than 20 cycles to settle after each step.
  Two of them, run again with 40 cycles a step, settled within 0.011 dB. We have not found which
  network sets this time.
- The power arrays' erf has hundreds of fF of wiring capacitance to gnd, which the route netlist
  leaves out (Ballasted npn13G2 array, Limits of the present cell), and the spiral model's skin
  shell reads R at 28 GHz low.
- The kit's KLayout deck checks the spaces beside wide lines by separating each metal from its own
  wide part, which reports nothing on our layouts. It so passed ground ribs 2 um beside the
  collector exit over a run of 77.65 um against TM2.bR, and MIM bottom plates 0.52 um apart against
  M5.f. Our space check now holds every cell to those rules. With the ribs at the wide-line space,
  K min of hbt_array_28 at fast_cold in the route check's stage bench, on the full route netlist,
  falls from 1.006 to 0.990 (Ballasted npn13G2 array, Limits of the present cell).
