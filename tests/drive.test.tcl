# Drive of a cell (flow/mk/drive.mk): the drive check on the committed
# Liberty files and its independent simulation. Synthetic inputs are filled
# from tests/cases/drive/ (by tests/cases/char/fill.tcl) under
# build/tests/drive/.

set drive_cases tests/cases/drive
set drive_scratch build/tests/drive
set drive_fill "tclsh tests/cases/char/fill.tcl"

# ---- the gates on the library itself ---------------------------------------
case gate.drive.check {make drive-check}
case gate.drive.sim {make drive-sim-check}

# An output inverter narrowed back to 0.42/0.63 um in ha_1 (layout and
# schematic, so that LVS holds and the cell is characterized): the check on
# the copy's regenerated Liberty names ha_1's COUT, and nothing else.
case fault.drive.ha_cout_narrowed -copy -patch drive/ha_cout_narrowed.patch -expect fail \
    -match {FAIL drive: 1 of 7 outputs miss \(imsac__ha_1 COUT\)} \
    {make char && make drive-check COMMITTED_LIB=build/lib}

# ---- the drive check on Liberty files filled from tests/cases ---------------
# drive.lib.in: inv_1 (the reference), x_1 (COUT from A; SUM from A and B),
# y_2. inv_1's R: rise 2, fall 1 kOhm at tt; rise 3, fall 1.5 kOhm at ss,
# so that a ratio taken to the other edge or corner is off by a factor.
# Each table's mark is the delay at 0.1 pF; 0.3 ns at 0.04135 pF.
set drive_r {tt_025C_1v80 {rise 2.0 fall 1.0} ss_100C_1v60 {rise 3.0 fall 1.5}}

# The marks of one corner's file: every table at its drive's ratio (1 for
# x_1, 0.5 for y_2), but those RATIOS names (MARK RATIO ...), and other
# marks OTHER (MARK VALUE ...).
proc drive_marks {corner ratios other} {
    set marks {}
    foreach {mark base} {INV_R 1 INV_F 1 X_COUT_A_R 1 X_COUT_A_F 1 X_SUM_A_R 1 X_SUM_A_F 1
                         X_SUM_B_R 1 X_SUM_B_F 1 Y_R 0.5 Y_F 0.5} {
        set ratio [expr {[dict exists $ratios $mark] ? [dict get $ratios $mark] : $base}]
        set edge [expr {[string index $mark end] eq "R" ? "rise" : "fall"}]
        set r [dict get $::drive_r $corner $edge]
        lappend marks $mark=[format %.10g [expr {0.3 + 0.05865 * $r * $ratio}]]
    }
    foreach {mark value} $other {
        lappend marks $mark=$value
    }
    return $marks
}

# A command that writes both corners' files under NAME (NAME/CORNER.lib),
# and one that then runs the check on them.
proc drive_files {name tt_ratios ss_ratios {tt_other {}} {ss_other {}}} {
    set dir $::drive_scratch/check/$name
    set commands {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} ratios [list $tt_ratios $ss_ratios] other [list $tt_other $ss_other] {
        lappend commands "$::drive_fill $::drive_cases/drive.lib.in $dir/$corner.lib [drive_marks $corner $ratios $other]"
    }
    return [join $commands " && "]
}
proc drive_run {name} {
    set dir $::drive_scratch/check/$name
    return "tclsh flow/check/drive.tcl -cells \"inv_1 x_1 y_2\" tt_025C_1v80 $dir/tt_025C_1v80.lib ss_100C_1v60 $dir/ss_100C_1v60.lib"
}
proc drive_command {name args} {
    return "[drive_files $name {*}$args] && [drive_run $name]"
}

case drive.check.agrees \
    "[drive_command agrees {} {}] | grep -Fx 'PASS drive: 4 outputs within 0.15 of the ratio of their drive suffix at every arc, edge and corner'"

# Input removed, garbled, without the index points, without the reference.
case drive.check.removed -expect fail \
    -match {FAIL drive ss_100C_1v60: cannot read \S+none.lib: \S+none.lib: no such file} \
    "$drive_fill $drive_cases/drive.lib.in $drive_scratch/check/removed/tt.lib [drive_marks tt_025C_1v80 {} {}] && tclsh flow/check/drive.tcl tt_025C_1v80 $drive_scratch/check/removed/tt.lib ss_100C_1v60 $drive_scratch/check/removed/none.lib"
