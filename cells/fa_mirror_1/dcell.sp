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
* turn rises at 2 ns and falls at 12 ns with the two others held in each of
* their four states; SUM switches on every edge, COUT where the two held
* inputs differ. ngspice's vecmax takes the largest of the delays, and
* each delay equal to it prints its arc (a WORST line).
.param tr=0.1225n cl1=2.924f cl2=17.1f
VDD vdd 0 {supply}

* instance 1: A switches, B=0 CIN=0, load cl1
V1 in1 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X1 in1 0 0 0 0 vdd vdd cout1 sum1 @CELL@
CC1 cout1 0 {cl1}
CS1 sum1 0 {cl1}
* instance 2: A switches, B=0 CIN=1, load cl1
V2 in2 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X2 in2 0 hold 0 0 vdd vdd cout2 sum2 @CELL@
CC2 cout2 0 {cl1}
CS2 sum2 0 {cl1}
* instance 3: A switches, B=1 CIN=0, load cl1
V3 in3 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X3 in3 hold 0 0 0 vdd vdd cout3 sum3 @CELL@
CC3 cout3 0 {cl1}
CS3 sum3 0 {cl1}
* instance 4: A switches, B=1 CIN=1, load cl1
V4 in4 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X4 in4 hold hold 0 0 vdd vdd cout4 sum4 @CELL@
CC4 cout4 0 {cl1}
CS4 sum4 0 {cl1}
* instance 5: B switches, A=0 CIN=0, load cl1
V5 in5 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X5 0 in5 0 0 0 vdd vdd cout5 sum5 @CELL@
CC5 cout5 0 {cl1}
CS5 sum5 0 {cl1}
* instance 6: B switches, A=0 CIN=1, load cl1
V6 in6 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X6 0 in6 hold 0 0 vdd vdd cout6 sum6 @CELL@
CC6 cout6 0 {cl1}
CS6 sum6 0 {cl1}
* instance 7: B switches, A=1 CIN=0, load cl1
V7 in7 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X7 hold in7 0 0 0 vdd vdd cout7 sum7 @CELL@
CC7 cout7 0 {cl1}
CS7 sum7 0 {cl1}
* instance 8: B switches, A=1 CIN=1, load cl1
V8 in8 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X8 hold in8 hold 0 0 vdd vdd cout8 sum8 @CELL@
CC8 cout8 0 {cl1}
CS8 sum8 0 {cl1}
* instance 9: CIN switches, A=0 B=0, load cl1
V9 in9 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X9 0 0 in9 0 0 vdd vdd cout9 sum9 @CELL@
CC9 cout9 0 {cl1}
CS9 sum9 0 {cl1}
* instance 10: CIN switches, A=0 B=1, load cl1
V10 in10 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X10 0 hold in10 0 0 vdd vdd cout10 sum10 @CELL@
CC10 cout10 0 {cl1}
CS10 sum10 0 {cl1}
* instance 11: CIN switches, A=1 B=0, load cl1
V11 in11 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X11 hold 0 in11 0 0 vdd vdd cout11 sum11 @CELL@
CC11 cout11 0 {cl1}
CS11 sum11 0 {cl1}
* instance 12: CIN switches, A=1 B=1, load cl1
V12 in12 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X12 hold hold in12 0 0 vdd vdd cout12 sum12 @CELL@
CC12 cout12 0 {cl1}
CS12 sum12 0 {cl1}
* instance 13: A switches, B=0 CIN=0, load cl2
V13 in13 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X13 in13 0 0 0 0 vdd vdd cout13 sum13 @CELL@
CC13 cout13 0 {cl2}
CS13 sum13 0 {cl2}
* instance 14: A switches, B=0 CIN=1, load cl2
V14 in14 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X14 in14 0 hold 0 0 vdd vdd cout14 sum14 @CELL@
CC14 cout14 0 {cl2}
CS14 sum14 0 {cl2}
* instance 15: A switches, B=1 CIN=0, load cl2
V15 in15 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X15 in15 hold 0 0 0 vdd vdd cout15 sum15 @CELL@
CC15 cout15 0 {cl2}
CS15 sum15 0 {cl2}
* instance 16: A switches, B=1 CIN=1, load cl2
V16 in16 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X16 in16 hold hold 0 0 vdd vdd cout16 sum16 @CELL@
CC16 cout16 0 {cl2}
CS16 sum16 0 {cl2}
* instance 17: B switches, A=0 CIN=0, load cl2
V17 in17 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X17 0 in17 0 0 0 vdd vdd cout17 sum17 @CELL@
CC17 cout17 0 {cl2}
CS17 sum17 0 {cl2}
* instance 18: B switches, A=0 CIN=1, load cl2
V18 in18 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X18 0 in18 hold 0 0 vdd vdd cout18 sum18 @CELL@
CC18 cout18 0 {cl2}
CS18 sum18 0 {cl2}
* instance 19: B switches, A=1 CIN=0, load cl2
V19 in19 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X19 hold in19 0 0 0 vdd vdd cout19 sum19 @CELL@
CC19 cout19 0 {cl2}
CS19 sum19 0 {cl2}
* instance 20: B switches, A=1 CIN=1, load cl2
V20 in20 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X20 hold in20 hold 0 0 vdd vdd cout20 sum20 @CELL@
CC20 cout20 0 {cl2}
CS20 sum20 0 {cl2}
* instance 21: CIN switches, A=0 B=0, load cl2
V21 in21 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X21 0 0 in21 0 0 vdd vdd cout21 sum21 @CELL@
CC21 cout21 0 {cl2}
CS21 sum21 0 {cl2}
* instance 22: CIN switches, A=0 B=1, load cl2
V22 in22 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X22 0 hold in22 0 0 vdd vdd cout22 sum22 @CELL@
CC22 cout22 0 {cl2}
CS22 sum22 0 {cl2}
* instance 23: CIN switches, A=1 B=0, load cl2
V23 in23 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X23 hold 0 in23 0 0 vdd vdd cout23 sum23 @CELL@
CC23 cout23 0 {cl2}
CS23 sum23 0 {cl2}
* instance 24: CIN switches, A=1 B=1, load cl2
V24 in24 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X24 hold hold in24 0 0 vdd vdd cout24 sum24 @CELL@
CC24 cout24 0 {cl2}
CS24 sum24 0 {cl2}
* Held-high inputs: their own source, apart from VDD (see ENERGY below).
VHOLD hold 0 {supply}

