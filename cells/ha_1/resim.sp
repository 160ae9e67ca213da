* imsac__ha_1 re-simulation bench, hand-written for the re-simulation
* gate (make resim); it shares no code with the characterizer in char/.
* char/resim_deck.tcl prepends the header: .lib, .temp, .param supply from
* the corner's name, .include of the gate's own extraction (resim_extract).
* arc 1: A -> SUM, side states !B; points 1, 2, 3, 4, 5
* arc 2: A -> SUM, side states B; points 1, 2, 3, 4, 5
* arc 3: A -> COUT, side states B; points 1, 2, 3, 4, 5
* arc 4: B -> SUM, side states !A; points 1
* arc 5: B -> SUM, side states A; points 1
* arc 6: B -> COUT, side states A; points 1
*
* Every timing group of the cell's Liberty, each related pin run in each of
* its two side states
*   A: s1 !B: SUM follows A, COUT stays low
*      s2 B:  SUM inverts A, COUT follows it
*   B: b1 !A: SUM follows B, COUT stays low
*      b2 A:  SUM inverts B, COUT follows it
* so arcs 1 and 4 are SUM's positive_unate arcs, 2 and 5 its
* negative_unate arcs, 3 and 6 COUT's positive_unate arcs; each arc has one
* side state, whose delay and transition are the arc's.
*
* Units are SI. Transitions are 20-80 % times, so a linear input ramp
* takes tr/0.6 from rail to rail; delays are taken at half the supply.
* Five points of the 7x7 index (input transition, output load), each an
* index point: point 1, the middle of the index, where the characterizer
* takes the input capacitance, checks every entry type; points 2 to 5, the
* four corners of the index (both ends of each axis), check delays and
* transitions of A's arcs. B's arcs run at point 1 only, which keeps the
* run short: their delays, transitions, input capacitance and internal
* energy there. Both outputs carry the point's load in every instance.
.param tr1=0.1225n cl1=7.071f
.param tr2=0.01n cl2=0.5f
.param tr3=1.5n cl3=0.5f
.param tr4=0.01n cl4=100f
.param tr5=1.5n cl5=100f
.param half='supply/2' low='0.2*supply' high='0.8*supply'

* Switching instances x<state><point>: A rises at 2 ns and falls at 12 ns;
* ports A B VGND VNB VPB VPWR COUT SUM.
* s1 (!B), point 1
VDD11 vdd11 0 {supply}
VA11 a11 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X11 a11 0 0 0 vdd11 vdd11 cout11 sum11 imsac__ha_1
CC11 cout11 0 {cl1}
CS11 sum11 0 {cl1}
* s1 (!B), point 2
VDD12 vdd12 0 {supply}
VA12 a12 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X12 a12 0 0 0 vdd12 vdd12 cout12 sum12 imsac__ha_1
CC12 cout12 0 {cl2}
CS12 sum12 0 {cl2}
* s1 (!B), point 3
VDD13 vdd13 0 {supply}
VA13 a13 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X13 a13 0 0 0 vdd13 vdd13 cout13 sum13 imsac__ha_1
CC13 cout13 0 {cl3}
CS13 sum13 0 {cl3}
* s1 (!B), point 4
VDD14 vdd14 0 {supply}
VA14 a14 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X14 a14 0 0 0 vdd14 vdd14 cout14 sum14 imsac__ha_1
CC14 cout14 0 {cl4}
CS14 sum14 0 {cl4}
* s1 (!B), point 5
VDD15 vdd15 0 {supply}
VA15 a15 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X15 a15 0 0 0 vdd15 vdd15 cout15 sum15 imsac__ha_1
CC15 cout15 0 {cl5}
CS15 sum15 0 {cl5}
* s2 (B), point 1
VDD21 vdd21 0 {supply}
VA21 a21 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X21 a21 vdd21 0 0 vdd21 vdd21 cout21 sum21 imsac__ha_1
CC21 cout21 0 {cl1}
CS21 sum21 0 {cl1}
* s2 (B), point 2
VDD22 vdd22 0 {supply}
VA22 a22 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X22 a22 vdd22 0 0 vdd22 vdd22 cout22 sum22 imsac__ha_1
CC22 cout22 0 {cl2}
CS22 sum22 0 {cl2}
* s2 (B), point 3
VDD23 vdd23 0 {supply}
VA23 a23 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X23 a23 vdd23 0 0 vdd23 vdd23 cout23 sum23 imsac__ha_1
CC23 cout23 0 {cl3}
CS23 sum23 0 {cl3}
* s2 (B), point 4
VDD24 vdd24 0 {supply}
VA24 a24 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X24 a24 vdd24 0 0 vdd24 vdd24 cout24 sum24 imsac__ha_1
CC24 cout24 0 {cl4}
CS24 sum24 0 {cl4}
* s2 (B), point 5
VDD25 vdd25 0 {supply}
VA25 a25 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X25 a25 vdd25 0 0 vdd25 vdd25 cout25 sum25 imsac__ha_1
CC25 cout25 0 {cl5}
CS25 sum25 0 {cl5}

