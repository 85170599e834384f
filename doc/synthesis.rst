Combiner and interstage synthesis
=================================

The output stage's two lumped networks are computed from the stages' figures by
``phenix_tiles.synthesis``, and ``phenix_tiles.realise`` turns the element values into spiral and
MIM array design files that the build accepts. This note gives the topology, the rules each step
follows and the cases the tests hold. The stages have no chosen loads on the centre-fed arrays yet,
so no element value of the output stage is final, and the schematic that will use them is not
built.

Combiner
--------

The combiner is the parallel Doherty 3 of the CB Doherty paper (Section II, Fig. 1(e)) with every
quarter-wave line drawn as a lumped pi-section of one series spiral and two shunt capacitors at
28 GHz. With equal Ropt the paper's eqs. (1) and (2) give the sections.

.. math::

   Z_{01} = Z_{02} = \sqrt{2 R_\mathrm{opt} R_L}, \qquad Z_{03} = 2 R_L

The main stage reaches the output through section 01, and the auxiliary stage through 02 and then
03. Where the two stages' Ropt differ we keep their collector swings equal at Psat, which gives
Z01 squared as RL Ropt,main (1 + Ropt,main / Ropt,aux) and Z02 as Ropt,main Z03 / Z01, both
reducing to eq. (1) at equal Ropt.

========  ===================  =======================================
node      elements             notes
========  ===================  =======================================
main      C_main, L_feed_main  collector of hbt_array_24
out       C_out                50 ohm output, where sections 01 and 03 meet
junction  C_junction           where sections 02 and 03 meet
aux       C_aux, L_feed_aux    collector of hbt_array_28
========  ===================  =======================================

Capacitors that meet at one node are summed. At each collector the stage's own Cdev stands in for
part of the section's capacitor, and the collector's DC feed spiral to vcc, an RF shunt inductor
there, resonates part of it too, so that the collector capacitor is the section's capacitance plus
1 / (omega^2 L_feed) less Cdev. Where that comes out negative the synthesis fails and names the
stage, both capacitances, the feed and the largest feed that would fit.

This matters for our stages. On the corner-fed arrays the main stage's load-pull gave Ropt of 63 to
98 ohm and Cdev of 70 to 120 fF (Load-pull and sizing of the CB stages, Main stage). With the
auxiliary stage at the same Ropt the first section then needs 71.6, 57.4 and 65.9 fF at typical,
slow_hot and fast_cold, so without a feed only the typical point's 69.7 fF is absorbed, and
slow_hot's 79.8 fF and fast_cold's 120.5 fF are not. Neither is the paper's own device of 29.5 ohm
and 159 fF, which its transformers hold but a transformer-free section of 54.3 ohm (104.7 fF) does
not.

The tests work one case by hand, the main stage at 63 ohm and 120 fF with a 500 pH feed and the
auxiliary stage at 63 ohm and 55 fF with an 800 pH feed, RL of 50 ohm.

=====================  =========  ====================================================
element                value      from
=====================  =========  ====================================================
Z01, Z02               79.37 ohm  square root of 2 x 63 x 50
Z03                    100 ohm    2 RL
L01, L02               451.2 pH   Z01 / omega
L03                    568.4 pH   Z03 / omega
C_out, C_junction      128.5 fF   71.6 fF of section 01 or 02 plus 56.8 fF of 03
C_main                 16.2 fF    71.6 fF, plus 64.6 fF resonated by the feed, less 120 fF
largest main feed      667.7 pH   where C_main comes to zero
=====================  =========  ====================================================

Harmonic terminations
~~~~~~~~~~~~~~~~~~~~~

``collector_impedance`` gives the impedance that the combiner, with its feeds, presents at a
stage's collector at n times f0, without the stage's own Cdev, which the device model carries. The
other stage is either off, its collector holding its Cdev alone, or on, driving with its current at
Psat a quarter period apart, which a class C stage only approximates. At f0 with both on each stage
sees its Ropt in parallel with minus its Cdev, which a test holds. In the case above the main stage
sees the following.

=====  ==================  ==================
n      auxiliary off       both on
=====  ==================  ==================
1      15.6 + j41.5 ohm    22.8 + j30.3 ohm
2      10.3 + j139.1 ohm   11.6 + j135.8 ohm
3      831 - j2959 ohm     936 - j2823 ohm
=====  ==================  ==================