.control
set num_threads=1
tran 1p 24n 0 2p
* Delays are taken at half the supply, read back from the run.
let half = v(deck_supply)[0] / 2
meas tran sr1 trig v(in1) val=$&half rise=1 targ v(sum1) val=$&half cross=1
meas tran sf1 trig v(in1) val=$&half fall=1 targ v(sum1) val=$&half cross=2
meas tran sr2 trig v(in2) val=$&half rise=1 targ v(sum2) val=$&half cross=1
meas tran cr2 trig v(in2) val=$&half rise=1 targ v(cout2) val=$&half cross=1
meas tran sf2 trig v(in2) val=$&half fall=1 targ v(sum2) val=$&half cross=2
meas tran cf2 trig v(in2) val=$&half fall=1 targ v(cout2) val=$&half cross=2
meas tran sr3 trig v(in3) val=$&half rise=1 targ v(sum3) val=$&half cross=1
meas tran cr3 trig v(in3) val=$&half rise=1 targ v(cout3) val=$&half cross=1
meas tran sf3 trig v(in3) val=$&half fall=1 targ v(sum3) val=$&half cross=2
meas tran cf3 trig v(in3) val=$&half fall=1 targ v(cout3) val=$&half cross=2
meas tran sr4 trig v(in4) val=$&half rise=1 targ v(sum4) val=$&half cross=1
meas tran sf4 trig v(in4) val=$&half fall=1 targ v(sum4) val=$&half cross=2
meas tran sr5 trig v(in5) val=$&half rise=1 targ v(sum5) val=$&half cross=1
meas tran sf5 trig v(in5) val=$&half fall=1 targ v(sum5) val=$&half cross=2
meas tran sr6 trig v(in6) val=$&half rise=1 targ v(sum6) val=$&half cross=1
meas tran cr6 trig v(in6) val=$&half rise=1 targ v(cout6) val=$&half cross=1
meas tran sf6 trig v(in6) val=$&half fall=1 targ v(sum6) val=$&half cross=2
meas tran cf6 trig v(in6) val=$&half fall=1 targ v(cout6) val=$&half cross=2
meas tran sr7 trig v(in7) val=$&half rise=1 targ v(sum7) val=$&half cross=1
meas tran cr7 trig v(in7) val=$&half rise=1 targ v(cout7) val=$&half cross=1
meas tran sf7 trig v(in7) val=$&half fall=1 targ v(sum7) val=$&half cross=2
meas tran cf7 trig v(in7) val=$&half fall=1 targ v(cout7) val=$&half cross=2
meas tran sr8 trig v(in8) val=$&half rise=1 targ v(sum8) val=$&half cross=1
meas tran sf8 trig v(in8) val=$&half fall=1 targ v(sum8) val=$&half cross=2
meas tran sr9 trig v(in9) val=$&half rise=1 targ v(sum9) val=$&half cross=1
meas tran sf9 trig v(in9) val=$&half fall=1 targ v(sum9) val=$&half cross=2
meas tran sr10 trig v(in10) val=$&half rise=1 targ v(sum10) val=$&half cross=1
meas tran cr10 trig v(in10) val=$&half rise=1 targ v(cout10) val=$&half cross=1
meas tran sf10 trig v(in10) val=$&half fall=1 targ v(sum10) val=$&half cross=2
meas tran cf10 trig v(in10) val=$&half fall=1 targ v(cout10) val=$&half cross=2
meas tran sr11 trig v(in11) val=$&half rise=1 targ v(sum11) val=$&half cross=1
meas tran cr11 trig v(in11) val=$&half rise=1 targ v(cout11) val=$&half cross=1
meas tran sf11 trig v(in11) val=$&half fall=1 targ v(sum11) val=$&half cross=2
meas tran cf11 trig v(in11) val=$&half fall=1 targ v(cout11) val=$&half cross=2
meas tran sr12 trig v(in12) val=$&half rise=1 targ v(sum12) val=$&half cross=1
meas tran sf12 trig v(in12) val=$&half fall=1 targ v(sum12) val=$&half cross=2
compose delays1 values $&sr1 $&sf1 $&sr2 $&cr2 $&sf2 $&cf2 $&sr3 $&cr3 $&sf3 $&cf3 $&sr4 $&sf4 $&sr5 $&sf5 $&sr6 $&cr6 $&sf6 $&cf6 $&sr7 $&cr7 $&sf7 $&cf7 $&sr8 $&sf8 $&sr9 $&sf9 $&sr10 $&cr10 $&sf10 $&cf10 $&sr11 $&cr11 $&sf11 $&cf11 $&sr12 $&sf12
let dcell1 = vecmax(delays1)
echo "DCELL cl1 $&dcell1 of 36 delays"
* The arc of D_cell: each delay that equals it, both as compose took them
* (the $& text of each value), prints its arc as the Liberty names it
* (related pin->output, timing_sense, output edge).
if $&sr1 = $&dcell1
  echo "WORST cl1 sr1 A->SUM positive_unate cell_rise"
