* imsac__fa_mirror_1 re-simulation bench, hand-written for the re-simulation
* gate (make resim); it shares no code with the characterizer in char/.
* char/resim_deck.tcl prepends the header: .lib, .temp, .param supply from
* the corner's name, .include of the gate's own extraction (resim_extract).
* arc 1: A -> SUM, side states !B&!CIN, B&CIN; points 1, 2, 3, 4, 5
* arc 2: A -> SUM, side states !B&CIN, B&!CIN; points 1, 2, 3, 4, 5
* arc 3: A -> COUT, side states !B&CIN, B&!CIN; points 1, 2, 3, 4, 5
* arc 4: B -> SUM, side states !A&!CIN, A&CIN; points 1
* arc 5: B -> SUM, side states !A&CIN, A&!CIN; points 1
* arc 6: B -> COUT, side states !A&CIN, A&!CIN; points 1
* arc 7: CIN -> SUM, side states !A&!B, A&B; points 1
* arc 8: CIN -> SUM, side states !A&B, A&!B; points 1
* arc 9: CIN -> COUT, side states !A&B, A&!B; points 1
*
* Every timing group of the cell's Liberty, each related pin run in each
* of its four side states:
*   A:   s1 !B&!CIN, s4 B&CIN: SUM follows A
*        s2 !B&CIN, s3 B&!CIN: SUM inverts A, COUT follows it
*   B:   b1 !A&!CIN, b4 A&CIN: SUM follows B
*        b2 !A&CIN, b3 A&!CIN: SUM inverts B, COUT follows it
*   CIN: c1 !A&!B, c4 A&B:     SUM follows CIN
*        c2 !A&B, c3 A&!B:     SUM inverts CIN, COUT follows it
* so arcs 1, 4 and 7 are SUM's positive_unate arcs, 2, 5 and 8 its
* negative_unate arcs, 3, 6 and 9 COUT's positive_unate arcs. Each arc's
* delay and transition is the largest over the states of its arc, the rule
* the Liberty's timing groups follow, so the bench compares with the table
* whichever state the table took, and a table that took the best state
* where the worst belongs fails wherever the states differ by more than
* the tolerance.
*
* Units are SI. Transitions are 20-80 % times, so a linear input ramp
* takes tr/0.6 from rail to rail; delays are taken at half the supply.
* Five points of the 7x7 index (input transition, output load), each an
* index point: point 1, the middle of the index, where the characterizer
* takes the input capacitance, checks every entry type; points 2 to 5, the
* four corners of the index (both ends of each axis), check delays and
* transitions of A's arcs. B's and CIN's arcs run at point 1 only, which
* keeps the run short: their delays, transitions, input capacitance and
* internal energy there. Both outputs carry the point's load in every
* instance.
.param tr1=0.1225n cl1=7.071f
.param tr2=0.01n cl2=0.5f
.param tr3=1.5n cl3=0.5f
.param tr4=0.01n cl4=100f
.param tr5=1.5n cl5=100f
.param half='supply/2' low='0.2*supply' high='0.8*supply'

* Switching instances x<state><point>: A rises at 2 ns and falls at 12 ns;
* ports A B CIN VGND VNB VPB VPWR COUT SUM.
* s1 (!B&!CIN), point 1
VDD11 vdd11 0 {supply}
VA11 a11 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X11 a11 0 0 0 0 vdd11 vdd11 cout11 sum11 imsac__fa_mirror_1
CC11 cout11 0 {cl1}
CS11 sum11 0 {cl1}
* s1 (!B&!CIN), point 2
VDD12 vdd12 0 {supply}
VA12 a12 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X12 a12 0 0 0 0 vdd12 vdd12 cout12 sum12 imsac__fa_mirror_1
CC12 cout12 0 {cl2}
CS12 sum12 0 {cl2}
* s1 (!B&!CIN), point 3
VDD13 vdd13 0 {supply}
VA13 a13 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X13 a13 0 0 0 0 vdd13 vdd13 cout13 sum13 imsac__fa_mirror_1
CC13 cout13 0 {cl3}
CS13 sum13 0 {cl3}
* s1 (!B&!CIN), point 4
VDD14 vdd14 0 {supply}
VA14 a14 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X14 a14 0 0 0 0 vdd14 vdd14 cout14 sum14 imsac__fa_mirror_1
CC14 cout14 0 {cl4}
CS14 sum14 0 {cl4}
* s1 (!B&!CIN), point 5
VDD15 vdd15 0 {supply}
VA15 a15 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X15 a15 0 0 0 0 vdd15 vdd15 cout15 sum15 imsac__fa_mirror_1
CC15 cout15 0 {cl5}
CS15 sum15 0 {cl5}
* s2 (!B&CIN), point 1
VDD21 vdd21 0 {supply}
VA21 a21 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X21 a21 0 vdd21 0 0 vdd21 vdd21 cout21 sum21 imsac__fa_mirror_1
CC21 cout21 0 {cl1}
CS21 sum21 0 {cl1}
* s2 (!B&CIN), point 2
VDD22 vdd22 0 {supply}
VA22 a22 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X22 a22 0 vdd22 0 0 vdd22 vdd22 cout22 sum22 imsac__fa_mirror_1
CC22 cout22 0 {cl2}
CS22 sum22 0 {cl2}
* s2 (!B&CIN), point 3
VDD23 vdd23 0 {supply}
VA23 a23 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X23 a23 0 vdd23 0 0 vdd23 vdd23 cout23 sum23 imsac__fa_mirror_1
CC23 cout23 0 {cl3}
CS23 sum23 0 {cl3}
* s2 (!B&CIN), point 4
VDD24 vdd24 0 {supply}
VA24 a24 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X24 a24 0 vdd24 0 0 vdd24 vdd24 cout24 sum24 imsac__fa_mirror_1
CC24 cout24 0 {cl4}
CS24 sum24 0 {cl4}
* s2 (!B&CIN), point 5
VDD25 vdd25 0 {supply}
VA25 a25 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X25 a25 0 vdd25 0 0 vdd25 vdd25 cout25 sum25 imsac__fa_mirror_1
CC25 cout25 0 {cl5}
CS25 sum25 0 {cl5}
* s3 (B&!CIN), point 1
VDD31 vdd31 0 {supply}
VA31 a31 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X31 a31 vdd31 0 0 0 vdd31 vdd31 cout31 sum31 imsac__fa_mirror_1
CC31 cout31 0 {cl1}
CS31 sum31 0 {cl1}
* s3 (B&!CIN), point 2
VDD32 vdd32 0 {supply}
VA32 a32 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X32 a32 vdd32 0 0 0 vdd32 vdd32 cout32 sum32 imsac__fa_mirror_1
CC32 cout32 0 {cl2}
CS32 sum32 0 {cl2}
* s3 (B&!CIN), point 3
VDD33 vdd33 0 {supply}
VA33 a33 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X33 a33 vdd33 0 0 0 vdd33 vdd33 cout33 sum33 imsac__fa_mirror_1
CC33 cout33 0 {cl3}
CS33 sum33 0 {cl3}
* s3 (B&!CIN), point 4
VDD34 vdd34 0 {supply}
VA34 a34 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X34 a34 vdd34 0 0 0 vdd34 vdd34 cout34 sum34 imsac__fa_mirror_1
CC34 cout34 0 {cl4}
CS34 sum34 0 {cl4}
* s3 (B&!CIN), point 5
VDD35 vdd35 0 {supply}
VA35 a35 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X35 a35 vdd35 0 0 0 vdd35 vdd35 cout35 sum35 imsac__fa_mirror_1
CC35 cout35 0 {cl5}
CS35 sum35 0 {cl5}
* s4 (B&CIN), point 1
VDD41 vdd41 0 {supply}
VA41 a41 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X41 a41 vdd41 vdd41 0 0 vdd41 vdd41 cout41 sum41 imsac__fa_mirror_1
CC41 cout41 0 {cl1}
CS41 sum41 0 {cl1}
* s4 (B&CIN), point 2
VDD42 vdd42 0 {supply}
VA42 a42 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X42 a42 vdd42 vdd42 0 0 vdd42 vdd42 cout42 sum42 imsac__fa_mirror_1
CC42 cout42 0 {cl2}
CS42 sum42 0 {cl2}
* s4 (B&CIN), point 3
VDD43 vdd43 0 {supply}
VA43 a43 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X43 a43 vdd43 vdd43 0 0 vdd43 vdd43 cout43 sum43 imsac__fa_mirror_1
CC43 cout43 0 {cl3}
CS43 sum43 0 {cl3}
* s4 (B&CIN), point 4
VDD44 vdd44 0 {supply}
VA44 a44 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X44 a44 vdd44 vdd44 0 0 vdd44 vdd44 cout44 sum44 imsac__fa_mirror_1
CC44 cout44 0 {cl4}
CS44 sum44 0 {cl4}
* s4 (B&CIN), point 5
VDD45 vdd45 0 {supply}
VA45 a45 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X45 a45 vdd45 vdd45 0 0 vdd45 vdd45 cout45 sum45 imsac__fa_mirror_1
CC45 cout45 0 {cl5}
CS45 sum45 0 {cl5}

