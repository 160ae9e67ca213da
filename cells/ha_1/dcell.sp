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
* turn rises at 2 ns and falls at 12 ns with the other held in each of its
* two states; SUM switches on every edge, COUT where the held input is 1:
* 12 delays a load. ngspice's vecmax takes the largest of the delays, and
* each delay equal to it prints its arc (a WORST line).
.param tr=0.1225n cl1=2.924f cl2=17.1f
VDD vdd 0 {supply}

* instance 1: A switches, B=0, load cl1
V1 in1 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X1 in1 0 0 0 vdd vdd cout1 sum1 @CELL@
CC1 cout1 0 {cl1}
CS1 sum1 0 {cl1}
* instance 2: A switches, B=1, load cl1
V2 in2 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X2 in2 hold 0 0 vdd vdd cout2 sum2 @CELL@
CC2 cout2 0 {cl1}
CS2 sum2 0 {cl1}
* instance 3: B switches, A=0, load cl1
V3 in3 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X3 0 in3 0 0 vdd vdd cout3 sum3 @CELL@
CC3 cout3 0 {cl1}
CS3 sum3 0 {cl1}
* instance 4: B switches, A=1, load cl1
V4 in4 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X4 hold in4 0 0 vdd vdd cout4 sum4 @CELL@
CC4 cout4 0 {cl1}
CS4 sum4 0 {cl1}
* instance 5: A switches, B=0, load cl2
V5 in5 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X5 in5 0 0 0 vdd vdd cout5 sum5 @CELL@
CC5 cout5 0 {cl2}
CS5 sum5 0 {cl2}
* instance 6: A switches, B=1, load cl2
V6 in6 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X6 in6 hold 0 0 vdd vdd cout6 sum6 @CELL@
CC6 cout6 0 {cl2}
CS6 sum6 0 {cl2}
* instance 7: B switches, A=0, load cl2
V7 in7 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X7 0 in7 0 0 vdd vdd cout7 sum7 @CELL@
CC7 cout7 0 {cl2}
CS7 sum7 0 {cl2}
* instance 8: B switches, A=1, load cl2
V8 in8 0 pwl(0 0 2n 0 {2n+tr/0.6} {supply} 12n {supply} {12n+tr/0.6} 0)
X8 hold in8 0 0 vdd vdd cout8 sum8 @CELL@
CC8 cout8 0 {cl2}
CS8 sum8 0 {cl2}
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
meas tran sf3 trig v(in3) val=$&half fall=1 targ v(sum3) val=$&half cross=2
meas tran sr4 trig v(in4) val=$&half rise=1 targ v(sum4) val=$&half cross=1
meas tran cr4 trig v(in4) val=$&half rise=1 targ v(cout4) val=$&half cross=1
meas tran sf4 trig v(in4) val=$&half fall=1 targ v(sum4) val=$&half cross=2
meas tran cf4 trig v(in4) val=$&half fall=1 targ v(cout4) val=$&half cross=2
compose delays1 values $&sr1 $&sf1 $&sr2 $&cr2 $&sf2 $&cf2 $&sr3 $&sf3 $&sr4 $&cr4 $&sf4 $&cf4
let dcell1 = vecmax(delays1)
echo "DCELL cl1 $&dcell1 of 12 delays"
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
  echo "WORST cl1 sr3 B->SUM positive_unate cell_rise"
end
if $&sf3 = $&dcell1
  echo "WORST cl1 sf3 B->SUM positive_unate cell_fall"
end
if $&sr4 = $&dcell1
  echo "WORST cl1 sr4 B->SUM negative_unate cell_fall"
end
if $&cr4 = $&dcell1
  echo "WORST cl1 cr4 B->COUT positive_unate cell_rise"
end
if $&sf4 = $&dcell1
  echo "WORST cl1 sf4 B->SUM negative_unate cell_rise"
end
if $&cf4 = $&dcell1
  echo "WORST cl1 cf4 B->COUT positive_unate cell_fall"