* Switching instances Xb<state>1 of B, point 1 only: B rises at 2 ns and
* falls at 12 ns, A high is tied to the instance's own supply.
* b1 (!A), point 1
VDDb11 vddb11 0 {supply}
Vb11 inb11 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb11 0 inb11 0 0 vddb11 vddb11 coutb11 sumb11 imsac__ha_1
CCb11 coutb11 0 {cl1}
CSb11 sumb11 0 {cl1}
* b2 (A), point 1
VDDb21 vddb21 0 {supply}
Vb21 inb21 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb21 vddb21 inb21 0 0 vddb21 vddb21 coutb21 sumb21 imsac__ha_1
CCb21 coutb21 0 {cl1}
CSb21 sumb21 0 {cl1}

* Static instances xl<state> for leakage and the output levels, in the
* four input states (A B).
VDDl00 vddl00 0 {supply}
Xl00 0 0 0 0 vddl00 vddl00 coutl00 suml00 imsac__ha_1
VDDl01 vddl01 0 {supply}
Xl01 0 vddl01 0 0 vddl01 vddl01 coutl01 suml01 imsac__ha_1
VDDl10 vddl10 0 {supply}
Xl10 vddl10 0 0 0 vddl10 vddl10 coutl10 suml10 imsac__ha_1
VDDl11 vddl11 0 {supply}
Xl11 vddl11 vddl11 0 0 vddl11 vddl11 coutl11 suml11 imsac__ha_1

.tran 5p 24n 0 5p

.meas tran point1_transition param='tr1'
.meas tran point1_load param='cl1'
.meas tran point2_transition param='tr2'
.meas tran point2_load param='cl2'
.meas tran point3_transition param='tr3'
.meas tran point3_load param='cl3'
.meas tran point4_transition param='tr4'
.meas tran point4_load param='cl4'
.meas tran point5_transition param='tr5'
.meas tran point5_load param='cl5'