case drive.check.real_removed -expect fail \
    -match {FAIL drive ss_100C_1v60: cannot read \S+/imsac__ss_100C_1v60.lib: \S+ no such file} \
    "rm -rf $drive_scratch/real_removed && mkdir -p $drive_scratch/real_removed && cp lib/imsac__tt_025C_1v80.lib $drive_scratch/real_removed/ && make drive-check COMMITTED_LIB=$drive_scratch/real_removed"
case drive.check.garbled_syntax -expect fail \
    -match {FAIL drive tt_025C_1v80: cannot read \S+: \S+ line \d+: cannot parse '= "table_lookup";'} \
    "[drive_files garbled_syntax {} {}] && sed -i 's/delay_model : /delay_model = /' $drive_scratch/check/garbled_syntax/tt_025C_1v80.lib && tclsh flow/check/drive.tcl tt_025C_1v80 $drive_scratch/check/garbled_syntax/tt_025C_1v80.lib"
case drive.check.unparsed_value -expect fail \
    -match {FAIL drive tt_025C_1v80: cannot read \S+: cell_rise\(delay_2x2\) \(line \d+\): values holds '0.4x', not a number} \
    [drive_command unparsed_value {} {} {X_SUM_B_R 0.4x}]
case drive.check.missing_point -expect fail \
    -match {FAIL drive ss_100C_1v60 imsac__x_1 SUM B->SUM positive_unate cell_rise: index point \(0.1225, 0.1\) is not in the table's index \(0.01 0.1225; 0.04135 0.099\)} \
    [drive_command missing_point {} {} {} {SUM_B_LOAD 0.099}]
case drive.check.no_reference -expect fail \
    -match {FAIL drive ss_100C_1v60: no timing arc of cell imsac__inv_1 in \S+\nFAIL drive ss_100C_1v60: \S+ has no single cell_rise arc of imsac__inv_1, the reference of every ratio\nFAIL drive ss_100C_1v60: \S+ has no single cell_fall arc of imsac__inv_1} \
    [drive_command no_reference {} {} {} {INV_NAME imsac__inv_9}]
case drive.check.no_suffix -expect fail \
    -match {FAIL drive tt_025C_1v80 imsac__y: imsac__y has no drive suffix _N} \
    "[drive_files no_suffix {} {}] && sed -i 's/imsac__y_2/imsac__y/' $drive_scratch/check/no_suffix/tt_025C_1v80.lib && [drive_run no_suffix]"

# The band, each side and each drive (x_1: 1, y_2: 0.5), just past and just
# inside; one output, one edge, one corner, one arc misses while the rest
# pass (the last line names the outputs that miss, of the four).
set band {FAIL drive imsac__%s: R/R_ref outside %s \+- 0.15 at %s R/R_ref %s\n.*FAIL drive: 1 of 4 outputs miss \(imsac__%s\)}
# The ratio as printed to four places, its last two left open (a ratio 0.5
# x 0.8499 prints as 0.4250).
proc printed {ratio} {
    return "[string range [format %.4f $ratio] 0 end-2]\\d\\d"
}
foreach {name mark ratio expect} {
    above X_SUM_A_R 1.1501 fail   inside_above X_SUM_A_R 1.1499 pass
    below X_SUM_A_R 0.8499 fail   inside_below X_SUM_A_R 0.8501 pass
    half_above Y_R 0.575050 fail  half_inside_above Y_R 0.574950 pass
    half_below Y_R 0.424950 fail  half_inside_below Y_R 0.425050 pass
} {
    set command [drive_command band_$name [list $mark $ratio] {}]
    if {$expect eq "pass"} {
        case drive.check.band_$name $command
    } elseif {$mark eq "Y_R"} {
        case drive.check.band_$name -expect fail \
            -match [format $band "y_2 Y" 0.5 "rise tt_025C_1v80 A->Y negative_unate" [printed $ratio] "y_2 Y"] $command
    } else {
        case drive.check.band_$name -expect fail \
            -match [format $band "x_1 SUM" 1 "rise tt_025C_1v80 A->SUM positive_unate" [printed $ratio] "x_1 SUM"] $command
    }
}
# Each line below: the FAIL line's whole list of misses, ending the line.
case drive.check.one_output -expect fail \
    -match [format $band "x_1 COUT" 1 "rise tt_025C_1v80 A->COUT positive_unate" [printed 1.1501] "x_1 COUT"] \
    [drive_command one_output {X_COUT_A_R 1.1501} {}]
case drive.check.one_edge -expect fail \
    -match {FAIL drive imsac__x_1 SUM: R/R_ref outside 1 \+- 0.15 at fall tt_025C_1v80 A->SUM positive_unate R/R_ref 0.849\d\n.*FAIL drive: 1 of 4 outputs miss \(imsac__x_1 SUM\)} \
    [drive_command one_edge {X_SUM_A_F 0.8499} {}]
case drive.check.one_corner -expect fail \
    -match {FAIL drive imsac__x_1 SUM: R/R_ref outside 1 \+- 0.15 at rise ss_100C_1v60 A->SUM positive_unate R/R_ref 1.150\d\n.*FAIL drive: 1 of 4 outputs miss \(imsac__x_1 SUM\)} \
    [drive_command one_corner {} {X_SUM_A_R 1.1501}]
case drive.check.one_arc -expect fail \
    -match {FAIL drive imsac__x_1 SUM: R/R_ref outside 1 \+- 0.15 at fall ss_100C_1v60 B->SUM positive_unate R/R_ref 0.849\d\n.*FAIL drive: 1 of 4 outputs miss \(imsac__x_1 SUM\)} \
    [drive_command one_arc {} {X_SUM_B_F 0.8499}]

# The worst report on unequal ratios, both orders: the largest and the least
# each named with its own arc, edge and corner.
case drive.check.worst_a_largest \
    "[drive_command worst_a_largest {X_SUM_A_R 1.1} {X_SUM_B_F 0.9}] | grep -Fx 'worst imsac__x_1 SUM: largest R/R_ref 1.1000 (rise tt_025C_1v80 A->SUM positive_unate), least 0.9000 (fall ss_100C_1v60 B->SUM positive_unate)'"
case drive.check.worst_b_largest \
    "[drive_command worst_b_largest {X_SUM_A_R 0.9} {X_SUM_B_F 1.1}] | grep -Fx 'worst imsac__x_1 SUM: largest R/R_ref 1.1000 (fall ss_100C_1v60 B->SUM positive_unate), least 0.9000 (rise tt_025C_1v80 A->SUM positive_unate)'"

# ---- the simulation on logs filled from tests/cases -------------------------
# sim.log.in (imsac__inv_1 at tt, R rise 2, fall 1 kOhm by default) against
# drive.lib.in's tt marks; limit 10 % of the Liberty's R.
proc sim_files {name log_marks} {
    set dir $::drive_scratch/sim/$name
    return "$::drive_fill $::drive_cases/drive.lib.in $dir/tt.lib [drive_marks tt_025C_1v80 {} {}] && $::drive_fill $::drive_cases/sim.log.in $dir/bench.log $log_marks"
}
proc sim_command {name log_marks} {
    set dir $::drive_scratch/sim/$name
    return "[sim_files $name $log_marks] && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $dir/tt.lib imsac__inv_1 $dir/bench.log"
}
# The rising delay at 0.1 pF for a simulated R of RATIO times 2 kOhm.
proc sim_r2 {ratio} {
    return R2=[format %.7e [expr {3e-10 + 1.173e-10 * $ratio}]]
}
case drive.sim.agrees "[sim_command agrees {}] | grep -Fx 'PASS drive-sim: 2 arcs within 0.1 of the Liberty R'"
set sim_miss {FAIL drive-sim tt_025C_1v80 imsac__inv_1 Y A negative_unate rise: Liberty R 2.0000 kOhm, simulated %s kOhm, difference %s %% > 10.0 %%\n.*FAIL drive-sim: 1 of 2 arcs}
case drive.sim.above -expect fail -match [format $sim_miss 2.2002 {\+10.01}] [sim_command above [sim_r2 1.1001]]
case drive.sim.inside_above [sim_command inside_above [sim_r2 1.0999]]
case drive.sim.below -expect fail -match [format $sim_miss 1.7998 {-10.01}] [sim_command below [sim_r2 0.8999]]
case drive.sim.inside_below [sim_command inside_below [sim_r2 0.9001]]
case drive.sim.doubled -expect fail -match [format $sim_miss 4.0000 {\+100.00}] [sim_command doubled [sim_r2 2]]
case drive.sim.swapped -expect fail \
    -match {rise: Liberty R 2.0000 kOhm, simulated 1.0000 kOhm, difference -50.00 % > 10.0 %\nFAIL drive-sim tt_025C_1v80 imsac__inv_1 Y A negative_unate fall: Liberty R 1.0000 kOhm, simulated 2.0000 kOhm, difference \+100.00 % > 10.0 %} \
    [sim_command swapped {R2=3.586500e-10 F2=4.173000e-10}]
case drive.sim.garbled -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: d_y_a_neg_rise_none_l2 is 'garbled', not a number} \
    [sim_command garbled R2=garbled]