* Switching instances X<pin><state>1 of B and CIN, point 1 only (pin b for
* B, c for CIN): the related pin rises at 2 ns and falls at 12 ns, a side
* input that is high is tied to the instance's own supply.
* b1 (!A&!CIN), point 1
VDDb11 vddb11 0 {supply}
Vb11 inb11 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb11 0 inb11 0 0 0 vddb11 vddb11 coutb11 sumb11 imsac__fa_mirror_1
CCb11 coutb11 0 {cl1}
CSb11 sumb11 0 {cl1}
* b2 (!A&CIN), point 1
VDDb21 vddb21 0 {supply}
Vb21 inb21 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb21 0 inb21 vddb21 0 0 vddb21 vddb21 coutb21 sumb21 imsac__fa_mirror_1
CCb21 coutb21 0 {cl1}
CSb21 sumb21 0 {cl1}
* b3 (A&!CIN), point 1
VDDb31 vddb31 0 {supply}
Vb31 inb31 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb31 vddb31 inb31 0 0 0 vddb31 vddb31 coutb31 sumb31 imsac__fa_mirror_1
CCb31 coutb31 0 {cl1}
CSb31 sumb31 0 {cl1}
* b4 (A&CIN), point 1
VDDb41 vddb41 0 {supply}
Vb41 inb41 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xb41 vddb41 inb41 vddb41 0 0 vddb41 vddb41 coutb41 sumb41 imsac__fa_mirror_1
CCb41 coutb41 0 {cl1}
CSb41 sumb41 0 {cl1}
* c1 (!A&!B), point 1
VDDc11 vddc11 0 {supply}
Vc11 inc11 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xc11 0 0 inc11 0 0 vddc11 vddc11 coutc11 sumc11 imsac__fa_mirror_1
CCc11 coutc11 0 {cl1}
CSc11 sumc11 0 {cl1}
* c2 (!A&B), point 1
VDDc21 vddc21 0 {supply}
Vc21 inc21 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xc21 0 vddc21 inc21 0 0 vddc21 vddc21 coutc21 sumc21 imsac__fa_mirror_1
CCc21 coutc21 0 {cl1}
CSc21 sumc21 0 {cl1}
* c3 (A&!B), point 1
VDDc31 vddc31 0 {supply}
Vc31 inc31 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xc31 vddc31 0 inc31 0 0 vddc31 vddc31 coutc31 sumc31 imsac__fa_mirror_1
CCc31 coutc31 0 {cl1}
CSc31 sumc31 0 {cl1}
* c4 (A&B), point 1
VDDc41 vddc41 0 {supply}
Vc41 inc41 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
Xc41 vddc41 vddc41 inc41 0 0 vddc41 vddc41 coutc41 sumc41 imsac__fa_mirror_1
CCc41 coutc41 0 {cl1}
CSc41 sumc41 0 {cl1}