* Each state's delays and transitions: first edge (A rises) from 2 ns,
* second edge (A falls) from 12 ns.
.meas tran s1_sum_rise_1 trig v(a11) val=half rise=1 td=2n targ v(sum11) val=half rise=1 td=2n
.meas tran s1_sum_rise_transition_1 trig v(sum11) val=low rise=1 td=2n targ v(sum11) val=high rise=1 td=2n
.meas tran s1_sum_fall_1 trig v(a11) val=half fall=1 td=12n targ v(sum11) val=half fall=1 td=12n
.meas tran s1_sum_fall_transition_1 trig v(sum11) val=high fall=1 td=12n targ v(sum11) val=low fall=1 td=12n
.meas tran s1_sum_rise_2 trig v(a12) val=half rise=1 td=2n targ v(sum12) val=half rise=1 td=2n
.meas tran s1_sum_rise_transition_2 trig v(sum12) val=low rise=1 td=2n targ v(sum12) val=high rise=1 td=2n
.meas tran s1_sum_fall_2 trig v(a12) val=half fall=1 td=12n targ v(sum12) val=half fall=1 td=12n
.meas tran s1_sum_fall_transition_2 trig v(sum12) val=high fall=1 td=12n targ v(sum12) val=low fall=1 td=12n
.meas tran s1_sum_rise_3 trig v(a13) val=half rise=1 td=2n targ v(sum13) val=half rise=1 td=2n
.meas tran s1_sum_rise_transition_3 trig v(sum13) val=low rise=1 td=2n targ v(sum13) val=high rise=1 td=2n
.meas tran s1_sum_fall_3 trig v(a13) val=half fall=1 td=12n targ v(sum13) val=half fall=1 td=12n
.meas tran s1_sum_fall_transition_3 trig v(sum13) val=high fall=1 td=12n targ v(sum13) val=low fall=1 td=12n
.meas tran s1_sum_rise_4 trig v(a14) val=half rise=1 td=2n targ v(sum14) val=half rise=1 td=2n
.meas tran s1_sum_rise_transition_4 trig v(sum14) val=low rise=1 td=2n targ v(sum14) val=high rise=1 td=2n
.meas tran s1_sum_fall_4 trig v(a14) val=half fall=1 td=12n targ v(sum14) val=half fall=1 td=12n
.meas tran s1_sum_fall_transition_4 trig v(sum14) val=high fall=1 td=12n targ v(sum14) val=low fall=1 td=12n
.meas tran s1_sum_rise_5 trig v(a15) val=half rise=1 td=2n targ v(sum15) val=half rise=1 td=2n
.meas tran s1_sum_rise_transition_5 trig v(sum15) val=low rise=1 td=2n targ v(sum15) val=high rise=1 td=2n
.meas tran s1_sum_fall_5 trig v(a15) val=half fall=1 td=12n targ v(sum15) val=half fall=1 td=12n
.meas tran s1_sum_fall_transition_5 trig v(sum15) val=high fall=1 td=12n targ v(sum15) val=low fall=1 td=12n
.meas tran s2_cout_rise_1 trig v(a21) val=half rise=1 td=2n targ v(cout21) val=half rise=1 td=2n
.meas tran s2_cout_rise_transition_1 trig v(cout21) val=low rise=1 td=2n targ v(cout21) val=high rise=1 td=2n
.meas tran s2_cout_fall_1 trig v(a21) val=half fall=1 td=12n targ v(cout21) val=half fall=1 td=12n
.meas tran s2_cout_fall_transition_1 trig v(cout21) val=high fall=1 td=12n targ v(cout21) val=low fall=1 td=12n
.meas tran s2_sum_fall_1 trig v(a21) val=half rise=1 td=2n targ v(sum21) val=half fall=1 td=2n
.meas tran s2_sum_fall_transition_1 trig v(sum21) val=high fall=1 td=2n targ v(sum21) val=low fall=1 td=2n
.meas tran s2_sum_rise_1 trig v(a21) val=half fall=1 td=12n targ v(sum21) val=half rise=1 td=12n
.meas tran s2_sum_rise_transition_1 trig v(sum21) val=low rise=1 td=12n targ v(sum21) val=high rise=1 td=12n
.meas tran s2_cout_rise_2 trig v(a22) val=half rise=1 td=2n targ v(cout22) val=half rise=1 td=2n
.meas tran s2_cout_rise_transition_2 trig v(cout22) val=low rise=1 td=2n targ v(cout22) val=high rise=1 td=2n
.meas tran s2_cout_fall_2 trig v(a22) val=half fall=1 td=12n targ v(cout22) val=half fall=1 td=12n
.meas tran s2_cout_fall_transition_2 trig v(cout22) val=high fall=1 td=12n targ v(cout22) val=low fall=1 td=12n
.meas tran s2_sum_fall_2 trig v(a22) val=half rise=1 td=2n targ v(sum22) val=half fall=1 td=2n
.meas tran s2_sum_fall_transition_2 trig v(sum22) val=high fall=1 td=2n targ v(sum22) val=low fall=1 td=2n
.meas tran s2_sum_rise_2 trig v(a22) val=half fall=1 td=12n targ v(sum22) val=half rise=1 td=12n
.meas tran s2_sum_rise_transition_2 trig v(sum22) val=low rise=1 td=12n targ v(sum22) val=high rise=1 td=12n
.meas tran s2_cout_rise_3 trig v(a23) val=half rise=1 td=2n targ v(cout23) val=half rise=1 td=2n
.meas tran s2_cout_rise_transition_3 trig v(cout23) val=low rise=1 td=2n targ v(cout23) val=high rise=1 td=2n
.meas tran s2_cout_fall_3 trig v(a23) val=half fall=1 td=12n targ v(cout23) val=half fall=1 td=12n
.meas tran s2_cout_fall_transition_3 trig v(cout23) val=high fall=1 td=12n targ v(cout23) val=low fall=1 td=12n
.meas tran s2_sum_fall_3 trig v(a23) val=half rise=1 td=2n targ v(sum23) val=half fall=1 td=2n
.meas tran s2_sum_fall_transition_3 trig v(sum23) val=high fall=1 td=2n targ v(sum23) val=low fall=1 td=2n
.meas tran s2_sum_rise_3 trig v(a23) val=half fall=1 td=12n targ v(sum23) val=half rise=1 td=12n
.meas tran s2_sum_rise_transition_3 trig v(sum23) val=low rise=1 td=12n targ v(sum23) val=high rise=1 td=12n
.meas tran s2_cout_rise_4 trig v(a24) val=half rise=1 td=2n targ v(cout24) val=half rise=1 td=2n
.meas tran s2_cout_rise_transition_4 trig v(cout24) val=low rise=1 td=2n targ v(cout24) val=high rise=1 td=2n
.meas tran s2_cout_fall_4 trig v(a24) val=half fall=1 td=12n targ v(cout24) val=half fall=1 td=12n
.meas tran s2_cout_fall_transition_4 trig v(cout24) val=high fall=1 td=12n targ v(cout24) val=low fall=1 td=12n
.meas tran s2_sum_fall_4 trig v(a24) val=half rise=1 td=2n targ v(sum24) val=half fall=1 td=2n
.meas tran s2_sum_fall_transition_4 trig v(sum24) val=high fall=1 td=2n targ v(sum24) val=low fall=1 td=2n
.meas tran s2_sum_rise_4 trig v(a24) val=half fall=1 td=12n targ v(sum24) val=half rise=1 td=12n
.meas tran s2_sum_rise_transition_4 trig v(sum24) val=low rise=1 td=12n targ v(sum24) val=high rise=1 td=12n
.meas tran s2_cout_rise_5 trig v(a25) val=half rise=1 td=2n targ v(cout25) val=half rise=1 td=2n
.meas tran s2_cout_rise_transition_5 trig v(cout25) val=low rise=1 td=2n targ v(cout25) val=high rise=1 td=2n
.meas tran s2_cout_fall_5 trig v(a25) val=half fall=1 td=12n targ v(cout25) val=half fall=1 td=12n
.meas tran s2_cout_fall_transition_5 trig v(cout25) val=high fall=1 td=12n targ v(cout25) val=low fall=1 td=12n
.meas tran s2_sum_fall_5 trig v(a25) val=half rise=1 td=2n targ v(sum25) val=half fall=1 td=2n
.meas tran s2_sum_fall_transition_5 trig v(sum25) val=high fall=1 td=2n targ v(sum25) val=low fall=1 td=2n
.meas tran s2_sum_rise_5 trig v(a25) val=half fall=1 td=12n targ v(sum25) val=half rise=1 td=12n
.meas tran s2_sum_rise_transition_5 trig v(sum25) val=low rise=1 td=12n targ v(sum25) val=high rise=1 td=12n