case drive.sim.missing_log -expect fail -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: no ngspice log \S+none.log} \
    "[sim_files missing_log {}] && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/missing_log/tt.lib imsac__inv_1 $drive_scratch/sim/missing_log/none.log"
case drive.sim.missing_delay -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: arc \{y a neg rise\} has no delay at load 2} \
    "[sim_files missing_delay {}] && sed -i '/^d_y_a_neg_rise_none_l2/d' $drive_scratch/sim/missing_delay/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/missing_delay/tt.lib imsac__inv_1 $drive_scratch/sim/missing_delay/bench.log"
case drive.sim.missing_arc -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1 Y A negative_unate fall: no simulated delays in \S+bench.log} \
    "[sim_files missing_arc {}] && sed -i '/^d_y_a_neg_fall/d' $drive_scratch/sim/missing_arc/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/missing_arc/tt.lib imsac__inv_1 $drive_scratch/sim/missing_arc/bench.log"
case drive.sim.extra_arc -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: the bench's arc \{z a pos rise\} has no cell_rise or cell_fall table in \S+tt.lib} \
    "[sim_files extra_arc {}] && printf 'd_z_a_pos_rise_none_l1=  3e-10\nd_z_a_pos_rise_none_l2=  4e-10\n' >> $drive_scratch/sim/extra_arc/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/extra_arc/tt.lib imsac__inv_1 $drive_scratch/sim/extra_arc/bench.log"
