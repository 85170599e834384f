* inductor2 octagonal TopMetal2 spiral of SG13G2: current-sheet L, skin-effect ladder, oxide and substrate shunts at both ends
*
* The values follow phenix_tiles/inductor_model.py expression for expression; change both together.

* Lengths in metres as the kit's LVS deck extracts them, d the inner diameter across flats.
.subckt inductor2 LA LB sub w=2u s=2.1u d=15.48u nr_r=1 shunt=1
.param pi=3.141592653589793

* CURRENT SHEET
* Mohan, del Mar Hershenson, Boyd and Lee, IEEE JSSC 34 (10), 1999, octagon: c1 1.07, c2 2.29, c3 0, c4 0.19
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param fill={(dout-d)/(dout+d)}
.param lsheet={4e-7*pi*nr_r*nr_r*(dout+d)/2*1.07/2*(ln(2.29/fill)+0.19*fill*fill)}

* WINDING
* Turn centrelines are regular octagons. As the spiral generator draws them, n - 1 TopMetal1
* crossings of one pitch join the turns and an underpass of n - 1 pitches takes the inner end
* out, with a square TopVia2 landing at each end but the one outside the marker, 2 n - 1 in all.
* SG13G2 Process Specification, sections 2.13 and 2.14: TopMetal2 11 mohm/sq at 3800 ppm/K,
* TopMetal1 18 mohm/sq at 3700 ppm/K, TopVia2 1.1 ohm a cut.
.param tan8={sqrt(2)-1}
.param pitch={w+s}
.param len_tm2={8*tan8*nr_r*(d+w+(nr_r-1)*pitch)}
.param len_tm1={2*(nr_r-1)*pitch}
.param cuts={max(1,floor((w*1e6-2*0.5+1.06)/(0.9+1.06)))}
.param r_tm2={0.011*len_tm2/w}
.param r_tm1={0.018*len_tm1/w}
.param r_via={(2*nr_r-1)*min(1,nr_r-1)*1.1/(cuts*cuts)}
.param r_dc={r_tm2+r_tm1+r_via}
.param tc_dc={(r_tm2*3800e-6+r_tm1*3700e-6)/r_dc}

* SKIN
* Current in a shell one skin depth deep round each bar, at the carrier f0 and at 2 f0.
* TopMetal2 is 3 um and TopMetal1 2 um thick (section 2.16).
.param f0=28e9
.param depth2a={sqrt(0.011*3e-6/(pi*f0*4e-7*pi))}
.param depth2b={sqrt(0.011*3e-6/(pi*2*f0*4e-7*pi))}
.param depth1a={sqrt(0.018*2e-6/(pi*f0*4e-7*pi))}
.param depth1b={sqrt(0.018*2e-6/(pi*2*f0*4e-7*pi))}
.param shell2a={w*3e-6/(w*3e-6-(w-2*depth2a*(1-exp(-w/(2*depth2a))))*(3e-6-2*depth2a*(1-exp(-3e-6/(2*depth2a)))))}
.param shell2b={w*3e-6/(w*3e-6-(w-2*depth2b*(1-exp(-w/(2*depth2b))))*(3e-6-2*depth2b*(1-exp(-3e-6/(2*depth2b)))))}
.param shell1a={w*2e-6/(w*2e-6-(w-2*depth1a*(1-exp(-w/(2*depth1a))))*(2e-6-2*depth1a*(1-exp(-2e-6/(2*depth1a)))))}
.param shell1b={w*2e-6/(w*2e-6-(w-2*depth1b*(1-exp(-w/(2*depth1b))))*(2e-6-2*depth1b*(1-exp(-2e-6/(2*depth1b)))))}

* One pole of R(f): R1 across L1 puts the series resistance on the shell curve at f0 and 2 f0,
* and L1 comes off the series inductance so L at DC is the current-sheet value.
.param rise1={r_tm2*(shell2a-1)+r_tm1*(shell1a-1)}
.param rise2={r_tm2*(shell2b-1)+r_tm1*(shell1b-1)}
.param growth={rise2/rise1}
.param corner={(4-growth)/(4*(growth-1))}
.param r_skin={rise1*(1+corner)/corner}
.param l_skin={r_skin*sqrt(corner)/(2*pi*f0)}

* SHUNTS
* TopMetal2 sits 11.23 um over the substrate (section 2.16); the oxide's relative permittivity,
* 4.11, is the TopMetal2 to TopMetal1 area capacitance of section 2.17 over its 2.8 um oxide.
* Sakurai and Tamaru's line over a plane: 1.15 on the metal width of the band of turns, whose
* two outer edges add a fringe of 2.80 (t/h)^0.222. Half the capacitance sits at each end.
.param eps_ox={13e-6*2.8e-6/8.8541878128e-12}
.param band={8*tan8*(dout+d)/2}
.param c_ox={8.8541878128e-12*eps_ox*band*(1.15*nr_r*w/11.23e-6+2.80*pow(3e-6/11.23e-6,0.222))}

* The footprint spreads into the 50 ohm cm substrate (section 2.13) like a disc of equal area,
* R = rho / (4 a), and the same geometry gives R C = rho eps of silicon; each end takes twice R.
.param radius={sqrt(2*tan8*dout*dout/pi)}
.param r_sub={2*0.5/(4*radius)}
.param c_sub={0.5*11.9*8.8541878128e-12/r_sub}

* SERIES BRANCH
* R1 takes half the coefficient of R0, since a skin-limited resistance follows the square root
* of the resistivity.
R0 LA n1 {r_dc} tc1={tc_dc}
L0 n1 n2 {lsheet-l_skin}
R1 n2 LB {r_skin} tc1={tc_dc/2}
L1 n2 LB {l_skin}

* ENDS
* The project's extraction sets shunt to 0 and puts the oxide capacitance into its netlist as
* wiring capacitance, so that it is counted once.
Cox_a LA sub_a {shunt*c_ox/2}
Rsub_a sub_a sub {r_sub}
Csub_a sub_a sub {c_sub}
Cox_b LB sub_b {shunt*c_ox/2}
Rsub_b sub_b sub {r_sub}
Csub_b sub_b sub {c_sub}

.ends inductor2