* B's states at point 1, edges as A's.
.meas tran b1_sum_rise_1 trig v(inb11) val=half rise=1 td=2n targ v(sumb11) val=half rise=1 td=2n
.meas tran b1_sum_rise_transition_1 trig v(sumb11) val=low rise=1 td=2n targ v(sumb11) val=high rise=1 td=2n
.meas tran b1_sum_fall_1 trig v(inb11) val=half fall=1 td=12n targ v(sumb11) val=half fall=1 td=12n
.meas tran b1_sum_fall_transition_1 trig v(sumb11) val=high fall=1 td=12n targ v(sumb11) val=low fall=1 td=12n
.meas tran b2_cout_rise_1 trig v(inb21) val=half rise=1 td=2n targ v(coutb21) val=half rise=1 td=2n
.meas tran b2_cout_rise_transition_1 trig v(coutb21) val=low rise=1 td=2n targ v(coutb21) val=high rise=1 td=2n
.meas tran b2_cout_fall_1 trig v(inb21) val=half fall=1 td=12n targ v(coutb21) val=half fall=1 td=12n
.meas tran b2_cout_fall_transition_1 trig v(coutb21) val=high fall=1 td=12n targ v(coutb21) val=low fall=1 td=12n
.meas tran b2_sum_fall_1 trig v(inb21) val=half rise=1 td=2n targ v(sumb21) val=half fall=1 td=2n
.meas tran b2_sum_fall_transition_1 trig v(sumb21) val=high fall=1 td=2n targ v(sumb21) val=low fall=1 td=2n
.meas tran b2_sum_rise_1 trig v(inb21) val=half fall=1 td=12n targ v(sumb21) val=half rise=1 td=12n
.meas tran b2_sum_rise_transition_1 trig v(sumb21) val=low rise=1 td=12n targ v(sumb21) val=high rise=1 td=12n