* Static instances xl<state> for leakage and the output levels, in the
* eight input states (A B CIN).
VDDl000 vddl000 0 {supply}
Xl000 0 0 0 0 0 vddl000 vddl000 coutl000 suml000 imsac__fa_mirror_1
VDDl001 vddl001 0 {supply}
Xl001 0 0 vddl001 0 0 vddl001 vddl001 coutl001 suml001 imsac__fa_mirror_1
VDDl010 vddl010 0 {supply}
Xl010 0 vddl010 0 0 0 vddl010 vddl010 coutl010 suml010 imsac__fa_mirror_1
VDDl011 vddl011 0 {supply}
Xl011 0 vddl011 vddl011 0 0 vddl011 vddl011 coutl011 suml011 imsac__fa_mirror_1
VDDl100 vddl100 0 {supply}
Xl100 vddl100 0 0 0 0 vddl100 vddl100 coutl100 suml100 imsac__fa_mirror_1
VDDl101 vddl101 0 {supply}
Xl101 vddl101 0 vddl101 0 0 vddl101 vddl101 coutl101 suml101 imsac__fa_mirror_1
VDDl110 vddl110 0 {supply}
Xl110 vddl110 vddl110 0 0 0 vddl110 vddl110 coutl110 suml110 imsac__fa_mirror_1
VDDl111 vddl111 0 {supply}
Xl111 vddl111 vddl111 vddl111 0 0 vddl111 vddl111 coutl111 suml111 imsac__fa_mirror_1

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
.meas tran s3_cout_rise_1 trig v(a31) val=half rise=1 td=2n targ v(cout31) val=half rise=1 td=2n
.meas tran s3_cout_rise_transition_1 trig v(cout31) val=low rise=1 td=2n targ v(cout31) val=high rise=1 td=2n
.meas tran s3_cout_fall_1 trig v(a31) val=half fall=1 td=12n targ v(cout31) val=half fall=1 td=12n
.meas tran s3_cout_fall_transition_1 trig v(cout31) val=high fall=1 td=12n targ v(cout31) val=low fall=1 td=12n
.meas tran s3_sum_fall_1 trig v(a31) val=half rise=1 td=2n targ v(sum31) val=half fall=1 td=2n
.meas tran s3_sum_fall_transition_1 trig v(sum31) val=high fall=1 td=2n targ v(sum31) val=low fall=1 td=2n
.meas tran s3_sum_rise_1 trig v(a31) val=half fall=1 td=12n targ v(sum31) val=half rise=1 td=12n
.meas tran s3_sum_rise_transition_1 trig v(sum31) val=low rise=1 td=12n targ v(sum31) val=high rise=1 td=12n
.meas tran s3_cout_rise_2 trig v(a32) val=half rise=1 td=2n targ v(cout32) val=half rise=1 td=2n
.meas tran s3_cout_rise_transition_2 trig v(cout32) val=low rise=1 td=2n targ v(cout32) val=high rise=1 td=2n
.meas tran s3_cout_fall_2 trig v(a32) val=half fall=1 td=12n targ v(cout32) val=half fall=1 td=12n
.meas tran s3_cout_fall_transition_2 trig v(cout32) val=high fall=1 td=12n targ v(cout32) val=low fall=1 td=12n
.meas tran s3_sum_fall_2 trig v(a32) val=half rise=1 td=2n targ v(sum32) val=half fall=1 td=2n
.meas tran s3_sum_fall_transition_2 trig v(sum32) val=high fall=1 td=2n targ v(sum32) val=low fall=1 td=2n
.meas tran s3_sum_rise_2 trig v(a32) val=half fall=1 td=12n targ v(sum32) val=half rise=1 td=12n
.meas tran s3_sum_rise_transition_2 trig v(sum32) val=low rise=1 td=12n targ v(sum32) val=high rise=1 td=12n
.meas tran s3_cout_rise_3 trig v(a33) val=half rise=1 td=2n targ v(cout33) val=half rise=1 td=2n
.meas tran s3_cout_rise_transition_3 trig v(cout33) val=low rise=1 td=2n targ v(cout33) val=high rise=1 td=2n
.meas tran s3_cout_fall_3 trig v(a33) val=half fall=1 td=12n targ v(cout33) val=half fall=1 td=12n
.meas tran s3_cout_fall_transition_3 trig v(cout33) val=high fall=1 td=12n targ v(cout33) val=low fall=1 td=12n
.meas tran s3_sum_fall_3 trig v(a33) val=half rise=1 td=2n targ v(sum33) val=half fall=1 td=2n
.meas tran s3_sum_fall_transition_3 trig v(sum33) val=high fall=1 td=2n targ v(sum33) val=low fall=1 td=2n
.meas tran s3_sum_rise_3 trig v(a33) val=half fall=1 td=12n targ v(sum33) val=half rise=1 td=12n
.meas tran s3_sum_rise_transition_3 trig v(sum33) val=low rise=1 td=12n targ v(sum33) val=high rise=1 td=12n
.meas tran s3_cout_rise_4 trig v(a34) val=half rise=1 td=2n targ v(cout34) val=half rise=1 td=2n
.meas tran s3_cout_rise_transition_4 trig v(cout34) val=low rise=1 td=2n targ v(cout34) val=high rise=1 td=2n
.meas tran s3_cout_fall_4 trig v(a34) val=half fall=1 td=12n targ v(cout34) val=half fall=1 td=12n
.meas tran s3_cout_fall_transition_4 trig v(cout34) val=high fall=1 td=12n targ v(cout34) val=low fall=1 td=12n
.meas tran s3_sum_fall_4 trig v(a34) val=half rise=1 td=2n targ v(sum34) val=half fall=1 td=2n
.meas tran s3_sum_fall_transition_4 trig v(sum34) val=high fall=1 td=2n targ v(sum34) val=low fall=1 td=2n
.meas tran s3_sum_rise_4 trig v(a34) val=half fall=1 td=12n targ v(sum34) val=half rise=1 td=12n
.meas tran s3_sum_rise_transition_4 trig v(sum34) val=low rise=1 td=12n targ v(sum34) val=high rise=1 td=12n
.meas tran s3_cout_rise_5 trig v(a35) val=half rise=1 td=2n targ v(cout35) val=half rise=1 td=2n
.meas tran s3_cout_rise_transition_5 trig v(cout35) val=low rise=1 td=2n targ v(cout35) val=high rise=1 td=2n
.meas tran s3_cout_fall_5 trig v(a35) val=half fall=1 td=12n targ v(cout35) val=half fall=1 td=12n
.meas tran s3_cout_fall_transition_5 trig v(cout35) val=high fall=1 td=12n targ v(cout35) val=low fall=1 td=12n
.meas tran s3_sum_fall_5 trig v(a35) val=half rise=1 td=2n targ v(sum35) val=half fall=1 td=2n
.meas tran s3_sum_fall_transition_5 trig v(sum35) val=high fall=1 td=2n targ v(sum35) val=low fall=1 td=2n
.meas tran s3_sum_rise_5 trig v(a35) val=half fall=1 td=12n targ v(sum35) val=half rise=1 td=12n
.meas tran s3_sum_rise_transition_5 trig v(sum35) val=low rise=1 td=12n targ v(sum35) val=high rise=1 td=12n
.meas tran s4_sum_rise_1 trig v(a41) val=half rise=1 td=2n targ v(sum41) val=half rise=1 td=2n
.meas tran s4_sum_rise_transition_1 trig v(sum41) val=low rise=1 td=2n targ v(sum41) val=high rise=1 td=2n
.meas tran s4_sum_fall_1 trig v(a41) val=half fall=1 td=12n targ v(sum41) val=half fall=1 td=12n
.meas tran s4_sum_fall_transition_1 trig v(sum41) val=high fall=1 td=12n targ v(sum41) val=low fall=1 td=12n
.meas tran s4_sum_rise_2 trig v(a42) val=half rise=1 td=2n targ v(sum42) val=half rise=1 td=2n
.meas tran s4_sum_rise_transition_2 trig v(sum42) val=low rise=1 td=2n targ v(sum42) val=high rise=1 td=2n
.meas tran s4_sum_fall_2 trig v(a42) val=half fall=1 td=12n targ v(sum42) val=half fall=1 td=12n
.meas tran s4_sum_fall_transition_2 trig v(sum42) val=high fall=1 td=12n targ v(sum42) val=low fall=1 td=12n
.meas tran s4_sum_rise_3 trig v(a43) val=half rise=1 td=2n targ v(sum43) val=half rise=1 td=2n
.meas tran s4_sum_rise_transition_3 trig v(sum43) val=low rise=1 td=2n targ v(sum43) val=high rise=1 td=2n
.meas tran s4_sum_fall_3 trig v(a43) val=half fall=1 td=12n targ v(sum43) val=half fall=1 td=12n
.meas tran s4_sum_fall_transition_3 trig v(sum43) val=high fall=1 td=12n targ v(sum43) val=low fall=1 td=12n
.meas tran s4_sum_rise_4 trig v(a44) val=half rise=1 td=2n targ v(sum44) val=half rise=1 td=2n
.meas tran s4_sum_rise_transition_4 trig v(sum44) val=low rise=1 td=2n targ v(sum44) val=high rise=1 td=2n
.meas tran s4_sum_fall_4 trig v(a44) val=half fall=1 td=12n targ v(sum44) val=half fall=1 td=12n
.meas tran s4_sum_fall_transition_4 trig v(sum44) val=high fall=1 td=12n targ v(sum44) val=low fall=1 td=12n
.meas tran s4_sum_rise_5 trig v(a45) val=half rise=1 td=2n targ v(sum45) val=half rise=1 td=2n
.meas tran s4_sum_rise_transition_5 trig v(sum45) val=low rise=1 td=2n targ v(sum45) val=high rise=1 td=2n
.meas tran s4_sum_fall_5 trig v(a45) val=half fall=1 td=12n targ v(sum45) val=half fall=1 td=12n
.meas tran s4_sum_fall_transition_5 trig v(sum45) val=high fall=1 td=12n targ v(sum45) val=low fall=1 td=12n

