* imsac__inv_1 re-simulation bench, hand-written for the re-simulation
* gate (make resim); it shares no code with the characterizer in char/.
* char/resim_deck.tcl prepends the header: .lib, .temp, .param supply from
* the corner's name, .include of the gate's own extraction (resim_extract).
* arc 1: A -> Y
*
* Units are SI. Transitions are 20-80 % times, so a linear input ramp
* takes tr/0.6 from rail to rail; delays are taken at half the supply.
* Five points of the 7x7 index (input transition, output load), each an
* index point: point 1, the middle of the index, where the characterizer
* takes the input capacitance, checks every entry type; points 2 to 5, the
* four corners of the index (both ends of each axis), check delays and
* transitions, so that a transposed table shows; point 5, the largest
* corner, is where the reported worst arc lies.
.param tr1=0.1225n cl1=7.071f
.param tr2=0.01n cl2=0.5f
.param tr3=1.5n cl3=0.5f
.param tr4=0.01n cl4=100f
.param tr5=1.5n cl5=100f
.param half='supply/2' low='0.2*supply' high='0.8*supply'

* Switching instances, one per point: input rises at 2 ns, falls at 12 ns.
VDD1 vdd1 0 {supply}
VA1 a1 0 pwl(0 0 2n 0 {2n+tr1/0.6} {supply} 12n {supply} {12n+tr1/0.6} 0)
X1 a1 0 0 vdd1 vdd1 y1 imsac__inv_1
C1 y1 0 {cl1}

VDD2 vdd2 0 {supply}
VA2 a2 0 pwl(0 0 2n 0 {2n+tr2/0.6} {supply} 12n {supply} {12n+tr2/0.6} 0)
X2 a2 0 0 vdd2 vdd2 y2 imsac__inv_1
C2 y2 0 {cl2}

VDD3 vdd3 0 {supply}
VA3 a3 0 pwl(0 0 2n 0 {2n+tr3/0.6} {supply} 12n {supply} {12n+tr3/0.6} 0)
X3 a3 0 0 vdd3 vdd3 y3 imsac__inv_1
C3 y3 0 {cl3}

VDD4 vdd4 0 {supply}
VA4 a4 0 pwl(0 0 2n 0 {2n+tr4/0.6} {supply} 12n {supply} {12n+tr4/0.6} 0)
X4 a4 0 0 vdd4 vdd4 y4 imsac__inv_1
C4 y4 0 {cl4}

VDD5 vdd5 0 {supply}
VA5 a5 0 pwl(0 0 2n 0 {2n+tr5/0.6} {supply} 12n {supply} {12n+tr5/0.6} 0)
X5 a5 0 0 vdd5 vdd5 y5 imsac__inv_1
C5 y5 0 {cl5}

* Static instances for leakage and the output level: A low, A high.
VDDL vddl 0 {supply}
XL 0 0 0 vddl vddl yl imsac__inv_1
VDDH vddh 0 {supply}
XH vddh 0 0 vddh vddh yh imsac__inv_1

.tran 1p 24n 0 2p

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

* A rises: Y falls.
.meas tran arc1_cell_fall_1 trig v(a1) val=half rise=1 targ v(y1) val=half fall=1
.meas tran arc1_fall_transition_1 trig v(y1) val=high fall=1 targ v(y1) val=low fall=1
.meas tran arc1_cell_fall_2 trig v(a2) val=half rise=1 targ v(y2) val=half fall=1
.meas tran arc1_fall_transition_2 trig v(y2) val=high fall=1 targ v(y2) val=low fall=1
.meas tran arc1_cell_fall_3 trig v(a3) val=half rise=1 targ v(y3) val=half fall=1
.meas tran arc1_fall_transition_3 trig v(y3) val=high fall=1 targ v(y3) val=low fall=1
.meas tran arc1_cell_fall_4 trig v(a4) val=half rise=1 targ v(y4) val=half fall=1
.meas tran arc1_fall_transition_4 trig v(y4) val=high fall=1 targ v(y4) val=low fall=1
.meas tran arc1_cell_fall_5 trig v(a5) val=half rise=1 targ v(y5) val=half fall=1
.meas tran arc1_fall_transition_5 trig v(y5) val=high fall=1 targ v(y5) val=low fall=1
* A falls: Y rises.
.meas tran arc1_cell_rise_1 trig v(a1) val=half fall=1 targ v(y1) val=half rise=1
.meas tran arc1_rise_transition_1 trig v(y1) val=low rise=1 targ v(y1) val=high rise=1
.meas tran arc1_cell_rise_2 trig v(a2) val=half fall=1 targ v(y2) val=half rise=1
.meas tran arc1_rise_transition_2 trig v(y2) val=low rise=1 targ v(y2) val=high rise=1
.meas tran arc1_cell_rise_3 trig v(a3) val=half fall=1 targ v(y3) val=half rise=1
.meas tran arc1_rise_transition_3 trig v(y3) val=low rise=1 targ v(y3) val=high rise=1
.meas tran arc1_cell_rise_4 trig v(a4) val=half fall=1 targ v(y4) val=half rise=1
.meas tran arc1_rise_transition_4 trig v(y4) val=low rise=1 targ v(y4) val=high rise=1
.meas tran arc1_cell_rise_5 trig v(a5) val=half fall=1 targ v(y5) val=half rise=1
.meas tran arc1_rise_transition_5 trig v(y5) val=low rise=1 targ v(y5) val=high rise=1

* Input capacitance: charge into A from rest to rest over each edge.
.meas tran charge_a_rise integ i(VA1) from=1.5n to=11.5n
.meas tran charge_a_fall integ i(VA1) from=11.5n to=24n
.meas tran rise_capacitance_a param='-charge_a_rise/supply'
.meas tran fall_capacitance_a param='charge_a_fall/supply'

* Internal energy: energy from the supply over the output edge, less half
* the load's C*V^2.
.meas tran supply_charge_fall integ i(VDD1) from=1.5n to=11.5n
.meas tran supply_charge_rise integ i(VDD1) from=11.5n to=24n
.meas tran fall_power_a_y_1 param='-supply*supply_charge_fall - 0.5*cl1*supply*supply'
.meas tran rise_power_a_y_1 param='-supply*supply_charge_rise - 0.5*cl1*supply*supply'

* Leakage power and output level of the static instances.
.meas tran leakage_when_not_A avg par('-supply*i(VDDL)') from=20n to=24n
.meas tran leakage_when_A avg par('-supply*i(VDDH)') from=20n to=24n
.meas tran y_when_not_a find v(yl) at=22n
.meas tran y_when_a find v(yh) at=22n

.end