end
if $&sf1 = $&dcell1
  echo "WORST cl1 sf1 A->SUM positive_unate cell_fall"
end
if $&sr2 = $&dcell1
  echo "WORST cl1 sr2 A->SUM negative_unate cell_fall"
end
if $&cr2 = $&dcell1
  echo "WORST cl1 cr2 A->COUT positive_unate cell_rise"
end
if $&sf2 = $&dcell1
  echo "WORST cl1 sf2 A->SUM negative_unate cell_rise"
end
if $&cf2 = $&dcell1
  echo "WORST cl1 cf2 A->COUT positive_unate cell_fall"
end
if $&sr3 = $&dcell1
  echo "WORST cl1 sr3 A->SUM negative_unate cell_fall"
end
if $&cr3 = $&dcell1
  echo "WORST cl1 cr3 A->COUT positive_unate cell_rise"
end
if $&sf3 = $&dcell1
  echo "WORST cl1 sf3 A->SUM negative_unate cell_rise"
end
if $&cf3 = $&dcell1
  echo "WORST cl1 cf3 A->COUT positive_unate cell_fall"
end
if $&sr4 = $&dcell1
  echo "WORST cl1 sr4 A->SUM positive_unate cell_rise"
end
if $&sf4 = $&dcell1
  echo "WORST cl1 sf4 A->SUM positive_unate cell_fall"