* Each arc's entry: its one side state's.
.meas tran arc1_cell_rise_1 param='s1_sum_rise_1'
.meas tran arc1_rise_transition_1 param='s1_sum_rise_transition_1'
.meas tran arc1_cell_fall_1 param='s1_sum_fall_1'
.meas tran arc1_fall_transition_1 param='s1_sum_fall_transition_1'
.meas tran arc1_cell_rise_2 param='s1_sum_rise_2'
.meas tran arc1_rise_transition_2 param='s1_sum_rise_transition_2'
.meas tran arc1_cell_fall_2 param='s1_sum_fall_2'
.meas tran arc1_fall_transition_2 param='s1_sum_fall_transition_2'
.meas tran arc1_cell_rise_3 param='s1_sum_rise_3'
.meas tran arc1_rise_transition_3 param='s1_sum_rise_transition_3'
.meas tran arc1_cell_fall_3 param='s1_sum_fall_3'
.meas tran arc1_fall_transition_3 param='s1_sum_fall_transition_3'
.meas tran arc1_cell_rise_4 param='s1_sum_rise_4'
.meas tran arc1_rise_transition_4 param='s1_sum_rise_transition_4'
.meas tran arc1_cell_fall_4 param='s1_sum_fall_4'
.meas tran arc1_fall_transition_4 param='s1_sum_fall_transition_4'
.meas tran arc1_cell_rise_5 param='s1_sum_rise_5'
.meas tran arc1_rise_transition_5 param='s1_sum_rise_transition_5'
.meas tran arc1_cell_fall_5 param='s1_sum_fall_5'
.meas tran arc1_fall_transition_5 param='s1_sum_fall_transition_5'
.meas tran arc2_cell_rise_1 param='s2_sum_rise_1'
.meas tran arc2_rise_transition_1 param='s2_sum_rise_transition_1'
.meas tran arc2_cell_fall_1 param='s2_sum_fall_1'
.meas tran arc2_fall_transition_1 param='s2_sum_fall_transition_1'
.meas tran arc2_cell_rise_2 param='s2_sum_rise_2'
.meas tran arc2_rise_transition_2 param='s2_sum_rise_transition_2'
.meas tran arc2_cell_fall_2 param='s2_sum_fall_2'
.meas tran arc2_fall_transition_2 param='s2_sum_fall_transition_2'
.meas tran arc2_cell_rise_3 param='s2_sum_rise_3'
.meas tran arc2_rise_transition_3 param='s2_sum_rise_transition_3'
.meas tran arc2_cell_fall_3 param='s2_sum_fall_3'
.meas tran arc2_fall_transition_3 param='s2_sum_fall_transition_3'
.meas tran arc2_cell_rise_4 param='s2_sum_rise_4'
.meas tran arc2_rise_transition_4 param='s2_sum_rise_transition_4'
.meas tran arc2_cell_fall_4 param='s2_sum_fall_4'
.meas tran arc2_fall_transition_4 param='s2_sum_fall_transition_4'
.meas tran arc2_cell_rise_5 param='s2_sum_rise_5'
.meas tran arc2_rise_transition_5 param='s2_sum_rise_transition_5'
.meas tran arc2_cell_fall_5 param='s2_sum_fall_5'
.meas tran arc2_fall_transition_5 param='s2_sum_fall_transition_5'
.meas tran arc3_cell_rise_1 param='s2_cout_rise_1'
.meas tran arc3_rise_transition_1 param='s2_cout_rise_transition_1'
.meas tran arc3_cell_fall_1 param='s2_cout_fall_1'
.meas tran arc3_fall_transition_1 param='s2_cout_fall_transition_1'
.meas tran arc3_cell_rise_2 param='s2_cout_rise_2'
.meas tran arc3_rise_transition_2 param='s2_cout_rise_transition_2'
.meas tran arc3_cell_fall_2 param='s2_cout_fall_2'
.meas tran arc3_fall_transition_2 param='s2_cout_fall_transition_2'
.meas tran arc3_cell_rise_3 param='s2_cout_rise_3'
.meas tran arc3_rise_transition_3 param='s2_cout_rise_transition_3'
.meas tran arc3_cell_fall_3 param='s2_cout_fall_3'
.meas tran arc3_fall_transition_3 param='s2_cout_fall_transition_3'
.meas tran arc3_cell_rise_4 param='s2_cout_rise_4'
.meas tran arc3_rise_transition_4 param='s2_cout_rise_transition_4'
.meas tran arc3_cell_fall_4 param='s2_cout_fall_4'
.meas tran arc3_fall_transition_4 param='s2_cout_fall_transition_4'
.meas tran arc3_cell_rise_5 param='s2_cout_rise_5'
.meas tran arc3_rise_transition_5 param='s2_cout_rise_transition_5'
.meas tran arc3_cell_fall_5 param='s2_cout_fall_5'
.meas tran arc3_fall_transition_5 param='s2_cout_fall_transition_5'
.meas tran arc4_cell_rise_1 param='b1_sum_rise_1'
.meas tran arc4_rise_transition_1 param='b1_sum_rise_transition_1'
.meas tran arc4_cell_fall_1 param='b1_sum_fall_1'
.meas tran arc4_fall_transition_1 param='b1_sum_fall_transition_1'
.meas tran arc5_cell_rise_1 param='b2_sum_rise_1'
.meas tran arc5_rise_transition_1 param='b2_sum_rise_transition_1'
.meas tran arc5_cell_fall_1 param='b2_sum_fall_1'
.meas tran arc5_fall_transition_1 param='b2_sum_fall_transition_1'
.meas tran arc6_cell_rise_1 param='b2_cout_rise_1'
.meas tran arc6_rise_transition_1 param='b2_cout_rise_transition_1'
.meas tran arc6_cell_fall_1 param='b2_cout_fall_1'
.meas tran arc6_fall_transition_1 param='b2_cout_fall_transition_1'