end
meas tran sr5 trig v(in5) val=$&half rise=1 targ v(sum5) val=$&half cross=1
meas tran sf5 trig v(in5) val=$&half fall=1 targ v(sum5) val=$&half cross=2
meas tran sr6 trig v(in6) val=$&half rise=1 targ v(sum6) val=$&half cross=1
meas tran cr6 trig v(in6) val=$&half rise=1 targ v(cout6) val=$&half cross=1
meas tran sf6 trig v(in6) val=$&half fall=1 targ v(sum6) val=$&half cross=2
meas tran cf6 trig v(in6) val=$&half fall=1 targ v(cout6) val=$&half cross=2
meas tran sr7 trig v(in7) val=$&half rise=1 targ v(sum7) val=$&half cross=1
meas tran sf7 trig v(in7) val=$&half fall=1 targ v(sum7) val=$&half cross=2
meas tran sr8 trig v(in8) val=$&half rise=1 targ v(sum8) val=$&half cross=1
meas tran cr8 trig v(in8) val=$&half rise=1 targ v(cout8) val=$&half cross=1
meas tran sf8 trig v(in8) val=$&half fall=1 targ v(sum8) val=$&half cross=2
meas tran cf8 trig v(in8) val=$&half fall=1 targ v(cout8) val=$&half cross=2
compose delays2 values $&sr5 $&sf5 $&sr6 $&cr6 $&sf6 $&cf6 $&sr7 $&sf7 $&sr8 $&cr8 $&sf8 $&cf8
let dcell2 = vecmax(delays2)
echo "DCELL cl2 $&dcell2 of 12 delays"
if $&sr5 = $&dcell2
  echo "WORST cl2 sr5 A->SUM positive_unate cell_rise"
end
if $&sf5 = $&dcell2
  echo "WORST cl2 sf5 A->SUM positive_unate cell_fall"
end
if $&sr6 = $&dcell2
  echo "WORST cl2 sr6 A->SUM negative_unate cell_fall"
end
if $&cr6 = $&dcell2
  echo "WORST cl2 cr6 A->COUT positive_unate cell_rise"
end
if $&sf6 = $&dcell2
  echo "WORST cl2 sf6 A->SUM negative_unate cell_rise"
end
if $&cf6 = $&dcell2
  echo "WORST cl2 cf6 A->COUT positive_unate cell_fall"
end
if $&sr7 = $&dcell2
  echo "WORST cl2 sr7 B->SUM positive_unate cell_rise"
end
if $&sf7 = $&dcell2
  echo "WORST cl2 sf7 B->SUM positive_unate cell_fall"
end
if $&sr8 = $&dcell2
  echo "WORST cl2 sr8 B->SUM negative_unate cell_fall"
end
if $&cr8 = $&dcell2
  echo "WORST cl2 cr8 B->COUT positive_unate cell_rise"
end
if $&sf8 = $&dcell2
  echo "WORST cl2 sf8 B->SUM negative_unate cell_rise"
end
if $&cf8 = $&dcell2
  echo "WORST cl2 cf8 B->COUT positive_unate cell_fall"
end
* For the comparison with the kit (make compare), which substitutes for
* @CELL@ a wrapper that connects the cell's ports by name:
* ENERGY: the energy drawn from VDD (every instance's VPWR and VPB; the
* held-high inputs hang on VHOLD, which is not counted: an input that
* drives transmission-gate diffusion, as fa_tg_1's A and CIN, passes
* charge into the cell that does not return within the cycle) from 1.5 ns
* to 24 ns, over
* the 24 output transitions of the 8 instances (12 at each load);
* CIN: the largest charge drawn from an input source over its rising edge
* (1.5 to 11.5 ns, every input, side state and load), divided by the supply
* (each taken positive before compose, which reads a minus sign between
* two values as a subtraction).
meas tran qdd integ i(VDD) from=1.5n to=24n
let energy = -v(deck_supply)[0] * qdd / 24
echo "ENERGY $&energy per output transition over 24"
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
compose capacitances values $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8
let cin = vecmax(capacitances)
echo "CIN $&cin of 8 rising edges"
.endc
.end