* B's and CIN's states at point 1, edges as A's.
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
.meas tran b3_cout_rise_1 trig v(inb31) val=half rise=1 td=2n targ v(coutb31) val=half rise=1 td=2n
.meas tran b3_cout_rise_transition_1 trig v(coutb31) val=low rise=1 td=2n targ v(coutb31) val=high rise=1 td=2n
.meas tran b3_cout_fall_1 trig v(inb31) val=half fall=1 td=12n targ v(coutb31) val=half fall=1 td=12n
.meas tran b3_cout_fall_transition_1 trig v(coutb31) val=high fall=1 td=12n targ v(coutb31) val=low fall=1 td=12n
.meas tran b3_sum_fall_1 trig v(inb31) val=half rise=1 td=2n targ v(sumb31) val=half fall=1 td=2n
.meas tran b3_sum_fall_transition_1 trig v(sumb31) val=high fall=1 td=2n targ v(sumb31) val=low fall=1 td=2n
.meas tran b3_sum_rise_1 trig v(inb31) val=half fall=1 td=12n targ v(sumb31) val=half rise=1 td=12n
.meas tran b3_sum_rise_transition_1 trig v(sumb31) val=low rise=1 td=12n targ v(sumb31) val=high rise=1 td=12n
.meas tran b4_sum_rise_1 trig v(inb41) val=half rise=1 td=2n targ v(sumb41) val=half rise=1 td=2n
.meas tran b4_sum_rise_transition_1 trig v(sumb41) val=low rise=1 td=2n targ v(sumb41) val=high rise=1 td=2n
.meas tran b4_sum_fall_1 trig v(inb41) val=half fall=1 td=12n targ v(sumb41) val=half fall=1 td=12n
.meas tran b4_sum_fall_transition_1 trig v(sumb41) val=high fall=1 td=12n targ v(sumb41) val=low fall=1 td=12n
.meas tran c1_sum_rise_1 trig v(inc11) val=half rise=1 td=2n targ v(sumc11) val=half rise=1 td=2n
.meas tran c1_sum_rise_transition_1 trig v(sumc11) val=low rise=1 td=2n targ v(sumc11) val=high rise=1 td=2n
.meas tran c1_sum_fall_1 trig v(inc11) val=half fall=1 td=12n targ v(sumc11) val=half fall=1 td=12n
.meas tran c1_sum_fall_transition_1 trig v(sumc11) val=high fall=1 td=12n targ v(sumc11) val=low fall=1 td=12n
.meas tran c2_cout_rise_1 trig v(inc21) val=half rise=1 td=2n targ v(coutc21) val=half rise=1 td=2n
.meas tran c2_cout_rise_transition_1 trig v(coutc21) val=low rise=1 td=2n targ v(coutc21) val=high rise=1 td=2n
.meas tran c2_cout_fall_1 trig v(inc21) val=half fall=1 td=12n targ v(coutc21) val=half fall=1 td=12n
.meas tran c2_cout_fall_transition_1 trig v(coutc21) val=high fall=1 td=12n targ v(coutc21) val=low fall=1 td=12n
.meas tran c2_sum_fall_1 trig v(inc21) val=half rise=1 td=2n targ v(sumc21) val=half fall=1 td=2n
.meas tran c2_sum_fall_transition_1 trig v(sumc21) val=high fall=1 td=2n targ v(sumc21) val=low fall=1 td=2n
.meas tran c2_sum_rise_1 trig v(inc21) val=half fall=1 td=12n targ v(sumc21) val=half rise=1 td=12n
.meas tran c2_sum_rise_transition_1 trig v(sumc21) val=low rise=1 td=12n targ v(sumc21) val=high rise=1 td=12n
.meas tran c3_cout_rise_1 trig v(inc31) val=half rise=1 td=2n targ v(coutc31) val=half rise=1 td=2n
.meas tran c3_cout_rise_transition_1 trig v(coutc31) val=low rise=1 td=2n targ v(coutc31) val=high rise=1 td=2n
.meas tran c3_cout_fall_1 trig v(inc31) val=half fall=1 td=12n targ v(coutc31) val=half fall=1 td=12n
.meas tran c3_cout_fall_transition_1 trig v(coutc31) val=high fall=1 td=12n targ v(coutc31) val=low fall=1 td=12n
.meas tran c3_sum_fall_1 trig v(inc31) val=half rise=1 td=2n targ v(sumc31) val=half fall=1 td=2n
.meas tran c3_sum_fall_transition_1 trig v(sumc31) val=high fall=1 td=2n targ v(sumc31) val=low fall=1 td=2n
.meas tran c3_sum_rise_1 trig v(inc31) val=half fall=1 td=12n targ v(sumc31) val=half rise=1 td=12n
.meas tran c3_sum_rise_transition_1 trig v(sumc31) val=low rise=1 td=12n targ v(sumc31) val=high rise=1 td=12n
.meas tran c4_sum_rise_1 trig v(inc41) val=half rise=1 td=2n targ v(sumc41) val=half rise=1 td=2n
.meas tran c4_sum_rise_transition_1 trig v(sumc41) val=low rise=1 td=2n targ v(sumc41) val=high rise=1 td=2n
.meas tran c4_sum_fall_1 trig v(inc41) val=half fall=1 td=12n targ v(sumc41) val=half fall=1 td=12n
.meas tran c4_sum_fall_transition_1 trig v(sumc41) val=high fall=1 td=12n targ v(sumc41) val=low fall=1 td=12n