* Input capacitance of A at point 1: charge into A from rest to rest over
* each edge, the larger over the two states.
.meas tran charge_a_rise_s1 integ i(VA11) from=1.5n to=11.5n
.meas tran charge_a_fall_s1 integ i(VA11) from=11.5n to=24n
.meas tran charge_a_rise_s2 integ i(VA21) from=1.5n to=11.5n
.meas tran charge_a_fall_s2 integ i(VA21) from=11.5n to=24n
.meas tran rise_capacitance_a param='max(-charge_a_rise_s1, -charge_a_rise_s2)/supply'
.meas tran fall_capacitance_a param='max(charge_a_fall_s1, charge_a_fall_s2)/supply'

* Input capacitance of B at point 1, as A's: the larger over its two
* states.
.meas tran charge_b_rise_b1 integ i(Vb11) from=1.5n to=11.5n
.meas tran charge_b_fall_b1 integ i(Vb11) from=11.5n to=24n
.meas tran charge_b_rise_b2 integ i(Vb21) from=1.5n to=11.5n
.meas tran charge_b_fall_b2 integ i(Vb21) from=11.5n to=24n
.meas tran rise_capacitance_b param='max(-charge_b_rise_b1, -charge_b_rise_b2)/supply'
.meas tran fall_capacitance_b param='max(charge_b_fall_b1, charge_b_fall_b2)/supply'