end
if $&sr5 = $&dcell1
  echo "WORST cl1 sr5 B->SUM positive_unate cell_rise"
end
if $&sf5 = $&dcell1
  echo "WORST cl1 sf5 B->SUM positive_unate cell_fall"
end
if $&sr6 = $&dcell1
  echo "WORST cl1 sr6 B->SUM negative_unate cell_fall"
end
if $&cr6 = $&dcell1
  echo "WORST cl1 cr6 B->COUT positive_unate cell_rise"
end
if $&sf6 = $&dcell1
  echo "WORST cl1 sf6 B->SUM negative_unate cell_rise"
end
if $&cf6 = $&dcell1
  echo "WORST cl1 cf6 B->COUT positive_unate cell_fall"
end
if $&sr7 = $&dcell1
  echo "WORST cl1 sr7 B->SUM negative_unate cell_fall"
end
if $&cr7 = $&dcell1
  echo "WORST cl1 cr7 B->COUT positive_unate cell_rise"
end
if $&sf7 = $&dcell1
  echo "WORST cl1 sf7 B->SUM negative_unate cell_rise"
end
if $&cf7 = $&dcell1
  echo "WORST cl1 cf7 B->COUT positive_unate cell_fall"
end
if $&sr8 = $&dcell1
  echo "WORST cl1 sr8 B->SUM positive_unate cell_rise"
end
if $&sf8 = $&dcell1
  echo "WORST cl1 sf8 B->SUM positive_unate cell_fall"
end
if $&sr9 = $&dcell1
  echo "WORST cl1 sr9 CIN->SUM positive_unate cell_rise"
end
if $&sf9 = $&dcell1
  echo "WORST cl1 sf9 CIN->SUM positive_unate cell_fall"
end
if $&sr10 = $&dcell1
  echo "WORST cl1 sr10 CIN->SUM negative_unate cell_fall"
end
if $&cr10 = $&dcell1
  echo "WORST cl1 cr10 CIN->COUT positive_unate cell_rise"
end
if $&sf10 = $&dcell1
  echo "WORST cl1 sf10 CIN->SUM negative_unate cell_rise"
end
if $&cf10 = $&dcell1
  echo "WORST cl1 cf10 CIN->COUT positive_unate cell_fall"
end
if $&sr11 = $&dcell1
  echo "WORST cl1 sr11 CIN->SUM negative_unate cell_fall"
end
if $&cr11 = $&dcell1
  echo "WORST cl1 cr11 CIN->COUT positive_unate cell_rise"
end
if $&sf11 = $&dcell1
  echo "WORST cl1 sf11 CIN->SUM negative_unate cell_rise"
end
if $&cf11 = $&dcell1
  echo "WORST cl1 cf11 CIN->COUT positive_unate cell_fall"
end
if $&sr12 = $&dcell1
  echo "WORST cl1 sr12 CIN->SUM positive_unate cell_rise"
end
if $&sf12 = $&dcell1
  echo "WORST cl1 sf12 CIN->SUM positive_unate cell_fall"