* Each arc's entry: the largest over the states of its arc.
.meas tran arc1_cell_rise_1 param='max(s1_sum_rise_1, s4_sum_rise_1)'
.meas tran arc1_rise_transition_1 param='max(s1_sum_rise_transition_1, s4_sum_rise_transition_1)'
.meas tran arc1_cell_fall_1 param='max(s1_sum_fall_1, s4_sum_fall_1)'
.meas tran arc1_fall_transition_1 param='max(s1_sum_fall_transition_1, s4_sum_fall_transition_1)'
.meas tran arc1_cell_rise_2 param='max(s1_sum_rise_2, s4_sum_rise_2)'
.meas tran arc1_rise_transition_2 param='max(s1_sum_rise_transition_2, s4_sum_rise_transition_2)'
.meas tran arc1_cell_fall_2 param='max(s1_sum_fall_2, s4_sum_fall_2)'
.meas tran arc1_fall_transition_2 param='max(s1_sum_fall_transition_2, s4_sum_fall_transition_2)'
.meas tran arc1_cell_rise_3 param='max(s1_sum_rise_3, s4_sum_rise_3)'
.meas tran arc1_rise_transition_3 param='max(s1_sum_rise_transition_3, s4_sum_rise_transition_3)'
.meas tran arc1_cell_fall_3 param='max(s1_sum_fall_3, s4_sum_fall_3)'
.meas tran arc1_fall_transition_3 param='max(s1_sum_fall_transition_3, s4_sum_fall_transition_3)'
.meas tran arc1_cell_rise_4 param='max(s1_sum_rise_4, s4_sum_rise_4)'
.meas tran arc1_rise_transition_4 param='max(s1_sum_rise_transition_4, s4_sum_rise_transition_4)'
.meas tran arc1_cell_fall_4 param='max(s1_sum_fall_4, s4_sum_fall_4)'
.meas tran arc1_fall_transition_4 param='max(s1_sum_fall_transition_4, s4_sum_fall_transition_4)'
.meas tran arc1_cell_rise_5 param='max(s1_sum_rise_5, s4_sum_rise_5)'
.meas tran arc1_rise_transition_5 param='max(s1_sum_rise_transition_5, s4_sum_rise_transition_5)'
.meas tran arc1_cell_fall_5 param='max(s1_sum_fall_5, s4_sum_fall_5)'
.meas tran arc1_fall_transition_5 param='max(s1_sum_fall_transition_5, s4_sum_fall_transition_5)'
.meas tran arc2_cell_rise_1 param='max(s2_sum_rise_1, s3_sum_rise_1)'
.meas tran arc2_rise_transition_1 param='max(s2_sum_rise_transition_1, s3_sum_rise_transition_1)'
.meas tran arc2_cell_fall_1 param='max(s2_sum_fall_1, s3_sum_fall_1)'
.meas tran arc2_fall_transition_1 param='max(s2_sum_fall_transition_1, s3_sum_fall_transition_1)'
.meas tran arc2_cell_rise_2 param='max(s2_sum_rise_2, s3_sum_rise_2)'
.meas tran arc2_rise_transition_2 param='max(s2_sum_rise_transition_2, s3_sum_rise_transition_2)'
.meas tran arc2_cell_fall_2 param='max(s2_sum_fall_2, s3_sum_fall_2)'
.meas tran arc2_fall_transition_2 param='max(s2_sum_fall_transition_2, s3_sum_fall_transition_2)'
.meas tran arc2_cell_rise_3 param='max(s2_sum_rise_3, s3_sum_rise_3)'
.meas tran arc2_rise_transition_3 param='max(s2_sum_rise_transition_3, s3_sum_rise_transition_3)'
.meas tran arc2_cell_fall_3 param='max(s2_sum_fall_3, s3_sum_fall_3)'
.meas tran arc2_fall_transition_3 param='max(s2_sum_fall_transition_3, s3_sum_fall_transition_3)'
.meas tran arc2_cell_rise_4 param='max(s2_sum_rise_4, s3_sum_rise_4)'
.meas tran arc2_rise_transition_4 param='max(s2_sum_rise_transition_4, s3_sum_rise_transition_4)'
.meas tran arc2_cell_fall_4 param='max(s2_sum_fall_4, s3_sum_fall_4)'
.meas tran arc2_fall_transition_4 param='max(s2_sum_fall_transition_4, s3_sum_fall_transition_4)'
.meas tran arc2_cell_rise_5 param='max(s2_sum_rise_5, s3_sum_rise_5)'
.meas tran arc2_rise_transition_5 param='max(s2_sum_rise_transition_5, s3_sum_rise_transition_5)'
.meas tran arc2_cell_fall_5 param='max(s2_sum_fall_5, s3_sum_fall_5)'
.meas tran arc2_fall_transition_5 param='max(s2_sum_fall_transition_5, s3_sum_fall_transition_5)'
.meas tran arc3_cell_rise_1 param='max(s2_cout_rise_1, s3_cout_rise_1)'
.meas tran arc3_rise_transition_1 param='max(s2_cout_rise_transition_1, s3_cout_rise_transition_1)'
.meas tran arc3_cell_fall_1 param='max(s2_cout_fall_1, s3_cout_fall_1)'
.meas tran arc3_fall_transition_1 param='max(s2_cout_fall_transition_1, s3_cout_fall_transition_1)'
.meas tran arc3_cell_rise_2 param='max(s2_cout_rise_2, s3_cout_rise_2)'
.meas tran arc3_rise_transition_2 param='max(s2_cout_rise_transition_2, s3_cout_rise_transition_2)'
.meas tran arc3_cell_fall_2 param='max(s2_cout_fall_2, s3_cout_fall_2)'
.meas tran arc3_fall_transition_2 param='max(s2_cout_fall_transition_2, s3_cout_fall_transition_2)'
.meas tran arc3_cell_rise_3 param='max(s2_cout_rise_3, s3_cout_rise_3)'
.meas tran arc3_rise_transition_3 param='max(s2_cout_rise_transition_3, s3_cout_rise_transition_3)'
.meas tran arc3_cell_fall_3 param='max(s2_cout_fall_3, s3_cout_fall_3)'
.meas tran arc3_fall_transition_3 param='max(s2_cout_fall_transition_3, s3_cout_fall_transition_3)'
.meas tran arc3_cell_rise_4 param='max(s2_cout_rise_4, s3_cout_rise_4)'
.meas tran arc3_rise_transition_4 param='max(s2_cout_rise_transition_4, s3_cout_rise_transition_4)'
.meas tran arc3_cell_fall_4 param='max(s2_cout_fall_4, s3_cout_fall_4)'
.meas tran arc3_fall_transition_4 param='max(s2_cout_fall_transition_4, s3_cout_fall_transition_4)'
.meas tran arc3_cell_rise_5 param='max(s2_cout_rise_5, s3_cout_rise_5)'
.meas tran arc3_rise_transition_5 param='max(s2_cout_rise_transition_5, s3_cout_rise_transition_5)'
.meas tran arc3_cell_fall_5 param='max(s2_cout_fall_5, s3_cout_fall_5)'
.meas tran arc3_fall_transition_5 param='max(s2_cout_fall_transition_5, s3_cout_fall_transition_5)'
.meas tran arc4_cell_rise_1 param='max(b1_sum_rise_1, b4_sum_rise_1)'
.meas tran arc4_rise_transition_1 param='max(b1_sum_rise_transition_1, b4_sum_rise_transition_1)'
.meas tran arc4_cell_fall_1 param='max(b1_sum_fall_1, b4_sum_fall_1)'
.meas tran arc4_fall_transition_1 param='max(b1_sum_fall_transition_1, b4_sum_fall_transition_1)'
.meas tran arc5_cell_rise_1 param='max(b2_sum_rise_1, b3_sum_rise_1)'
.meas tran arc5_rise_transition_1 param='max(b2_sum_rise_transition_1, b3_sum_rise_transition_1)'
.meas tran arc5_cell_fall_1 param='max(b2_sum_fall_1, b3_sum_fall_1)'
.meas tran arc5_fall_transition_1 param='max(b2_sum_fall_transition_1, b3_sum_fall_transition_1)'
.meas tran arc6_cell_rise_1 param='max(b2_cout_rise_1, b3_cout_rise_1)'
.meas tran arc6_rise_transition_1 param='max(b2_cout_rise_transition_1, b3_cout_rise_transition_1)'
.meas tran arc6_cell_fall_1 param='max(b2_cout_fall_1, b3_cout_fall_1)'
.meas tran arc6_fall_transition_1 param='max(b2_cout_fall_transition_1, b3_cout_fall_transition_1)'
.meas tran arc7_cell_rise_1 param='max(c1_sum_rise_1, c4_sum_rise_1)'
.meas tran arc7_rise_transition_1 param='max(c1_sum_rise_transition_1, c4_sum_rise_transition_1)'
.meas tran arc7_cell_fall_1 param='max(c1_sum_fall_1, c4_sum_fall_1)'
.meas tran arc7_fall_transition_1 param='max(c1_sum_fall_transition_1, c4_sum_fall_transition_1)'
.meas tran arc8_cell_rise_1 param='max(c2_sum_rise_1, c3_sum_rise_1)'
.meas tran arc8_rise_transition_1 param='max(c2_sum_rise_transition_1, c3_sum_rise_transition_1)'
.meas tran arc8_cell_fall_1 param='max(c2_sum_fall_1, c3_sum_fall_1)'
.meas tran arc8_fall_transition_1 param='max(c2_sum_fall_transition_1, c3_sum_fall_transition_1)'
.meas tran arc9_cell_rise_1 param='max(c2_cout_rise_1, c3_cout_rise_1)'
.meas tran arc9_rise_transition_1 param='max(c2_cout_rise_transition_1, c3_cout_rise_transition_1)'
.meas tran arc9_cell_fall_1 param='max(c2_cout_fall_1, c3_cout_fall_1)'
.meas tran arc9_fall_transition_1 param='max(c2_cout_fall_transition_1, c3_cout_fall_transition_1)'