case drive.sim.two_states -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: arc \{y a neg rise\} has more than one delay at load 1} \
    "[sim_files two_states {}] && printf 'd_y_a_neg_rise_b1_l1=  3e-10\n' >> $drive_scratch/sim/two_states/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/two_states/tt.lib imsac__inv_1 $drive_scratch/sim/two_states/bench.log"
case drive.sim.other_points -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: the bench ran at \(0.1225 ns; 0.04135, 0.099 pF\), the drive check's points are \(0.1225 ns; 0.04135, 0.1 pF\)} \
    [sim_command other_points LOAD2=9.9e-14]
case drive.sim.other_corner -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: ngspice ran at deck_temperature 1.000000e\+02, the corner's name gives 25} \
    [sim_command other_corner TEMP=1.000000e+02]
case drive.sim.aborted -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: ngspice reported in \S+bench.log:\ndoAnalyses: TRAN:  Timestep too small} \
    "[sim_files aborted {}] && printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-09\ntran simulation(s) aborted\n' >> $drive_scratch/sim/aborted/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 $drive_scratch/sim/aborted/tt.lib imsac__inv_1 $drive_scratch/sim/aborted/bench.log"

# ---- the simulation on the library's own runs ----------------------------------
# A real log garbled; the committed Liberty with one arc's R doubled, and with
# one arc's rise and fall swapped (the patches), each caught alone.
set real_log build/drive/tt_025C_1v80/inv_1/bench.log
case drive.sim.real_garbled -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1: \S+bench.log: d_y_a_neg_fall_none_l2 is 'garbled', not a number} \
    "rm -rf $drive_scratch/real_garbled && mkdir -p $drive_scratch/real_garbled && sed 's/^\\(d_y_a_neg_fall_none_l2=\\s*\\)\\S*/\\1garbled/' $real_log > $drive_scratch/real_garbled/bench.log && grep -q '^d_y_a_neg_fall_none_l2=  garbled' $drive_scratch/real_garbled/bench.log && tclsh flow/check/drive_sim.tcl tt_025C_1v80 lib/imsac__tt_025C_1v80.lib imsac__inv_1 $drive_scratch/real_garbled/bench.log"
case drive.sim.real_doubled -copy -patch drive/inv_fall_doubled.patch -expect fail \
    -match {FAIL drive-sim tt_025C_1v80 imsac__inv_1 Y A negative_unate fall: Liberty R 6.54\d\d kOhm, simulated 3.27\d\d kOhm, difference -49.\d\d % > 10.0 %\n.*FAIL drive-sim: 1 of \d+ arcs differ} \
    {make drive-sim-check}
case drive.sim.real_swapped -copy -patch drive/inv_edges_swapped.patch -expect fail \
    -match {FAIL drive-sim ss_100C_1v60 imsac__inv_1 Y A negative_unate rise: Liberty R 4.9801 kOhm, simulated 7.3\d+ kOhm, difference \+46.\d\d % > 10.0 %\nFAIL drive-sim ss_100C_1v60 imsac__inv_1 Y A negative_unate fall: Liberty R 7.3197 kOhm, simulated 4.98\d\d kOhm, difference -31.\d\d % > 10.0 %\n.*FAIL drive-sim: 2 of \d+ arcs differ} \
    {make drive-sim-check}