end
meas tran sr13 trig v(in13) val=$&half rise=1 targ v(sum13) val=$&half cross=1
meas tran sf13 trig v(in13) val=$&half fall=1 targ v(sum13) val=$&half cross=2
meas tran sr14 trig v(in14) val=$&half rise=1 targ v(sum14) val=$&half cross=1
meas tran cr14 trig v(in14) val=$&half rise=1 targ v(cout14) val=$&half cross=1
meas tran sf14 trig v(in14) val=$&half fall=1 targ v(sum14) val=$&half cross=2
meas tran cf14 trig v(in14) val=$&half fall=1 targ v(cout14) val=$&half cross=2
meas tran sr15 trig v(in15) val=$&half rise=1 targ v(sum15) val=$&half cross=1
meas tran cr15 trig v(in15) val=$&half rise=1 targ v(cout15) val=$&half cross=1
meas tran sf15 trig v(in15) val=$&half fall=1 targ v(sum15) val=$&half cross=2
meas tran cf15 trig v(in15) val=$&half fall=1 targ v(cout15) val=$&half cross=2
meas tran sr16 trig v(in16) val=$&half rise=1 targ v(sum16) val=$&half cross=1
meas tran sf16 trig v(in16) val=$&half fall=1 targ v(sum16) val=$&half cross=2
meas tran sr17 trig v(in17) val=$&half rise=1 targ v(sum17) val=$&half cross=1
meas tran sf17 trig v(in17) val=$&half fall=1 targ v(sum17) val=$&half cross=2
meas tran sr18 trig v(in18) val=$&half rise=1 targ v(sum18) val=$&half cross=1
meas tran cr18 trig v(in18) val=$&half rise=1 targ v(cout18) val=$&half cross=1
meas tran sf18 trig v(in18) val=$&half fall=1 targ v(sum18) val=$&half cross=2
meas tran cf18 trig v(in18) val=$&half fall=1 targ v(cout18) val=$&half cross=2
meas tran sr19 trig v(in19) val=$&half rise=1 targ v(sum19) val=$&half cross=1
meas tran cr19 trig v(in19) val=$&half rise=1 targ v(cout19) val=$&half cross=1
meas tran sf19 trig v(in19) val=$&half fall=1 targ v(sum19) val=$&half cross=2
meas tran cf19 trig v(in19) val=$&half fall=1 targ v(cout19) val=$&half cross=2
meas tran sr20 trig v(in20) val=$&half rise=1 targ v(sum20) val=$&half cross=1
meas tran sf20 trig v(in20) val=$&half fall=1 targ v(sum20) val=$&half cross=2
meas tran sr21 trig v(in21) val=$&half rise=1 targ v(sum21) val=$&half cross=1
meas tran sf21 trig v(in21) val=$&half fall=1 targ v(sum21) val=$&half cross=2
meas tran sr22 trig v(in22) val=$&half rise=1 targ v(sum22) val=$&half cross=1
meas tran cr22 trig v(in22) val=$&half rise=1 targ v(cout22) val=$&half cross=1
meas tran sf22 trig v(in22) val=$&half fall=1 targ v(sum22) val=$&half cross=2
meas tran cf22 trig v(in22) val=$&half fall=1 targ v(cout22) val=$&half cross=2
meas tran sr23 trig v(in23) val=$&half rise=1 targ v(sum23) val=$&half cross=1
meas tran cr23 trig v(in23) val=$&half rise=1 targ v(cout23) val=$&half cross=1
meas tran sf23 trig v(in23) val=$&half fall=1 targ v(sum23) val=$&half cross=2
meas tran cf23 trig v(in23) val=$&half fall=1 targ v(cout23) val=$&half cross=2
meas tran sr24 trig v(in24) val=$&half rise=1 targ v(sum24) val=$&half cross=1
meas tran sf24 trig v(in24) val=$&half fall=1 targ v(sum24) val=$&half cross=2
compose delays2 values $&sr13 $&sf13 $&sr14 $&cr14 $&sf14 $&cf14 $&sr15 $&cr15 $&sf15 $&cf15 $&sr16 $&sf16 $&sr17 $&sf17 $&sr18 $&cr18 $&sf18 $&cf18 $&sr19 $&cr19 $&sf19 $&cf19 $&sr20 $&sf20 $&sr21 $&sf21 $&sr22 $&cr22 $&sf22 $&cf22 $&sr23 $&cr23 $&sf23 $&cf23 $&sr24 $&sf24
let dcell2 = vecmax(delays2)
echo "DCELL cl2 $&dcell2 of 36 delays"
if $&sr13 = $&dcell2
  echo "WORST cl2 sr13 A->SUM positive_unate cell_rise"
end
if $&sf13 = $&dcell2
  echo "WORST cl2 sf13 A->SUM positive_unate cell_fall"
end
if $&sr14 = $&dcell2
  echo "WORST cl2 sr14 A->SUM negative_unate cell_fall"