* Input capacitance of A at point 1: charge into A from rest to rest over
* each edge, the largest over the four states.
.meas tran charge_a_rise_s1 integ i(VA11) from=1.5n to=11.5n
.meas tran charge_a_fall_s1 integ i(VA11) from=11.5n to=24n
.meas tran charge_a_rise_s2 integ i(VA21) from=1.5n to=11.5n
.meas tran charge_a_fall_s2 integ i(VA21) from=11.5n to=24n
.meas tran charge_a_rise_s3 integ i(VA31) from=1.5n to=11.5n
.meas tran charge_a_fall_s3 integ i(VA31) from=11.5n to=24n
.meas tran charge_a_rise_s4 integ i(VA41) from=1.5n to=11.5n
.meas tran charge_a_fall_s4 integ i(VA41) from=11.5n to=24n
.meas tran rise_capacitance_a param='max(max(-charge_a_rise_s1, -charge_a_rise_s2), max(-charge_a_rise_s3, -charge_a_rise_s4))/supply'
.meas tran fall_capacitance_a param='max(max(charge_a_fall_s1, charge_a_fall_s2), max(charge_a_fall_s3, charge_a_fall_s4))/supply'

* Input capacitance of B and of CIN at point 1, as A's: the largest over
* each pin's four states.
.meas tran charge_b_rise_b1 integ i(Vb11) from=1.5n to=11.5n
.meas tran charge_b_fall_b1 integ i(Vb11) from=11.5n to=24n
.meas tran charge_b_rise_b2 integ i(Vb21) from=1.5n to=11.5n
.meas tran charge_b_fall_b2 integ i(Vb21) from=11.5n to=24n
.meas tran charge_b_rise_b3 integ i(Vb31) from=1.5n to=11.5n
.meas tran charge_b_fall_b3 integ i(Vb31) from=11.5n to=24n
.meas tran charge_b_rise_b4 integ i(Vb41) from=1.5n to=11.5n
.meas tran charge_b_fall_b4 integ i(Vb41) from=11.5n to=24n
.meas tran rise_capacitance_b param='max(max(-charge_b_rise_b1, -charge_b_rise_b2), max(-charge_b_rise_b3, -charge_b_rise_b4))/supply'
.meas tran fall_capacitance_b param='max(max(charge_b_fall_b1, charge_b_fall_b2), max(charge_b_fall_b3, charge_b_fall_b4))/supply'
.meas tran charge_cin_rise_c1 integ i(Vc11) from=1.5n to=11.5n
.meas tran charge_cin_fall_c1 integ i(Vc11) from=11.5n to=24n
.meas tran charge_cin_rise_c2 integ i(Vc21) from=1.5n to=11.5n
.meas tran charge_cin_fall_c2 integ i(Vc21) from=11.5n to=24n
.meas tran charge_cin_rise_c3 integ i(Vc31) from=1.5n to=11.5n
.meas tran charge_cin_fall_c3 integ i(Vc31) from=11.5n to=24n
.meas tran charge_cin_rise_c4 integ i(Vc41) from=1.5n to=11.5n
.meas tran charge_cin_fall_c4 integ i(Vc41) from=11.5n to=24n
.meas tran rise_capacitance_cin param='max(max(-charge_cin_rise_c1, -charge_cin_rise_c2), max(-charge_cin_rise_c3, -charge_cin_rise_c4))/supply'
.meas tran fall_capacitance_cin param='max(max(charge_cin_fall_c1, charge_cin_fall_c2), max(charge_cin_fall_c3, charge_cin_fall_c4))/supply'

