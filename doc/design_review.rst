Design review
=============

The plan was reviewed before any design work by three reviewers, who each hunted one kind of
failure. A second review read the plan and the specification again and found two more cases. This
note keeps the project's table of those findings, with what the design does about each one and the
test or run that covers it. A finding whose part is not built yet says so, and its rule stands in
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
       The load-pull sizing record and the power bench's peak emitter current wait for Release 2.
   * - R5
     - The gain chain falls to 11.7 dB at slow_hot, since the CB input resistance is 9.6 ohm at
       5 mA there.
     - high
     - Main quiescent current of 9 to 10 mA, a schematic gain-chain run at slow_hot first, and a
       pre-driver if the margin is under 1 dB.
     - Waits for the output stage and driver (cbdpa:spec:gain).
   * - R6
     - An rppd emitter ballast in the RF path adds 6.25 ohm to a 2 to 4 ohm CB input and the gain
       drops to 6.8 dB. A base ballast is divided by beta.
     - high
     - The ballast is DC only. Each unit's rppd sits in its DC return and is at least as wide as
       its DC current over 1.2 mA/um, and a per-unit MIM carries the RF.
     - ``test_ballast_width_from_resistance``, ``test_ballast_width_never_under_the_rppd_limit``
       and the schematic test above. The EM check holds each ballast to 1.2 mA/um of its width
       (``test_rppd_held_to_its_body_width``). The self-heating bench waits for the power bench.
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
     - Waits for the load-pull bench (plan:loadpull, plan:fault_aux_emitters).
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
     - The own extraction must give every RF, base-bypass, supply and ground route its partial
       inductance, and the benches run on that netlist. The array itself needs a base bypass at
       each row.
     - The case holds. The base inductance study (``python3 studies/base_inductance/run.py``) puts
       25 pH at the base of hbt_array_8 at the typical corner, which turns K negative at 28 GHz and
       gives the collector a negative resistance into 50 ohm, while the Metal2 base route of
       hbt_array_24 is about 223 pH to its farthest unit. The own extraction serves the spiral
       cells and gives routes no inductance yet, so its rule stands in the plan:own_extraction row
       of signoff/pending. The missing base bypass of the array stands in the plan:hbt_array row.
   * - S2
     - The kick test for internal stability runs with no RF drive, when the class C auxiliary
       stage has no gain and a loop between the paths is open. A slow oscillation under drive
       would pass every row.
     - high
     - The kick test is to run at every corner under RF drive, at several levels from auxiliary
       turn-on to Psat, and the difference from an unkicked run must decay over several periods of
       the lowest frequency of concern.
     - Not built yet. The rule stands in the stability_k rows of signoff/pending.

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