end
if $&cr14 = $&dcell2
  echo "WORST cl2 cr14 A->COUT positive_unate cell_rise"
end
if $&sf14 = $&dcell2
  echo "WORST cl2 sf14 A->SUM negative_unate cell_rise"
end
if $&cf14 = $&dcell2
  echo "WORST cl2 cf14 A->COUT positive_unate cell_fall"
end
if $&sr15 = $&dcell2
  echo "WORST cl2 sr15 A->SUM negative_unate cell_fall"
end
if $&cr15 = $&dcell2
  echo "WORST cl2 cr15 A->COUT positive_unate cell_rise"
end
if $&sf15 = $&dcell2
  echo "WORST cl2 sf15 A->SUM negative_unate cell_rise"
end
if $&cf15 = $&dcell2
  echo "WORST cl2 cf15 A->COUT positive_unate cell_fall"
end
if $&sr16 = $&dcell2
  echo "WORST cl2 sr16 A->SUM positive_unate cell_rise"
end
if $&sf16 = $&dcell2
  echo "WORST cl2 sf16 A->SUM positive_unate cell_fall"
end
if $&sr17 = $&dcell2
  echo "WORST cl2 sr17 B->SUM positive_unate cell_rise"
end
if $&sf17 = $&dcell2
  echo "WORST cl2 sf17 B->SUM positive_unate cell_fall"
end
if $&sr18 = $&dcell2
  echo "WORST cl2 sr18 B->SUM negative_unate cell_fall"
end
if $&cr18 = $&dcell2
  echo "WORST cl2 cr18 B->COUT positive_unate cell_rise"
end
if $&sf18 = $&dcell2
  echo "WORST cl2 sf18 B->SUM negative_unate cell_rise"
end
if $&cf18 = $&dcell2
  echo "WORST cl2 cf18 B->COUT positive_unate cell_fall"
end
if $&sr19 = $&dcell2
  echo "WORST cl2 sr19 B->SUM negative_unate cell_fall"
end
if $&cr19 = $&dcell2
  echo "WORST cl2 cr19 B->COUT positive_unate cell_rise"
end
if $&sf19 = $&dcell2
  echo "WORST cl2 sf19 B->SUM negative_unate cell_rise"
end
if $&cf19 = $&dcell2
  echo "WORST cl2 cf19 B->COUT positive_unate cell_fall"
end
if $&sr20 = $&dcell2
  echo "WORST cl2 sr20 B->SUM positive_unate cell_rise"
end
if $&sf20 = $&dcell2
  echo "WORST cl2 sf20 B->SUM positive_unate cell_fall"
end
if $&sr21 = $&dcell2
  echo "WORST cl2 sr21 CIN->SUM positive_unate cell_rise"
end
if $&sf21 = $&dcell2
  echo "WORST cl2 sf21 CIN->SUM positive_unate cell_fall"
end
if $&sr22 = $&dcell2
  echo "WORST cl2 sr22 CIN->SUM negative_unate cell_fall"
end
if $&cr22 = $&dcell2
  echo "WORST cl2 cr22 CIN->COUT positive_unate cell_rise"
end
if $&sf22 = $&dcell2
  echo "WORST cl2 sf22 CIN->SUM negative_unate cell_rise"
end
if $&cf22 = $&dcell2
  echo "WORST cl2 cf22 CIN->COUT positive_unate cell_fall"
end
if $&sr23 = $&dcell2
  echo "WORST cl2 sr23 CIN->SUM negative_unate cell_fall"
end
if $&cr23 = $&dcell2
  echo "WORST cl2 cr23 CIN->COUT positive_unate cell_rise"
end
if $&sf23 = $&dcell2
  echo "WORST cl2 sf23 CIN->SUM negative_unate cell_rise"
end
if $&cf23 = $&dcell2
  echo "WORST cl2 cf23 CIN->COUT positive_unate cell_fall"
end
if $&sr24 = $&dcell2
  echo "WORST cl2 sr24 CIN->SUM positive_unate cell_rise"
end
if $&sf24 = $&dcell2
  echo "WORST cl2 sf24 CIN->SUM positive_unate cell_fall"