* Internal energy at point 1: energy from the supply over each edge window,
* less half C*V^2 of each output that switches on that edge, shared evenly
* among them (s2, s3 switch SUM and COUT, s1, s4 SUM alone); per output,
* the mean over the states in which A switches it.
.meas tran supply_charge_s1_1 integ i(VDD11) from=1.5n to=11.5n
.meas tran supply_charge_s1_2 integ i(VDD11) from=11.5n to=24n
.meas tran share_s1_1 param='(-supply*supply_charge_s1_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_s1_2 param='(-supply*supply_charge_s1_2 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_s2_1 integ i(VDD21) from=1.5n to=11.5n
.meas tran supply_charge_s2_2 integ i(VDD21) from=11.5n to=24n
.meas tran share_s2_1 param='(-supply*supply_charge_s2_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_s2_2 param='(-supply*supply_charge_s2_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_s3_1 integ i(VDD31) from=1.5n to=11.5n
.meas tran supply_charge_s3_2 integ i(VDD31) from=11.5n to=24n
.meas tran share_s3_1 param='(-supply*supply_charge_s3_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_s3_2 param='(-supply*supply_charge_s3_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_s4_1 integ i(VDD41) from=1.5n to=11.5n
.meas tran supply_charge_s4_2 integ i(VDD41) from=11.5n to=24n
.meas tran share_s4_1 param='(-supply*supply_charge_s4_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_s4_2 param='(-supply*supply_charge_s4_2 - 1*0.5*cl1*supply*supply)/1'
* SUM rises on the first edge in s1 and s4, on the second in s2 and s3.
.meas tran rise_power_a_sum_1 param='(share_s1_1 + share_s4_1 + share_s2_2 + share_s3_2)/4'
.meas tran fall_power_a_sum_1 param='(share_s1_2 + share_s4_2 + share_s2_1 + share_s3_1)/4'
* COUT rises on the first edge in s2 and s3.
.meas tran rise_power_a_cout_1 param='(share_s2_1 + share_s3_1)/2'
.meas tran fall_power_a_cout_1 param='(share_s2_2 + share_s3_2)/2'
* B's and CIN's, as A's (states 2 and 3 switch SUM and COUT, 1 and 4 SUM
* alone).
.meas tran supply_charge_b1_1 integ i(VDDb11) from=1.5n to=11.5n
.meas tran supply_charge_b1_2 integ i(VDDb11) from=11.5n to=24n
.meas tran share_b1_1 param='(-supply*supply_charge_b1_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_b1_2 param='(-supply*supply_charge_b1_2 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_b2_1 integ i(VDDb21) from=1.5n to=11.5n
.meas tran supply_charge_b2_2 integ i(VDDb21) from=11.5n to=24n
.meas tran share_b2_1 param='(-supply*supply_charge_b2_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_b2_2 param='(-supply*supply_charge_b2_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_b3_1 integ i(VDDb31) from=1.5n to=11.5n
.meas tran supply_charge_b3_2 integ i(VDDb31) from=11.5n to=24n
.meas tran share_b3_1 param='(-supply*supply_charge_b3_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_b3_2 param='(-supply*supply_charge_b3_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_b4_1 integ i(VDDb41) from=1.5n to=11.5n
.meas tran supply_charge_b4_2 integ i(VDDb41) from=11.5n to=24n
.meas tran share_b4_1 param='(-supply*supply_charge_b4_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_b4_2 param='(-supply*supply_charge_b4_2 - 1*0.5*cl1*supply*supply)/1'
* SUM rises on the first edge in b1 and b4, on the second in b2 and b3.
.meas tran rise_power_b_sum_1 param='(share_b1_1 + share_b4_1 + share_b2_2 + share_b3_2)/4'
.meas tran fall_power_b_sum_1 param='(share_b1_2 + share_b4_2 + share_b2_1 + share_b3_1)/4'
* COUT rises on the first edge in b2 and b3.
.meas tran rise_power_b_cout_1 param='(share_b2_1 + share_b3_1)/2'
.meas tran fall_power_b_cout_1 param='(share_b2_2 + share_b3_2)/2'
.meas tran supply_charge_c1_1 integ i(VDDc11) from=1.5n to=11.5n
.meas tran supply_charge_c1_2 integ i(VDDc11) from=11.5n to=24n
.meas tran share_c1_1 param='(-supply*supply_charge_c1_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_c1_2 param='(-supply*supply_charge_c1_2 - 1*0.5*cl1*supply*supply)/1'
.meas tran supply_charge_c2_1 integ i(VDDc21) from=1.5n to=11.5n
.meas tran supply_charge_c2_2 integ i(VDDc21) from=11.5n to=24n
.meas tran share_c2_1 param='(-supply*supply_charge_c2_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_c2_2 param='(-supply*supply_charge_c2_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_c3_1 integ i(VDDc31) from=1.5n to=11.5n
.meas tran supply_charge_c3_2 integ i(VDDc31) from=11.5n to=24n
.meas tran share_c3_1 param='(-supply*supply_charge_c3_1 - 2*0.5*cl1*supply*supply)/2'
.meas tran share_c3_2 param='(-supply*supply_charge_c3_2 - 2*0.5*cl1*supply*supply)/2'
.meas tran supply_charge_c4_1 integ i(VDDc41) from=1.5n to=11.5n
.meas tran supply_charge_c4_2 integ i(VDDc41) from=11.5n to=24n
.meas tran share_c4_1 param='(-supply*supply_charge_c4_1 - 1*0.5*cl1*supply*supply)/1'
.meas tran share_c4_2 param='(-supply*supply_charge_c4_2 - 1*0.5*cl1*supply*supply)/1'
* SUM rises on the first edge in c1 and c4, on the second in c2 and c3.
.meas tran rise_power_cin_sum_1 param='(share_c1_1 + share_c4_1 + share_c2_2 + share_c3_2)/4'
.meas tran fall_power_cin_sum_1 param='(share_c1_2 + share_c4_2 + share_c2_1 + share_c3_1)/4'
* COUT rises on the first edge in c2 and c3.
.meas tran rise_power_cin_cout_1 param='(share_c2_1 + share_c3_1)/2'
.meas tran fall_power_cin_cout_1 param='(share_c2_2 + share_c3_2)/2'

* Leakage power and output levels of the static instances.
.meas tran leakage_when_not_a_and_not_b_and_not_cin avg par('-supply*i(VDDl000)') from=20n to=24n
.meas tran cout_when_not_a_and_not_b_and_not_cin find v(coutl000) at=22n
.meas tran sum_when_not_a_and_not_b_and_not_cin find v(suml000) at=22n
.meas tran leakage_when_not_a_and_not_b_and_cin avg par('-supply*i(VDDl001)') from=20n to=24n
.meas tran cout_when_not_a_and_not_b_and_cin find v(coutl001) at=22n
.meas tran sum_when_not_a_and_not_b_and_cin find v(suml001) at=22n
.meas tran leakage_when_not_a_and_b_and_not_cin avg par('-supply*i(VDDl010)') from=20n to=24n
.meas tran cout_when_not_a_and_b_and_not_cin find v(coutl010) at=22n
.meas tran sum_when_not_a_and_b_and_not_cin find v(suml010) at=22n
.meas tran leakage_when_not_a_and_b_and_cin avg par('-supply*i(VDDl011)') from=20n to=24n
.meas tran cout_when_not_a_and_b_and_cin find v(coutl011) at=22n
.meas tran sum_when_not_a_and_b_and_cin find v(suml011) at=22n
.meas tran leakage_when_a_and_not_b_and_not_cin avg par('-supply*i(VDDl100)') from=20n to=24n
.meas tran cout_when_a_and_not_b_and_not_cin find v(coutl100) at=22n
.meas tran sum_when_a_and_not_b_and_not_cin find v(suml100) at=22n
.meas tran leakage_when_a_and_not_b_and_cin avg par('-supply*i(VDDl101)') from=20n to=24n
.meas tran cout_when_a_and_not_b_and_cin find v(coutl101) at=22n
.meas tran sum_when_a_and_not_b_and_cin find v(suml101) at=22n
.meas tran leakage_when_a_and_b_and_not_cin avg par('-supply*i(VDDl110)') from=20n to=24n
.meas tran cout_when_a_and_b_and_not_cin find v(coutl110) at=22n
.meas tran sum_when_a_and_b_and_not_cin find v(suml110) at=22n
.meas tran leakage_when_a_and_b_and_cin avg par('-supply*i(VDDl111)') from=20n to=24n
.meas tran cout_when_a_and_b_and_cin find v(coutl111) at=22n
.meas tran sum_when_a_and_b_and_cin find v(suml111) at=22n

.end
