* D_cell bench for the study table: every arc of a full adder (ports A B
* CIN VGND VNB VPB VPWR COUT SUM), hand-written for the study's check
* (make study-check) and the comparison with the kit (make compare); it
* shares no code with the characterizer or the study table. make compare
* runs it once per cell and corner: flow/compare/deck.tcl substitutes for
* @CELL@ a wrapper that connects the cell's ports by name,
* char/resim_deck.tcl prepends the corner's header (.lib, .temp, .param
* supply from the corner's name, .include of the re-simulation's own
* extraction); the study's check reads that run's log.
*
* D_cell is the largest delay of any output edge that any input edge causes,
* at input transition 0.1225 ns (a 20-80 % time, so the ramp takes
* tr/0.6) and at each of the study's two loads, 2.924 fF and 17.1 fF: the
* template's study_input_transition and study_output_loads, written here
* again so that a wrong template value cannot reach both. Each input in
* turn rises and falls with the two others held in each of their four
* states; SUM switches on every edge, COUT where the two held inputs
* differ. ngspice's vecmax takes the largest of the delays, and every
* delay prints its arc and value (an ARC line).
* Every edge starts from a settled state, as a Liberty table assumes: each
* delay has an instance of its own, whose input is low (it rises) or high
* (it falls) from the DC operating point until the edge at 1 ns, so that no
* earlier edge leaves an inner node still settling (some of the adders'
* inner nodes take far longer than a delay to settle). The run stops at
* 5 ns, 4 ns after the edge (the largest delay of this bench's cells, the
* kit's sky130_fd_sc_hd__fa_1 at ss_100C_1v60 and 17.1 fF, is 1.2 ns).
.param tr=0.1225n cl1=2.924f cl2=17.1f
VDD vdd 0 {supply}

* instance 1r: A rises, B=0 CIN=0, load cl1
V1R in1r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X1R in1r 0 0 0 0 vdd vdd cout1r sum1r @CELL@
CC1R cout1r 0 {cl1}
CS1R sum1r 0 {cl1}
* instance 1f: A falls, B=0 CIN=0, load cl1
V1F in1f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X1F in1f 0 0 0 0 vdd vdd cout1f sum1f @CELL@
CC1F cout1f 0 {cl1}
CS1F sum1f 0 {cl1}
* instance 2r: A rises, B=0 CIN=1, load cl1
V2R in2r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X2R in2r 0 hold 0 0 vdd vdd cout2r sum2r @CELL@
CC2R cout2r 0 {cl1}
CS2R sum2r 0 {cl1}
* instance 2f: A falls, B=0 CIN=1, load cl1
V2F in2f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X2F in2f 0 hold 0 0 vdd vdd cout2f sum2f @CELL@
CC2F cout2f 0 {cl1}
CS2F sum2f 0 {cl1}
* instance 3r: A rises, B=1 CIN=0, load cl1
V3R in3r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X3R in3r hold 0 0 0 vdd vdd cout3r sum3r @CELL@
CC3R cout3r 0 {cl1}
CS3R sum3r 0 {cl1}
* instance 3f: A falls, B=1 CIN=0, load cl1
V3F in3f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X3F in3f hold 0 0 0 vdd vdd cout3f sum3f @CELL@
CC3F cout3f 0 {cl1}
CS3F sum3f 0 {cl1}
* instance 4r: A rises, B=1 CIN=1, load cl1
V4R in4r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X4R in4r hold hold 0 0 vdd vdd cout4r sum4r @CELL@
CC4R cout4r 0 {cl1}
CS4R sum4r 0 {cl1}
* instance 4f: A falls, B=1 CIN=1, load cl1
V4F in4f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X4F in4f hold hold 0 0 vdd vdd cout4f sum4f @CELL@
CC4F cout4f 0 {cl1}
CS4F sum4f 0 {cl1}
* instance 5r: B rises, A=0 CIN=0, load cl1
V5R in5r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X5R 0 in5r 0 0 0 vdd vdd cout5r sum5r @CELL@
CC5R cout5r 0 {cl1}
CS5R sum5r 0 {cl1}
* instance 5f: B falls, A=0 CIN=0, load cl1
V5F in5f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X5F 0 in5f 0 0 0 vdd vdd cout5f sum5f @CELL@
CC5F cout5f 0 {cl1}
CS5F sum5f 0 {cl1}
* instance 6r: B rises, A=0 CIN=1, load cl1
V6R in6r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X6R 0 in6r hold 0 0 vdd vdd cout6r sum6r @CELL@
CC6R cout6r 0 {cl1}
CS6R sum6r 0 {cl1}
* instance 6f: B falls, A=0 CIN=1, load cl1
V6F in6f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X6F 0 in6f hold 0 0 vdd vdd cout6f sum6f @CELL@
CC6F cout6f 0 {cl1}
CS6F sum6f 0 {cl1}
* instance 7r: B rises, A=1 CIN=0, load cl1
V7R in7r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X7R hold in7r 0 0 0 vdd vdd cout7r sum7r @CELL@
CC7R cout7r 0 {cl1}
CS7R sum7r 0 {cl1}
* instance 7f: B falls, A=1 CIN=0, load cl1
V7F in7f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X7F hold in7f 0 0 0 vdd vdd cout7f sum7f @CELL@
CC7F cout7f 0 {cl1}
CS7F sum7f 0 {cl1}
* instance 8r: B rises, A=1 CIN=1, load cl1
V8R in8r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X8R hold in8r hold 0 0 vdd vdd cout8r sum8r @CELL@
CC8R cout8r 0 {cl1}
CS8R sum8r 0 {cl1}
* instance 8f: B falls, A=1 CIN=1, load cl1
V8F in8f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X8F hold in8f hold 0 0 vdd vdd cout8f sum8f @CELL@
CC8F cout8f 0 {cl1}
CS8F sum8f 0 {cl1}
* instance 9r: CIN rises, A=0 B=0, load cl1
V9R in9r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X9R 0 0 in9r 0 0 vdd vdd cout9r sum9r @CELL@
CC9R cout9r 0 {cl1}
CS9R sum9r 0 {cl1}
* instance 9f: CIN falls, A=0 B=0, load cl1
V9F in9f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X9F 0 0 in9f 0 0 vdd vdd cout9f sum9f @CELL@
CC9F cout9f 0 {cl1}
CS9F sum9f 0 {cl1}
* instance 10r: CIN rises, A=0 B=1, load cl1
V10R in10r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X10R 0 hold in10r 0 0 vdd vdd cout10r sum10r @CELL@
CC10R cout10r 0 {cl1}
CS10R sum10r 0 {cl1}
* instance 10f: CIN falls, A=0 B=1, load cl1
V10F in10f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X10F 0 hold in10f 0 0 vdd vdd cout10f sum10f @CELL@
CC10F cout10f 0 {cl1}
CS10F sum10f 0 {cl1}
* instance 11r: CIN rises, A=1 B=0, load cl1
V11R in11r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X11R hold 0 in11r 0 0 vdd vdd cout11r sum11r @CELL@
CC11R cout11r 0 {cl1}
CS11R sum11r 0 {cl1}
* instance 11f: CIN falls, A=1 B=0, load cl1
V11F in11f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X11F hold 0 in11f 0 0 vdd vdd cout11f sum11f @CELL@
CC11F cout11f 0 {cl1}
CS11F sum11f 0 {cl1}
* instance 12r: CIN rises, A=1 B=1, load cl1
V12R in12r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X12R hold hold in12r 0 0 vdd vdd cout12r sum12r @CELL@
CC12R cout12r 0 {cl1}
CS12R sum12r 0 {cl1}
* instance 12f: CIN falls, A=1 B=1, load cl1
V12F in12f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X12F hold hold in12f 0 0 vdd vdd cout12f sum12f @CELL@
CC12F cout12f 0 {cl1}
CS12F sum12f 0 {cl1}
* instance 13r: A rises, B=0 CIN=0, load cl2
V13R in13r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X13R in13r 0 0 0 0 vdd vdd cout13r sum13r @CELL@
CC13R cout13r 0 {cl2}
CS13R sum13r 0 {cl2}
* instance 13f: A falls, B=0 CIN=0, load cl2
V13F in13f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X13F in13f 0 0 0 0 vdd vdd cout13f sum13f @CELL@
CC13F cout13f 0 {cl2}
CS13F sum13f 0 {cl2}
* instance 14r: A rises, B=0 CIN=1, load cl2
V14R in14r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X14R in14r 0 hold 0 0 vdd vdd cout14r sum14r @CELL@
CC14R cout14r 0 {cl2}
CS14R sum14r 0 {cl2}
* instance 14f: A falls, B=0 CIN=1, load cl2
V14F in14f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X14F in14f 0 hold 0 0 vdd vdd cout14f sum14f @CELL@
CC14F cout14f 0 {cl2}
CS14F sum14f 0 {cl2}
* instance 15r: A rises, B=1 CIN=0, load cl2
V15R in15r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X15R in15r hold 0 0 0 vdd vdd cout15r sum15r @CELL@
CC15R cout15r 0 {cl2}
CS15R sum15r 0 {cl2}
* instance 15f: A falls, B=1 CIN=0, load cl2
V15F in15f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X15F in15f hold 0 0 0 vdd vdd cout15f sum15f @CELL@
CC15F cout15f 0 {cl2}
CS15F sum15f 0 {cl2}
* instance 16r: A rises, B=1 CIN=1, load cl2
V16R in16r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X16R in16r hold hold 0 0 vdd vdd cout16r sum16r @CELL@
CC16R cout16r 0 {cl2}
CS16R sum16r 0 {cl2}
* instance 16f: A falls, B=1 CIN=1, load cl2
V16F in16f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X16F in16f hold hold 0 0 vdd vdd cout16f sum16f @CELL@
CC16F cout16f 0 {cl2}
CS16F sum16f 0 {cl2}
* instance 17r: B rises, A=0 CIN=0, load cl2
V17R in17r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X17R 0 in17r 0 0 0 vdd vdd cout17r sum17r @CELL@
CC17R cout17r 0 {cl2}
CS17R sum17r 0 {cl2}
* instance 17f: B falls, A=0 CIN=0, load cl2
V17F in17f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X17F 0 in17f 0 0 0 vdd vdd cout17f sum17f @CELL@
CC17F cout17f 0 {cl2}
CS17F sum17f 0 {cl2}
* instance 18r: B rises, A=0 CIN=1, load cl2
V18R in18r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X18R 0 in18r hold 0 0 vdd vdd cout18r sum18r @CELL@
CC18R cout18r 0 {cl2}
CS18R sum18r 0 {cl2}
* instance 18f: B falls, A=0 CIN=1, load cl2
V18F in18f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X18F 0 in18f hold 0 0 vdd vdd cout18f sum18f @CELL@
CC18F cout18f 0 {cl2}
CS18F sum18f 0 {cl2}
* instance 19r: B rises, A=1 CIN=0, load cl2
V19R in19r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X19R hold in19r 0 0 0 vdd vdd cout19r sum19r @CELL@
CC19R cout19r 0 {cl2}
CS19R sum19r 0 {cl2}
* instance 19f: B falls, A=1 CIN=0, load cl2
V19F in19f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X19F hold in19f 0 0 0 vdd vdd cout19f sum19f @CELL@
CC19F cout19f 0 {cl2}
CS19F sum19f 0 {cl2}
* instance 20r: B rises, A=1 CIN=1, load cl2
V20R in20r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X20R hold in20r hold 0 0 vdd vdd cout20r sum20r @CELL@
CC20R cout20r 0 {cl2}
CS20R sum20r 0 {cl2}
* instance 20f: B falls, A=1 CIN=1, load cl2
V20F in20f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X20F hold in20f hold 0 0 vdd vdd cout20f sum20f @CELL@
CC20F cout20f 0 {cl2}
CS20F sum20f 0 {cl2}
* instance 21r: CIN rises, A=0 B=0, load cl2
V21R in21r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X21R 0 0 in21r 0 0 vdd vdd cout21r sum21r @CELL@
CC21R cout21r 0 {cl2}
CS21R sum21r 0 {cl2}
* instance 21f: CIN falls, A=0 B=0, load cl2
V21F in21f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X21F 0 0 in21f 0 0 vdd vdd cout21f sum21f @CELL@
CC21F cout21f 0 {cl2}
CS21F sum21f 0 {cl2}
* instance 22r: CIN rises, A=0 B=1, load cl2
V22R in22r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X22R 0 hold in22r 0 0 vdd vdd cout22r sum22r @CELL@
CC22R cout22r 0 {cl2}
CS22R sum22r 0 {cl2}
* instance 22f: CIN falls, A=0 B=1, load cl2
V22F in22f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X22F 0 hold in22f 0 0 vdd vdd cout22f sum22f @CELL@
CC22F cout22f 0 {cl2}
CS22F sum22f 0 {cl2}
* instance 23r: CIN rises, A=1 B=0, load cl2
V23R in23r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X23R hold 0 in23r 0 0 vdd vdd cout23r sum23r @CELL@
CC23R cout23r 0 {cl2}
CS23R sum23r 0 {cl2}
* instance 23f: CIN falls, A=1 B=0, load cl2
V23F in23f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X23F hold 0 in23f 0 0 vdd vdd cout23f sum23f @CELL@
CC23F cout23f 0 {cl2}
CS23F sum23f 0 {cl2}
* instance 24r: CIN rises, A=1 B=1, load cl2
V24R in24r 0 pwl(0 0 1n 0 {1n+tr/0.6} {supply})
X24R hold hold in24r 0 0 vdd vdd cout24r sum24r @CELL@
CC24R cout24r 0 {cl2}
CS24R sum24r 0 {cl2}
* instance 24f: CIN falls, A=1 B=1, load cl2
V24F in24f 0 pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)
X24F hold hold in24f 0 0 vdd vdd cout24f sum24f @CELL@
CC24F cout24f 0 {cl2}
CS24F sum24f 0 {cl2}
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
meas tran cr3 trig v(in3r) val=$&half rise=1 targ v(cout3r) val=$&half cross=1
meas tran sf3 trig v(in3f) val=$&half fall=1 targ v(sum3f) val=$&half cross=1
meas tran cf3 trig v(in3f) val=$&half fall=1 targ v(cout3f) val=$&half cross=1
meas tran sr4 trig v(in4r) val=$&half rise=1 targ v(sum4r) val=$&half cross=1
meas tran sf4 trig v(in4f) val=$&half fall=1 targ v(sum4f) val=$&half cross=1
meas tran sr5 trig v(in5r) val=$&half rise=1 targ v(sum5r) val=$&half cross=1
meas tran sf5 trig v(in5f) val=$&half fall=1 targ v(sum5f) val=$&half cross=1
meas tran sr6 trig v(in6r) val=$&half rise=1 targ v(sum6r) val=$&half cross=1
meas tran cr6 trig v(in6r) val=$&half rise=1 targ v(cout6r) val=$&half cross=1
meas tran sf6 trig v(in6f) val=$&half fall=1 targ v(sum6f) val=$&half cross=1
meas tran cf6 trig v(in6f) val=$&half fall=1 targ v(cout6f) val=$&half cross=1
meas tran sr7 trig v(in7r) val=$&half rise=1 targ v(sum7r) val=$&half cross=1
meas tran cr7 trig v(in7r) val=$&half rise=1 targ v(cout7r) val=$&half cross=1
meas tran sf7 trig v(in7f) val=$&half fall=1 targ v(sum7f) val=$&half cross=1
meas tran cf7 trig v(in7f) val=$&half fall=1 targ v(cout7f) val=$&half cross=1
meas tran sr8 trig v(in8r) val=$&half rise=1 targ v(sum8r) val=$&half cross=1
meas tran sf8 trig v(in8f) val=$&half fall=1 targ v(sum8f) val=$&half cross=1
meas tran sr9 trig v(in9r) val=$&half rise=1 targ v(sum9r) val=$&half cross=1
meas tran sf9 trig v(in9f) val=$&half fall=1 targ v(sum9f) val=$&half cross=1
meas tran sr10 trig v(in10r) val=$&half rise=1 targ v(sum10r) val=$&half cross=1
meas tran cr10 trig v(in10r) val=$&half rise=1 targ v(cout10r) val=$&half cross=1
meas tran sf10 trig v(in10f) val=$&half fall=1 targ v(sum10f) val=$&half cross=1
meas tran cf10 trig v(in10f) val=$&half fall=1 targ v(cout10f) val=$&half cross=1
meas tran sr11 trig v(in11r) val=$&half rise=1 targ v(sum11r) val=$&half cross=1
meas tran cr11 trig v(in11r) val=$&half rise=1 targ v(cout11r) val=$&half cross=1
meas tran sf11 trig v(in11f) val=$&half fall=1 targ v(sum11f) val=$&half cross=1
meas tran cf11 trig v(in11f) val=$&half fall=1 targ v(cout11f) val=$&half cross=1
meas tran sr12 trig v(in12r) val=$&half rise=1 targ v(sum12r) val=$&half cross=1
meas tran sf12 trig v(in12f) val=$&half fall=1 targ v(sum12f) val=$&half cross=1
compose delays1 values $&sr1 $&sf1 $&sr2 $&cr2 $&sf2 $&cf2 $&sr3 $&cr3 $&sf3 $&cf3 $&sr4 $&sf4 $&sr5 $&sf5 $&sr6 $&cr6 $&sf6 $&cf6 $&sr7 $&cr7 $&sf7 $&cf7 $&sr8 $&sf8 $&sr9 $&sf9 $&sr10 $&cr10 $&sf10 $&cf10 $&sr11 $&cr11 $&sf11 $&cf11 $&sr12 $&sf12
let dcell1 = vecmax(delays1)
echo "DCELL cl1 $&dcell1 of 36 delays"
* Each delay's arc as the Liberty names it (related pin->output,
* timing_sense, output edge) and its value, as compose took it, so that
* the study check finds the delay of the arc the table names.
echo "ARC cl1 sr1 A->SUM positive_unate cell_rise $&sr1"
echo "ARC cl1 sf1 A->SUM positive_unate cell_fall $&sf1"
echo "ARC cl1 sr2 A->SUM negative_unate cell_fall $&sr2"
echo "ARC cl1 cr2 A->COUT positive_unate cell_rise $&cr2"
echo "ARC cl1 sf2 A->SUM negative_unate cell_rise $&sf2"
echo "ARC cl1 cf2 A->COUT positive_unate cell_fall $&cf2"
echo "ARC cl1 sr3 A->SUM negative_unate cell_fall $&sr3"
echo "ARC cl1 cr3 A->COUT positive_unate cell_rise $&cr3"
echo "ARC cl1 sf3 A->SUM negative_unate cell_rise $&sf3"
echo "ARC cl1 cf3 A->COUT positive_unate cell_fall $&cf3"
echo "ARC cl1 sr4 A->SUM positive_unate cell_rise $&sr4"
echo "ARC cl1 sf4 A->SUM positive_unate cell_fall $&sf4"
echo "ARC cl1 sr5 B->SUM positive_unate cell_rise $&sr5"
echo "ARC cl1 sf5 B->SUM positive_unate cell_fall $&sf5"
echo "ARC cl1 sr6 B->SUM negative_unate cell_fall $&sr6"
echo "ARC cl1 cr6 B->COUT positive_unate cell_rise $&cr6"
echo "ARC cl1 sf6 B->SUM negative_unate cell_rise $&sf6"
echo "ARC cl1 cf6 B->COUT positive_unate cell_fall $&cf6"
echo "ARC cl1 sr7 B->SUM negative_unate cell_fall $&sr7"
echo "ARC cl1 cr7 B->COUT positive_unate cell_rise $&cr7"
echo "ARC cl1 sf7 B->SUM negative_unate cell_rise $&sf7"
echo "ARC cl1 cf7 B->COUT positive_unate cell_fall $&cf7"
echo "ARC cl1 sr8 B->SUM positive_unate cell_rise $&sr8"
echo "ARC cl1 sf8 B->SUM positive_unate cell_fall $&sf8"
echo "ARC cl1 sr9 CIN->SUM positive_unate cell_rise $&sr9"
echo "ARC cl1 sf9 CIN->SUM positive_unate cell_fall $&sf9"
echo "ARC cl1 sr10 CIN->SUM negative_unate cell_fall $&sr10"
echo "ARC cl1 cr10 CIN->COUT positive_unate cell_rise $&cr10"
echo "ARC cl1 sf10 CIN->SUM negative_unate cell_rise $&sf10"
echo "ARC cl1 cf10 CIN->COUT positive_unate cell_fall $&cf10"
echo "ARC cl1 sr11 CIN->SUM negative_unate cell_fall $&sr11"
echo "ARC cl1 cr11 CIN->COUT positive_unate cell_rise $&cr11"
echo "ARC cl1 sf11 CIN->SUM negative_unate cell_rise $&sf11"
echo "ARC cl1 cf11 CIN->COUT positive_unate cell_fall $&cf11"
echo "ARC cl1 sr12 CIN->SUM positive_unate cell_rise $&sr12"
echo "ARC cl1 sf12 CIN->SUM positive_unate cell_fall $&sf12"
meas tran sr13 trig v(in13r) val=$&half rise=1 targ v(sum13r) val=$&half cross=1
meas tran sf13 trig v(in13f) val=$&half fall=1 targ v(sum13f) val=$&half cross=1
meas tran sr14 trig v(in14r) val=$&half rise=1 targ v(sum14r) val=$&half cross=1
meas tran cr14 trig v(in14r) val=$&half rise=1 targ v(cout14r) val=$&half cross=1
meas tran sf14 trig v(in14f) val=$&half fall=1 targ v(sum14f) val=$&half cross=1
meas tran cf14 trig v(in14f) val=$&half fall=1 targ v(cout14f) val=$&half cross=1
meas tran sr15 trig v(in15r) val=$&half rise=1 targ v(sum15r) val=$&half cross=1
meas tran cr15 trig v(in15r) val=$&half rise=1 targ v(cout15r) val=$&half cross=1
meas tran sf15 trig v(in15f) val=$&half fall=1 targ v(sum15f) val=$&half cross=1
meas tran cf15 trig v(in15f) val=$&half fall=1 targ v(cout15f) val=$&half cross=1
meas tran sr16 trig v(in16r) val=$&half rise=1 targ v(sum16r) val=$&half cross=1
meas tran sf16 trig v(in16f) val=$&half fall=1 targ v(sum16f) val=$&half cross=1
meas tran sr17 trig v(in17r) val=$&half rise=1 targ v(sum17r) val=$&half cross=1
meas tran sf17 trig v(in17f) val=$&half fall=1 targ v(sum17f) val=$&half cross=1
meas tran sr18 trig v(in18r) val=$&half rise=1 targ v(sum18r) val=$&half cross=1
meas tran cr18 trig v(in18r) val=$&half rise=1 targ v(cout18r) val=$&half cross=1
meas tran sf18 trig v(in18f) val=$&half fall=1 targ v(sum18f) val=$&half cross=1
meas tran cf18 trig v(in18f) val=$&half fall=1 targ v(cout18f) val=$&half cross=1
meas tran sr19 trig v(in19r) val=$&half rise=1 targ v(sum19r) val=$&half cross=1
meas tran cr19 trig v(in19r) val=$&half rise=1 targ v(cout19r) val=$&half cross=1
meas tran sf19 trig v(in19f) val=$&half fall=1 targ v(sum19f) val=$&half cross=1
meas tran cf19 trig v(in19f) val=$&half fall=1 targ v(cout19f) val=$&half cross=1
meas tran sr20 trig v(in20r) val=$&half rise=1 targ v(sum20r) val=$&half cross=1
meas tran sf20 trig v(in20f) val=$&half fall=1 targ v(sum20f) val=$&half cross=1
meas tran sr21 trig v(in21r) val=$&half rise=1 targ v(sum21r) val=$&half cross=1
meas tran sf21 trig v(in21f) val=$&half fall=1 targ v(sum21f) val=$&half cross=1
meas tran sr22 trig v(in22r) val=$&half rise=1 targ v(sum22r) val=$&half cross=1
meas tran cr22 trig v(in22r) val=$&half rise=1 targ v(cout22r) val=$&half cross=1
meas tran sf22 trig v(in22f) val=$&half fall=1 targ v(sum22f) val=$&half cross=1
meas tran cf22 trig v(in22f) val=$&half fall=1 targ v(cout22f) val=$&half cross=1
meas tran sr23 trig v(in23r) val=$&half rise=1 targ v(sum23r) val=$&half cross=1
meas tran cr23 trig v(in23r) val=$&half rise=1 targ v(cout23r) val=$&half cross=1
meas tran sf23 trig v(in23f) val=$&half fall=1 targ v(sum23f) val=$&half cross=1
meas tran cf23 trig v(in23f) val=$&half fall=1 targ v(cout23f) val=$&half cross=1
meas tran sr24 trig v(in24r) val=$&half rise=1 targ v(sum24r) val=$&half cross=1
meas tran sf24 trig v(in24f) val=$&half fall=1 targ v(sum24f) val=$&half cross=1
compose delays2 values $&sr13 $&sf13 $&sr14 $&cr14 $&sf14 $&cf14 $&sr15 $&cr15 $&sf15 $&cf15 $&sr16 $&sf16 $&sr17 $&sf17 $&sr18 $&cr18 $&sf18 $&cf18 $&sr19 $&cr19 $&sf19 $&cf19 $&sr20 $&sf20 $&sr21 $&sf21 $&sr22 $&cr22 $&sf22 $&cf22 $&sr23 $&cr23 $&sf23 $&cf23 $&sr24 $&sf24
let dcell2 = vecmax(delays2)
echo "DCELL cl2 $&dcell2 of 36 delays"
echo "ARC cl2 sr13 A->SUM positive_unate cell_rise $&sr13"
echo "ARC cl2 sf13 A->SUM positive_unate cell_fall $&sf13"
echo "ARC cl2 sr14 A->SUM negative_unate cell_fall $&sr14"
echo "ARC cl2 cr14 A->COUT positive_unate cell_rise $&cr14"
echo "ARC cl2 sf14 A->SUM negative_unate cell_rise $&sf14"
echo "ARC cl2 cf14 A->COUT positive_unate cell_fall $&cf14"
echo "ARC cl2 sr15 A->SUM negative_unate cell_fall $&sr15"
echo "ARC cl2 cr15 A->COUT positive_unate cell_rise $&cr15"
echo "ARC cl2 sf15 A->SUM negative_unate cell_rise $&sf15"
echo "ARC cl2 cf15 A->COUT positive_unate cell_fall $&cf15"
echo "ARC cl2 sr16 A->SUM positive_unate cell_rise $&sr16"
echo "ARC cl2 sf16 A->SUM positive_unate cell_fall $&sf16"
echo "ARC cl2 sr17 B->SUM positive_unate cell_rise $&sr17"
echo "ARC cl2 sf17 B->SUM positive_unate cell_fall $&sf17"
echo "ARC cl2 sr18 B->SUM negative_unate cell_fall $&sr18"
echo "ARC cl2 cr18 B->COUT positive_unate cell_rise $&cr18"
echo "ARC cl2 sf18 B->SUM negative_unate cell_rise $&sf18"
echo "ARC cl2 cf18 B->COUT positive_unate cell_fall $&cf18"
echo "ARC cl2 sr19 B->SUM negative_unate cell_fall $&sr19"
echo "ARC cl2 cr19 B->COUT positive_unate cell_rise $&cr19"
echo "ARC cl2 sf19 B->SUM negative_unate cell_rise $&sf19"
echo "ARC cl2 cf19 B->COUT positive_unate cell_fall $&cf19"
echo "ARC cl2 sr20 B->SUM positive_unate cell_rise $&sr20"
echo "ARC cl2 sf20 B->SUM positive_unate cell_fall $&sf20"
echo "ARC cl2 sr21 CIN->SUM positive_unate cell_rise $&sr21"
echo "ARC cl2 sf21 CIN->SUM positive_unate cell_fall $&sf21"
echo "ARC cl2 sr22 CIN->SUM negative_unate cell_fall $&sr22"
echo "ARC cl2 cr22 CIN->COUT positive_unate cell_rise $&cr22"
echo "ARC cl2 sf22 CIN->SUM negative_unate cell_rise $&sf22"
echo "ARC cl2 cf22 CIN->COUT positive_unate cell_fall $&cf22"
echo "ARC cl2 sr23 CIN->SUM negative_unate cell_fall $&sr23"
echo "ARC cl2 cr23 CIN->COUT positive_unate cell_rise $&cr23"
echo "ARC cl2 sf23 CIN->SUM negative_unate cell_rise $&sf23"
echo "ARC cl2 cf23 CIN->COUT positive_unate cell_fall $&cf23"
echo "ARC cl2 sr24 CIN->SUM positive_unate cell_rise $&sr24"
echo "ARC cl2 sf24 CIN->SUM positive_unate cell_fall $&sf24"
* For the comparison with the kit (make compare), which substitutes for
* @CELL@ a wrapper that connects the cell's ports by name:
* ENERGY: the energy drawn from VDD (every instance's VPWR and VPB; the
* held-high inputs hang on VHOLD, which is not counted: an input that
* drives transmission-gate diffusion, as fa_tg_1's A and CIN, passes
* charge into the cell that does not return within the run) from 0.5 ns
* to 5 ns, over the 72 output transitions of the 48 instances (36 at each
* load, one or two an instance);
* CIN: the largest charge drawn from an input source over its rising edge
* (0.5 to 5 ns in the instances whose input rises: every input, side state
* and load), divided by the supply
* (each taken positive before compose, which reads a minus sign between
* two values as a subtraction).
meas tran qdd integ i(VDD) from=0.5n to=5n
let energy = -v(deck_supply)[0] * qdd / 72
echo "ENERGY $&energy per output transition over 72"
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
meas tran q9 integ i(V9R) from=0.5n to=5n
let c9 = -q9 / v(deck_supply)[0]
meas tran q10 integ i(V10R) from=0.5n to=5n
let c10 = -q10 / v(deck_supply)[0]
meas tran q11 integ i(V11R) from=0.5n to=5n
let c11 = -q11 / v(deck_supply)[0]
meas tran q12 integ i(V12R) from=0.5n to=5n
let c12 = -q12 / v(deck_supply)[0]
meas tran q13 integ i(V13R) from=0.5n to=5n
let c13 = -q13 / v(deck_supply)[0]
meas tran q14 integ i(V14R) from=0.5n to=5n
let c14 = -q14 / v(deck_supply)[0]
meas tran q15 integ i(V15R) from=0.5n to=5n
let c15 = -q15 / v(deck_supply)[0]
meas tran q16 integ i(V16R) from=0.5n to=5n
let c16 = -q16 / v(deck_supply)[0]
meas tran q17 integ i(V17R) from=0.5n to=5n
let c17 = -q17 / v(deck_supply)[0]
meas tran q18 integ i(V18R) from=0.5n to=5n
let c18 = -q18 / v(deck_supply)[0]
meas tran q19 integ i(V19R) from=0.5n to=5n
let c19 = -q19 / v(deck_supply)[0]
meas tran q20 integ i(V20R) from=0.5n to=5n
let c20 = -q20 / v(deck_supply)[0]
meas tran q21 integ i(V21R) from=0.5n to=5n
let c21 = -q21 / v(deck_supply)[0]
meas tran q22 integ i(V22R) from=0.5n to=5n
let c22 = -q22 / v(deck_supply)[0]
meas tran q23 integ i(V23R) from=0.5n to=5n
let c23 = -q23 / v(deck_supply)[0]
meas tran q24 integ i(V24R) from=0.5n to=5n
let c24 = -q24 / v(deck_supply)[0]
compose capacitances values $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12 $&c13 $&c14 $&c15 $&c16 $&c17 $&c18 $&c19 $&c20 $&c21 $&c22 $&c23 $&c24
let cin = vecmax(capacitances)
echo "CIN $&cin of 24 rising edges"
.endc
.end
