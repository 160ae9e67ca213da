* D_cell bench for the study table: every arc of a half adder (ports A B
* VGND VNB VPB VPWR COUT SUM), hand-written for the study's check (make
* study-check) and the comparison with the kit (make compare); it shares
* no code with the characterizer or the study table. make compare runs it
* once per cell and corner: flow/compare/deck.tcl substitutes for @CELL@ a
* wrapper that connects the cell's ports by name, char/resim_deck.tcl
* prepends the corner's header (.lib, .temp, .param supply from the
* corner's name, .include of the re-simulation's own extraction); the
* study's check reads that run's log.
*
* D_cell is the largest delay of any output edge that any input edge causes,
* at input transition 0.1225 ns (a 20-80 % time, so the ramp takes
* tr/0.6) and at each of the study's two loads, 2.924 fF and 17.1 fF: the
* template's study_input_transition and study_output_loads, written here
* again so that a wrong template value cannot reach both. Each input in
* turn rises and falls with the other held in each of its two states; SUM
* switches on every edge, COUT where the held input is 1: 12 delays a
* load. ngspice's vecmax takes the largest of the delays, and every delay
* prints its arc and value (an ARC line).
* Every edge starts from a settled state, as a Liberty table assumes: each
* delay has an instance of its own, whose input is low (it rises) or high
* (it falls) from the DC operating point until the edge at 1 ns, so that no
* earlier edge leaves an inner node still settling (some of the adders'
* inner nodes take far longer than a delay to settle). The run stops at
* 5 ns, 4 ns after the edge (the largest delay of this bench's cells, the
* kit's sky130_fd_sc_hd__fa_1 at ss_100C_1v60 and 17.1 fF, is 1.2 ns).
.param tr=0.1225n cl1=2.924f cl2=17.1f
VDD vdd 0 {supply}

* instance 1r: A rises, B=0, load cl1
V1R in1r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X1R in1r 0 0 0 vdd vdd cout1r sum1r @CELL@
CC1R cout1r 0 {cl1}
CS1R sum1r 0 {cl1}
* instance 1f: A falls, B=0, load cl1
V1F in1f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X1F in1f 0 0 0 vdd vdd cout1f sum1f @CELL@
CC1F cout1f 0 {cl1}
CS1F sum1f 0 {cl1}
* instance 2r: A rises, B=1, load cl1
V2R in2r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X2R in2r hold 0 0 vdd vdd cout2r sum2r @CELL@
CC2R cout2r 0 {cl1}
CS2R sum2r 0 {cl1}
* instance 2f: A falls, B=1, load cl1
V2F in2f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X2F in2f hold 0 0 vdd vdd cout2f sum2f @CELL@
CC2F cout2f 0 {cl1}
CS2F sum2f 0 {cl1}
* instance 3r: B rises, A=0, load cl1
V3R in3r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X3R 0 in3r 0 0 vdd vdd cout3r sum3r @CELL@
CC3R cout3r 0 {cl1}
CS3R sum3r 0 {cl1}
* instance 3f: B falls, A=0, load cl1
V3F in3f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X3F 0 in3f 0 0 vdd vdd cout3f sum3f @CELL@
CC3F cout3f 0 {cl1}
CS3F sum3f 0 {cl1}
* instance 4r: B rises, A=1, load cl1
V4R in4r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X4R hold in4r 0 0 vdd vdd cout4r sum4r @CELL@
CC4R cout4r 0 {cl1}
CS4R sum4r 0 {cl1}
* instance 4f: B falls, A=1, load cl1
V4F in4f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X4F hold in4f 0 0 vdd vdd cout4f sum4f @CELL@
CC4F cout4f 0 {cl1}
CS4F sum4f 0 {cl1}
* instance 5r: A rises, B=0, load cl2
V5R in5r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X5R in5r 0 0 0 vdd vdd cout5r sum5r @CELL@
CC5R cout5r 0 {cl2}
CS5R sum5r 0 {cl2}
* instance 5f: A falls, B=0, load cl2
V5F in5f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X5F in5f 0 0 0 vdd vdd cout5f sum5f @CELL@
CC5F cout5f 0 {cl2}
CS5F sum5f 0 {cl2}
* instance 6r: A rises, B=1, load cl2
V6R in6r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X6R in6r hold 0 0 vdd vdd cout6r sum6r @CELL@
CC6R cout6r 0 {cl2}
CS6R sum6r 0 {cl2}
* instance 6f: A falls, B=1, load cl2
V6F in6f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X6F in6f hold 0 0 vdd vdd cout6f sum6f @CELL@
CC6F cout6f 0 {cl2}
CS6F sum6f 0 {cl2}
* instance 7r: B rises, A=0, load cl2
V7R in7r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X7R 0 in7r 0 0 vdd vdd cout7r sum7r @CELL@
CC7R cout7r 0 {cl2}
CS7R sum7r 0 {cl2}
* instance 7f: B falls, A=0, load cl2
V7F in7f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X7F 0 in7f 0 0 vdd vdd cout7f sum7f @CELL@
CC7F cout7f 0 {cl2}
CS7F sum7f 0 {cl2}
* instance 8r: B rises, A=1, load cl2
V8R in8r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X8R hold in8r 0 0 vdd vdd cout8r sum8r @CELL@
CC8R cout8r 0 {cl2}
CS8R sum8r 0 {cl2}
* instance 8f: B falls, A=1, load cl2
V8F in8f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X8F hold in8f 0 0 vdd vdd cout8f sum8f @CELL@
CC8F cout8f 0 {cl2}
CS8F sum8f 0 {cl2}
* Held-high inputs: their own source, apart from VDD (see ENERGY below).
VHOLD hold 0 {supply}

.control
set num_threads=1
tran 1p 5n 0 2p
* Delays are taken at half the supply, read back from the run.
let half = v(deck_supply)[0] / 2
meas tran sr1 trig v(in1r) val=$&half rise=1 targ v(sum1r) val=$&half cross=1
meas tran sf1 trig v(in1f) val=$&half fall=1 targ v(sum1f) val=$&half cross=1
meas tran sr2 trig v(in2r) val=$&half rise=1 targ v(sum2r) val=$&half cross=1
meas tran cr2 trig v(in2r) val=$&half rise=1 targ v(cout2r) val=$&half cross=1
meas tran sf2 trig v(in2f) val=$&half fall=1 targ v(sum2f) val=$&half cross=1
meas tran cf2 trig v(in2f) val=$&half fall=1 targ v(cout2f) val=$&half cross=1
meas tran sr3 trig v(in3r) val=$&half rise=1 targ v(sum3r) val=$&half cross=1
meas tran sf3 trig v(in3f) val=$&half fall=1 targ v(sum3f) val=$&half cross=1
meas tran sr4 trig v(in4r) val=$&half rise=1 targ v(sum4r) val=$&half cross=1
meas tran cr4 trig v(in4r) val=$&half rise=1 targ v(cout4r) val=$&half cross=1
meas tran sf4 trig v(in4f) val=$&half fall=1 targ v(sum4f) val=$&half cross=1
meas tran cf4 trig v(in4f) val=$&half fall=1 targ v(cout4f) val=$&half cross=1
compose delays1 values $&sr1 $&sf1 $&sr2 $&cr2 $&sf2 $&cf2 $&sr3 $&sf3 $&sr4 $&cr4 $&sf4 $&cf4
let dcell1 = vecmax(delays1)
echo "DCELL cl1 $&dcell1 of 12 delays"
* Each delay's arc as the Liberty names it (related pin->output,
* timing_sense, output edge) and its value, as compose took it, so that
* the study check finds the delay of the arc the table names.
echo "ARC cl1 sr1 A->SUM positive_unate cell_rise $&sr1"
echo "ARC cl1 sf1 A->SUM positive_unate cell_fall $&sf1"
echo "ARC cl1 sr2 A->SUM negative_unate cell_fall $&sr2"
echo "ARC cl1 cr2 A->COUT positive_unate cell_rise $&cr2"
echo "ARC cl1 sf2 A->SUM negative_unate cell_rise $&sf2"
echo "ARC cl1 cf2 A->COUT positive_unate cell_fall $&cf2"
echo "ARC cl1 sr3 B->SUM positive_unate cell_rise $&sr3"
echo "ARC cl1 sf3 B->SUM positive_unate cell_fall $&sf3"
echo "ARC cl1 sr4 B->SUM negative_unate cell_fall $&sr4"
echo "ARC cl1 cr4 B->COUT positive_unate cell_rise $&cr4"
echo "ARC cl1 sf4 B->SUM negative_unate cell_rise $&sf4"
echo "ARC cl1 cf4 B->COUT positive_unate cell_fall $&cf4"
meas tran sr5 trig v(in5r) val=$&half rise=1 targ v(sum5r) val=$&half cross=1
meas tran sf5 trig v(in5f) val=$&half fall=1 targ v(sum5f) val=$&half cross=1
meas tran sr6 trig v(in6r) val=$&half rise=1 targ v(sum6r) val=$&half cross=1
meas tran cr6 trig v(in6r) val=$&half rise=1 targ v(cout6r) val=$&half cross=1
meas tran sf6 trig v(in6f) val=$&half fall=1 targ v(sum6f) val=$&half cross=1
meas tran cf6 trig v(in6f) val=$&half fall=1 targ v(cout6f) val=$&half cross=1
meas tran sr7 trig v(in7r) val=$&half rise=1 targ v(sum7r) val=$&half cross=1
meas tran sf7 trig v(in7f) val=$&half fall=1 targ v(sum7f) val=$&half cross=1
meas tran sr8 trig v(in8r) val=$&half rise=1 targ v(sum8r) val=$&half cross=1
meas tran cr8 trig v(in8r) val=$&half rise=1 targ v(cout8r) val=$&half cross=1
meas tran sf8 trig v(in8f) val=$&half fall=1 targ v(sum8f) val=$&half cross=1
meas tran cf8 trig v(in8f) val=$&half fall=1 targ v(cout8f) val=$&half cross=1
compose delays2 values $&sr5 $&sf5 $&sr6 $&cr6 $&sf6 $&cf6 $&sr7 $&sf7 $&sr8 $&cr8 $&sf8 $&cf8
let dcell2 = vecmax(delays2)
echo "DCELL cl2 $&dcell2 of 12 delays"
echo "ARC cl2 sr5 A->SUM positive_unate cell_rise $&sr5"
echo "ARC cl2 sf5 A->SUM positive_unate cell_fall $&sf5"
echo "ARC cl2 sr6 A->SUM negative_unate cell_fall $&sr6"
echo "ARC cl2 cr6 A->COUT positive_unate cell_rise $&cr6"
echo "ARC cl2 sf6 A->SUM negative_unate cell_rise $&sf6"
echo "ARC cl2 cf6 A->COUT positive_unate cell_fall $&cf6"
echo "ARC cl2 sr7 B->SUM positive_unate cell_rise $&sr7"
echo "ARC cl2 sf7 B->SUM positive_unate cell_fall $&sf7"
echo "ARC cl2 sr8 B->SUM negative_unate cell_fall $&sr8"
echo "ARC cl2 cr8 B->COUT positive_unate cell_rise $&cr8"
echo "ARC cl2 sf8 B->SUM negative_unate cell_rise $&sf8"
echo "ARC cl2 cf8 B->COUT positive_unate cell_fall $&cf8"
* For the comparison with the kit (make compare), which substitutes for
* @CELL@ a wrapper that connects the cell's ports by name:
* ENERGY: the energy drawn from VDD (every instance's VPWR and VPB; the
* held-high inputs hang on VHOLD, which is not counted: an input that
* drives transmission-gate diffusion, as fa_tg_1's A and CIN, passes
* charge into the cell that does not return within the run) from 0.5 ns
* to 5 ns, over the 24 output transitions of the 16 instances (12 at each
* load, one or two an instance);
* CIN: the largest charge drawn from an input source over its rising edge
* (0.5 to 5 ns in the instances whose input rises: every input, side state
* and load), divided by the supply
* (each taken positive before compose, which reads a minus sign between
* two values as a subtraction).
meas tran qdd integ i(VDD) from=0.5n to=5n
let energy = -v(deck_supply)[0] * qdd / 24
echo "ENERGY $&energy per output transition over 24"
meas tran q1 integ i(V1R) from=0.5n to=5n
let c1 = -q1 / v(deck_supply)[0]
meas tran q2 integ i(V2R) from=0.5n to=5n
let c2 = -q2 / v(deck_supply)[0]
meas tran q3 integ i(V3R) from=0.5n to=5n
let c3 = -q3 / v(deck_supply)[0]
meas tran q4 integ i(V4R) from=0.5n to=5n
let c4 = -q4 / v(deck_supply)[0]
meas tran q5 integ i(V5R) from=0.5n to=5n
let c5 = -q5 / v(deck_supply)[0]
meas tran q6 integ i(V6R) from=0.5n to=5n
let c6 = -q6 / v(deck_supply)[0]
meas tran q7 integ i(V7R) from=0.5n to=5n
let c7 = -q7 / v(deck_supply)[0]
meas tran q8 integ i(V8R) from=0.5n to=5n
let c8 = -q8 / v(deck_supply)[0]
compose capacitances values $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8
let cin = vecmax(capacitances)
echo "CIN $&cin of 8 rising edges"
.endc
.end