* Internal energy at point 1: energy from the supply over each edge window,
* less half C*V^2 of each output that switches on that edge, shared evenly
* among them (s1 switches SUM alone, s2 SUM and COUT); per output, the mean
* over the states in which A switches it.
.meas tran supply_charge_s1_1 integ i(VDD11) from=1.5n to=11.5n
.meas tran share_s1_1 param='(-supply*supply_charge_s1_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_s1_2 integ i(VDD11) from=11.5n to=24n
.meas tran share_s1_2 param='(-supply*supply_charge_s1_2 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_s2_1 integ i(VDD21) from=1.5n to=11.5n
.meas tran share_s2_1 param='(-supply*supply_charge_s2_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_s2_2 integ i(VDD21) from=11.5n to=24n
.meas tran share_s2_2 param='(-supply*supply_charge_s2_2 - 2*0.5*cl1*supply*supply)/2'
* SUM rises on the first edge in s1, on the second in s2.
.meas tran rise_power_a_sum_1 param='(share_s1_1 + share_s2_2)/2'
.meas tran fall_power_a_sum_1 param='(share_s1_2 + share_s2_1)/2'
* COUT rises on the first edge in s2.
.meas tran rise_power_a_cout_1 param='share_s2_1'
.meas tran fall_power_a_cout_1 param='share_s2_2'
* B's, as A's (b1 switches SUM alone, b2 SUM and COUT).
.meas tran supply_charge_b1_1 integ i(VDDb11) from=1.5n to=11.5n
.meas tran supply_charge_b1_2 integ i(VDDb11) from=11.5n to=24n
.meas tran share_b1_1 param='(-supply*supply_charge_b1_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_b1_2 param='(-supply*supply_charge_b1_2 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_b2_1 integ i(VDDb21) from=1.5n to=11.5n
.meas tran supply_charge_b2_2 integ i(VDDb21) from=11.5n to=24n
.meas tran share_b2_1 param='(-supply*supply_charge_b2_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_b2_2 param='(-supply*supply_charge_b2_2 - 2*0.5*cl1*supply*supply)/2'
* SUM rises on the first edge in b1, on the second in b2.
.meas tran rise_power_b_sum_1 param='(share_b1_1 + share_b2_2)/2'
.meas tran fall_power_b_sum_1 param='(share_b1_2 + share_b2_1)/2'
* COUT rises on the first edge in b2.
.meas tran rise_power_b_cout_1 param='share_b2_1'
.meas tran fall_power_b_cout_1 param='share_b2_2'

* Leakage power and output levels of the static instances.
.meas tran leakage_when_not_a_and_not_b avg par('-supply*i(VDDl00)') from=20n to=24n
.meas tran cout_when_not_a_and_not_b find v(coutl00) at=22n
.meas tran sum_when_not_a_and_not_b find v(suml00) at=22n
.meas tran leakage_when_not_a_and_b avg par('-supply*i(VDDl01)') from=20n to=24n
.meas tran cout_when_not_a_and_b find v(coutl01) at=22n
.meas tran sum_when_not_a_and_b find v(suml01) at=22n
.meas tran leakage_when_a_and_not_b avg par('-supply*i(VDDl10)') from=20n to=24n
.meas tran cout_when_a_and_not_b find v(coutl10) at=22n
.meas tran sum_when_a_and_not_b find v(suml10) at=22n
.meas tran leakage_when_a_and_b avg par('-supply*i(VDDl11)') from=20n to=24n
.meas tran cout_when_a_and_b find v(coutl11) at=22n
.meas tran sum_when_a_and_b find v(suml11) at=22n

.end