The figures come from ``phenix_tiles.synthesis`` at commit 5a0a8c8. At 2f0 the network is
inductive, and with the device's 120 fF across it the collector sees about -j29 ohm instead of the
short that the load-pull bench now puts there. At 3f0 the network is near a parallel resonance and
the device's capacitance alone terminates the collector. The load-pull bench is to terminate both
harmonics in these impedances when the stages are sized again.

Interstage
----------

The interstage follows the CB Doherty paper (Section IV-B) without transformers. A lattice balun,
one spiral and one capacitor in each arm, takes the driver's differential drains to one common
node. From there a main branch of three inverting pi-sections (03m, 02m, 01m) and an auxiliary
branch of two (02a, 01a) reach the CB emitters, so that the main emitter lags the auxiliary one by
90 degrees. An auxiliary emitter that is off maps to a high impedance at the common node, about
9.7 kohm in the test's case, so that at back-off the driver's current goes to the main branch.

- The drive ratio, the auxiliary to main emitter voltage amplitude at Psat, sets the power split
  with each emitter's input resistance, and so each branch's level at the common node. The
  architecture's ideal-network run asked for about 1.5.
- Each emitter's DC-return spiral sits in shunt at its emitter. The capacitor there grows by
  1 / (omega^2 L_return), so that the node keeps the capacitance its section needs. The synthesis
  fails where the emitter's own capacitance exceeds what the node can hold.
- A series MIM block at each drain keeps the drain's DC off the balun. Its reactance, a tenth of
  half the driver's resistance, stays in series for the driver's centre-tapped load to absorb.

With a 100 ohm driver, emitters of 2.5 ohm with 80 fF (main) and 3.0 ohm (auxiliary), returns of
200 and 150 pH and a drive ratio of 1.5, the sections come out at 287.5, 87.8 and 8.2 ohm on the
main branch and 57.3 and 8.0 ohm on the auxiliary branch. L03m is then 1,634 pH, larger than any
spiral of the library, and L01m and L01a are 46.5 and 45.6 pH, which a short line rather than a
spiral would give.

Realisation into cells
----------------------

``realise.write`` takes the element list and writes a design file and a current table for each
element, each starting with a line that names its generator. It loads every file back through the
build's loader and the generator's own check, and keeps none if any is refused.

- A spiral is searched on a fixed grid of widths, spacings, turns and inner diameters with our
  inductor model. It must come within 1 % of its value, carry its current by the kit's density
  rules on TopMetal2, TopMetal1 and the TopVia2 cuts of its landings, and resonate at least 1.2
  times 3f0, 100.8 GHz. Among those it has the highest Q at 28 GHz, then the least area.
- A MIM array is searched over square units and counts within the kit's MIM limits, within 1 % of
  its value, with the fewest units first. Each unit must hold the bottom plate tab its current
  needs, which the MIM array check now also refuses.

At the collector feed's budget of 20 mA DC and 31 mA rms, no spiral above 515 pH meets the
resonance margin,
and spiral_600p, the library's collector feed, resonates at 78.7 GHz by the model, under 3f0. The
feeds the combiner needs, 500 to 670 pH in the case above, lie at or just past that edge, so the
feed spiral and vcc's bypass at 2f0 and 3f0 are to be chosen with the combiner.

Tests
-----

``pytest tests/test_synthesis.py tests/test_realise.py`` holds the following.

- The paper's values (Section II and Table III) through the new code, and the hand-worked case
  element by element.
- Each stage's own Ropt, Cdev and feed, given unequal in both orders.
- A Cdev, a feed and an emitter capacitance 0.1 % each side of what the node can absorb.
- The harmonic impedance at 2f0 against a ladder worked by hand, with and without feeds, and with
  both stages on against a four-node solve written in the test.
- The interstage's nodal solve against an ABCD cascade at 24, 28 and 32 GHz, the 90 degree offset
  and the amplitude ratio of the two emitters.
- The spiral search's limits just inside and past, the best of unequal candidates in both orders,
  the model's 600.1 pH against spiral_600p, the MIM value by hand, and written files built through
  the build.
- Missing, zero, negative and nan inputs, which fail.

What is not done
----------------

- The driver's drain capacitance is not absorbed into the balun, and the networks carry no loss.
- No element value is final, and no schematic, bench or layout uses them yet.
- The resonance margin of 1.2 is our choice, and the feed spiral has not been chosen against it.
