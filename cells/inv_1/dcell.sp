* D_cell bench of an inverter (ports A VGND VNB VPB VPWR Y), hand-written
* for the comparison with the kit (make compare); it shares no code with
* the characterizer or the comparison's check. make compare substitutes for
* @CELL@ a wrapper that connects the cell's ports by name;
* char/resim_deck.tcl prepends the corner's header (.lib, .temp, .param
* supply from the corner's name, .include of the extraction).
*
* D_cell is the larger delay of Y's two edges, at input transition
* 0.1225 ns (a 20-80 % time, so the ramp takes tr/0.6) and at each of the
* study's two loads, 2.924 fF and 17.1 fF (the template's
* study_input_transition and study_output_loads, written here again so
* that a wrong template value cannot reach both). Every delay prints
* its arc and value (an ARC line). Every edge starts from a settled
* state, as a Liberty table assumes: each delay has an instance of its
* own, whose A is low (it rises) or high (it falls) from the DC operating
* point until the edge at 1 ns. The run stops at 5 ns, 4 ns after the edge.
* ENERGY: the energy drawn from VDD (every instance's VPWR) from 0.5 ns to
* 5 ns, over the 4 output transitions of the four instances.
* CIN: the larger charge drawn from an input source over its rising edge
* (0.5 to 5 ns in the instances whose A rises), divided by the supply
* (each taken positive before compose, which reads a minus sign between
* two values as a subtraction).
.param tr=0.1225n cl1=2.924f cl2=17.1f
VDD vdd 0 {supply}

* instance 1r: A rises, load cl1
V1R in1r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X1R in1r 0 0 vdd vdd y1r @CELL@
CY1R y1r 0 {cl1}
* instance 1f: A falls, load cl1
V1F in1f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X1F in1f 0 0 vdd vdd y1f @CELL@
CY1F y1f 0 {cl1}
* instance 2r: A rises, load cl2
V2R in2r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X2R in2r 0 0 vdd vdd y2r @CELL@
CY2R y2r 0 {cl2}
* instance 2f: A falls, load cl2
V2F in2f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X2F in2f 0 0 vdd vdd y2f @CELL@
CY2F y2f 0 {cl2}

.control
set num_threads=1
tran 1p 5n 0 2p
let half = v(deck_supply)[0] / 2
meas tran yf1 trig v(in1r) val=$&half rise=1 targ v(y1r) val=$&half fall=1
meas tran yr1 trig v(in1f) val=$&half fall=1 targ v(y1f) val=$&half rise=1
compose delays1 values $&yf1 $&yr1
let dcell1 = vecmax(delays1)
echo "DCELL cl1 $&dcell1 of 2 delays"
* Each delay's arc as the Liberty names it (related pin->output,
* timing_sense, output edge) and its value, as compose took it, so that
* the study check finds the delay of the arc the table names.
echo "ARC cl1 yf1 A->Y negative_unate cell_fall $&yf1"
echo "ARC cl1 yr1 A->Y negative_unate cell_rise $&yr1"
meas tran yf2 trig v(in2r) val=$&half rise=1 targ v(y2r) val=$&half fall=1
meas tran yr2 trig v(in2f) val=$&half fall=1 targ v(y2f) val=$&half rise=1
compose delays2 values $&yf2 $&yr2
let dcell2 = vecmax(delays2)
echo "DCELL cl2 $&dcell2 of 2 delays"
echo "ARC cl2 yf2 A->Y negative_unate cell_fall $&yf2"
echo "ARC cl2 yr2 A->Y negative_unate cell_rise $&yr2"
meas tran qdd integ i(VDD) from=0.5n to=5n
let energy = -v(deck_supply)[0] * qdd / 4
echo "ENERGY $&energy per output transition over 4"
meas tran q1 integ i(V1R) from=0.5n to=5n
let c1 = -q1 / v(deck_supply)[0]
meas tran q2 integ i(V2R) from=0.5n to=5n
let c2 = -q2 / v(deck_supply)[0]
compose capacitances values $&c1 $&c2
let cin = vecmax(capacitances)
echo "CIN $&cin of 2 rising edges"
.endc
.end