end
* For the comparison with the kit (make compare), which substitutes for
* @CELL@ a wrapper that connects the cell's ports by name:
* ENERGY: the energy drawn from VDD (every instance's VPWR and VPB; the
* held-high inputs hang on VHOLD, which is not counted: an input that
* drives transmission-gate diffusion, as fa_tg_1's A and CIN, passes
* charge into the cell that does not return within the cycle) from 1.5 ns
* to 24 ns, over
* the 72 output transitions of the 24 instances (36 at each load);
* CIN: the largest charge drawn from an input source over its rising edge
* (1.5 to 11.5 ns, every input, side state and load), divided by the supply
* (each taken positive before compose, which reads a minus sign between
* two values as a subtraction).
meas tran qdd integ i(VDD) from=1.5n to=24n
let energy = -v(deck_supply)[0] * qdd / 72
echo "ENERGY $&energy per output transition over 72"
meas tran q1 integ i(V1) from=1.5n to=11.5n
let c1 = -q1 / v(deck_supply)[0]
meas tran q2 integ i(V2) from=1.5n to=11.5n
let c2 = -q2 / v(deck_supply)[0]
meas tran q3 integ i(V3) from=1.5n to=11.5n
let c3 = -q3 / v(deck_supply)[0]
meas tran q4 integ i(V4) from=1.5n to=11.5n
let c4 = -q4 / v(deck_supply)[0]
meas tran q5 integ i(V5) from=1.5n to=11.5n
let c5 = -q5 / v(deck_supply)[0]
meas tran q6 integ i(V6) from=1.5n to=11.5n
let c6 = -q6 / v(deck_supply)[0]
meas tran q7 integ i(V7) from=1.5n to=11.5n
let c7 = -q7 / v(deck_supply)[0]
meas tran q8 integ i(V8) from=1.5n to=11.5n
let c8 = -q8 / v(deck_supply)[0]
meas tran q9 integ i(V9) from=1.5n to=11.5n
let c9 = -q9 / v(deck_supply)[0]
meas tran q10 integ i(V10) from=1.5n to=11.5n
let c10 = -q10 / v(deck_supply)[0]
meas tran q11 integ i(V11) from=1.5n to=11.5n
let c11 = -q11 / v(deck_supply)[0]
meas tran q12 integ i(V12) from=1.5n to=11.5n
let c12 = -q12 / v(deck_supply)[0]
meas tran q13 integ i(V13) from=1.5n to=11.5n
let c13 = -q13 / v(deck_supply)[0]
meas tran q14 integ i(V14) from=1.5n to=11.5n
let c14 = -q14 / v(deck_supply)[0]
meas tran q15 integ i(V15) from=1.5n to=11.5n
let c15 = -q15 / v(deck_supply)[0]
meas tran q16 integ i(V16) from=1.5n to=11.5n
let c16 = -q16 / v(deck_supply)[0]
meas tran q17 integ i(V17) from=1.5n to=11.5n
let c17 = -q17 / v(deck_supply)[0]
meas tran q18 integ i(V18) from=1.5n to=11.5n
let c18 = -q18 / v(deck_supply)[0]
meas tran q19 integ i(V19) from=1.5n to=11.5n
let c19 = -q19 / v(deck_supply)[0]
meas tran q20 integ i(V20) from=1.5n to=11.5n
let c20 = -q20 / v(deck_supply)[0]
meas tran q21 integ i(V21) from=1.5n to=11.5n
let c21 = -q21 / v(deck_supply)[0]
meas tran q22 integ i(V22) from=1.5n to=11.5n
let c22 = -q22 / v(deck_supply)[0]
meas tran q23 integ i(V23) from=1.5n to=11.5n
let c23 = -q23 / v(deck_supply)[0]
meas tran q24 integ i(V24) from=1.5n to=11.5n
let c24 = -q24 / v(deck_supply)[0]
compose capacitances values $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12 $&c13 $&c14 $&c15 $&c16 $&c17 $&c18 $&c19 $&c20 $&c21 $&c22 $&c23 $&c24
let cin = vecmax(capacitances)
echo "CIN $&cin of 24 rising edges"
.endc
.end
