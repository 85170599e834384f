Bandwidth of the Doherty output network
=======================================

The output network of a Doherty PA sets how far from f0 the carrier still sees the load it was designed for. This note recomputes the fractional bandwidths that the broadband Doherty review gives in its Section II-A, so that we can use the same code for our own 28 GHz combiner later. The code is ``phenix_tiles/doherty.py`` and its checks are in ``tests/test_doherty.py``.

Design
------

We study the symmetric Doherty combiner with ideal quarter-wave lines.

.. code-block:: text

   carrier ---- TL1, Ropt, lambda/4 ----+---- TL2, m RL, lambda/4 ---- RL
                                        |
   peaking -----------------------------+

- TL1 is the impedance inverter. Its characteristic impedance is Ropt, the optimum load of one transistor.
- TL2 brings the load RL to the common node. Its characteristic impedance is m RL, with m the square root of Ropt over 2 RL. In the textbook design m is 1 and the node sees Ropt/2.
- The load factor k scales what TL1 sees at f0 to k Ropt. At peak power both amplifiers drive equal currents into the node and k is 1. At 6 dB back-off the peaking amplifier is off and taken as an open circuit, and k is 0.5.

The carrier impedance Zc is eq. (3) of the review with k replaced by the frequency-dependent kc of eq. (4). Both lines have the electrical length theta = (pi/2) f/f0. At f0 the carrier sees Ropt/k, which is Ropt at peak power and 2 Ropt at back-off, for any m.

Method
------

We evaluate both fractions multiplied through by cos(theta), so f0 itself gives a finite result instead of an infinite tangent.

The band is the range of frequencies around f0 in which Re(Zc) stays within 20 % of its value at f0. The review ties this 20 % to about 1 dB of output power. We find the first grid points below and above f0 that leave the range, on a grid of f/f0 from 0.01 to 1.99 in steps of 0.01, and refine each edge with Brent's method. Every curve is symmetric about f0, so the fractional bandwidth is the upper edge minus the lower edge in units of f0.

The review counts a 20 % reduction, while our range also stops at a 20 % rise. At back-off the two give the same band, because no curve rises more than 2.3 % above 2 Ropt. The highest value is 2.045 Ropt, for m = 1.5 at 0.856 f0.

A grid that does not contain f0, or whose ends stay inside the band, is refused with a ValueError. So are values of k, m or the 20 % that are not positive.

Results
-------

The table is printed by ``python3 doc/plot_bandwidth_study.py``. The edges are in units of f0.

=====  ==========  ==========  ===========  ===========
m      lower edge  upper edge  bandwidth    review
=====  ==========  ==========  ===========  ===========
0.5    0.9068      1.0932      18.6 %       18 %
1      0.8136      1.1864      37.3 %       38 %
1.5    0.6854      1.3146      62.9 %       62 %
=====  ==========  ==========  ===========  ===========

All three agree with the review within one percentage point, which is the rounding of its printed figures. For m = 1 a hand calculation gives the edge directly. Re(Zc)/Ropt is then (1 + t^2)/(2 + t^2/2) with t = tan(theta), which falls to 1.6 at t^2 = 11, so the lower edge is (2/pi) atan(sqrt(11)) = 0.8136 f0.

.. figure:: bandwidth_study.png
   :alt: Real part of the carrier impedance against f/f0 for m of 0.5, 1 and 1.5 at back-off and for m of 1 at peak power

   Re(Zc)/Ropt against f/f0, made by ``python3 doc/plot_bandwidth_study.py``. The dots mark the band edges at 1.6 Ropt.

The peak-power curve for m = 1 is flat at Ropt at every frequency, because TL1 is then terminated in its own characteristic impedance. A larger m widens the back-off band, and the price is a ripple at back-off and, larger still, at peak power. For m = 1.5 at peak power the carrier sees 1.45 Ropt at 0.7 f0.

Second method
-------------

We also build the network in scikit-rf and read the carrier impedance from it. TL1 and TL2 are lines of ``skrf.media.DefinedGammaZ0`` in air, a quarter wave long at 28 GHz, with RL = 50 ohm and Ropt = 2 m^2 RL. The peaking amplifier's current doubles the impedance that TL1 sees at peak power. We model that as an ideal transformer of impedance ratio 2k between TL1 and the node, built from its ABCD matrix.

The table compares the two methods for k = 0.5 and m = 1.5, in units of Ropt.

=====  ======================  ======================  ==========
f/f0   eqs. (3) and (4)        scikit-rf network       difference
=====  ======================  ======================  ==========
0.7    1.674487 + 1.072032j    1.674487 + 1.072032j    7.5e-16
0.85   2.045079 + 0.421921j    2.045079 + 0.421921j    4.3e-16
1.0    2.000000                2.000000                1.0e-15
1.15   2.045079 - 0.421921j    2.045079 - 0.421921j    7.7e-16
1.3    1.674487 - 1.072032j    1.674487 - 1.072032j    2.5e-16
=====  ======================  ======================  ==========

The difference is relative to the magnitude. The tests compare five cases at these frequencies, back-off at m = 0.5, 1 and 1.5 and peak power at m = 1 and 1.5, and the largest difference over all of them is 1.0e-15. The tests hold the two methods to 1e-9. A wrong model misses the network by at least 30 % somewhere on those frequencies, whether it uses the peak-power k at back-off, the inverse of k, m and 1/m swapped in eq. (4), or twice or half Ropt.

What the study leaves out
-------------------------

- The lines are lossless and free of dispersion. A lumped pi-section, which the CB Doherty paper uses for some of its quarter-wave lines, matches the line only at f0.
- The peaking amplifier is an ideal current source. It is an open circuit at back-off and tracks the carrier current exactly at peak power.
- Transistor output capacitance, which Section II-B of the review treats, is not included.
- Only the symmetric combiner is studied. The asymmetric case of eq. (5) has a larger transformation ratio at back-off and a narrower band.
