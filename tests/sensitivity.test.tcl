# The sensitivity flow (flow/sensitivity/, make sensitivity): the real
# sessions and their check, the Miller acceptance case with its ranking
# test, D_cell on two unequal arcs in both orders, and the session's
# inputs missing or garbled. The hand-written netlists and definitions are
# in tests/cases/sensitivity/; outputs go under build/tests/sensitivity/.

set sens_scratch build/tests/sensitivity

# ---- the real flow -------------------------------------------------------------
case report.sensitivity {make sensitivity}
case gate.sensitivity.check {make sensitivity-check}

# ---- the Miller acceptance case (the specification, Acceptance) ----------------
# The hand-written buffer with its 2 fF Miller capacitor between Y and n1,
# and the same with it halved: each through one session and its W table,
# then the ranking test.
proc sens_session {name netlist definition out} {
    return "tclsh flow/sensitivity/session.tcl -definition $definition $name $netlist $out && tclsh flow/sensitivity/wtable.tcl $out/scores.txt $out/wtable.md"
}
proc sens_miller {dir} {
    set command "tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/miller.spice.in $dir/full.spice"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/miller.spice.in $dir/halved.spice MILLER=1f"
    foreach run {full halved} {
        append command " && [sens_session miller $dir/$run.spice tests/cases/sensitivity/miller.tcl $dir/$run]"
    }
    append command " && tclsh tests/cases/sensitivity/ranking.tcl $dir/full/wtable.md $dir/halved/wtable.md n1-Y"
    return $command
}
case accept.sensitivity.miller [sens_miller $sens_scratch/miller]
# Planted: pair scores with the wrong sign (the specification, Acceptance).
case fault.sensitivity.w_sign -copy -patch sensitivity/w_sign.patch -expect fail \
    -match {FAIL ranking: the pair Y-n1 is not in the W table} \
    [sens_miller $sens_scratch/miller_sign]

# The ranking test's limits, on hand-made W tables: the Miller pair first by
# 0.0001 ps passes, second by 0.0001 ps or tied fails; W of the highest
# bucket passes, one below fails; the halved S 0.0001 ps below passes,
# equal or 0.0001 ps above fails.
proc sens_ranking {name full {halved {S1=2.6344}}} {
    set dir $::sens_scratch/ranking/$name
    return "tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/wtable.md.in $dir/full.md $full && tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/wtable.md.in $dir/halved.md $halved && tclsh tests/cases/sensitivity/ranking.tcl $dir/full.md $dir/halved.md n1-Y"
}
case sensitivity.ranking.holds [sens_ranking holds {}]
case sensitivity.ranking.first_by_least [sens_ranking first_by_least {P2=A-n1 S2=5.0104}]
case sensitivity.ranking.second -expect fail -match {FAIL ranking: the pair Y-n1 is ranked 2, not first} \
    [sens_ranking second {P1=A-n1 S1=5.0106 P2=Y-n1 S2=5.0105 W2=4}]
case sensitivity.ranking.tied -expect fail -match {FAIL ranking: the pair Y-n1 \(S 5.0105 ps\) is not above A-n1 \(S 5.0105 ps\)} \
    [sens_ranking tied {S2=5.0105 W2=4}]
case sensitivity.ranking.bucket_below -expect fail -match {FAIL ranking: the pair Y-n1 has W 3, not the highest bucket 4} \
    [sens_ranking bucket_below {S1=0.9999 W1=3}]
case sensitivity.ranking.halved_lower [sens_ranking halved_lower {} {S1=5.0104}]
case sensitivity.ranking.halved_equal -expect fail \
    -match {FAIL ranking: halving the capacitor of Y-n1 did not lower its S \(5.0105 ps, halved 5.0105 ps\)} \
    [sens_ranking halved_equal {} {S1=5.0105}]
case sensitivity.ranking.halved_higher -expect fail \
    -match {FAIL ranking: halving the capacitor of Y-n1 did not lower its S \(5.0105 ps, halved 5.0106 ps\)} \
    [sens_ranking halved_higher {} {S1=5.0106}]
case sensitivity.ranking.missing -expect fail -match {FAIL ranking: W table \S+none.md is missing} \
    "tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/wtable.md.in $sens_scratch/ranking/missing/full.md && tclsh tests/cases/sensitivity/ranking.tcl $sens_scratch/ranking/missing/full.md $sens_scratch/ranking/missing/none.md n1-Y"
case sensitivity.ranking.garbled -expect fail -match {FAIL ranking: \S+full.md: cannot read the row '\| 1 \| Y-n1 \| 2.0000 \| x5 \| 4 \|'} \
    [sens_ranking garbled {S1=x5}]

# ---- D_cell: the larger of two unequal arcs, the outputs in both orders ---------
# Y = !A through one inverter (0.15 to 0.22 ns), Z = A through two (0.37 to
# 0.42 ns): D_cell is Z's falling delay either way, and the min-for-max
# patch gives one of Y's instead.
proc sens_twoarcs {name order} {
    set dir $::sens_scratch/twoarcs/$name
    set netlist tests/cases/sensitivity/twoarcs.spice
    set command "mkdir -p $dir"
    if {$order eq "z_first"} {
        set netlist $dir/twoarcs.spice
        append command " && sed 's/^\\.subckt imsac__twoarcs A VGND VNB VPB VPWR Y Z\$/.subckt imsac__twoarcs A VGND VNB VPB VPWR Z Y/' tests/cases/sensitivity/twoarcs.spice > $netlist"
    }
    append command " && tclsh flow/sensitivity/session.tcl -definition tests/cases/sensitivity/twoarcs_$order.tcl twoarcs $netlist $dir/run > $dir/run.out"
    append command "; status=\$?; cat $dir/run.out; test \$status -eq 0"
    append command " && tclsh tests/cases/study/expect.tcl $dir/run.out 'D_base 0.420745 ns (A fall->Z fall)'"
    return $command
}
case sensitivity.dcell.y_first [sens_twoarcs y_first y_first]
case sensitivity.dcell.z_first [sens_twoarcs z_first z_first]
case fault.sensitivity.dcell_min.y_first -copy -patch sensitivity/dcell_min.patch -expect fail \
    -match {FAIL expect.tcl: the output lacks 'D_base 0.420745 ns \(A fall->Z fall\)'} \
    [sens_twoarcs min_y_first y_first]
case fault.sensitivity.dcell_min.z_first -copy -patch sensitivity/dcell_min.patch -expect fail \
    -match {FAIL expect.tcl: the output lacks 'D_base 0.420745 ns \(A fall->Z fall\)'} \
    [sens_twoarcs min_z_first z_first]

# ---- the session's inputs missing or garbled ------------------------------------
case input.sensitivity.netlist_missing -expect fail -match {FAIL sensitivity: imsac__miller: no netlist \S+none.spice} \
    "tclsh flow/sensitivity/session.tcl -definition tests/cases/sensitivity/miller.tcl miller $sens_scratch/none.spice $sens_scratch/none"
case input.sensitivity.ports_differ -expect fail \
    -match {FAIL sensitivity: imsac__twoarcs: \S+netlist.spice has no .subckt imsac__twoarcs with the ports A VGND VNB VPB VPWR Z Y} \
    "tclsh flow/sensitivity/session.tcl -definition tests/cases/sensitivity/twoarcs_z_first.tcl twoarcs tests/cases/sensitivity/twoarcs.spice $sens_scratch/ports"
case input.sensitivity.capacitor_garbled -expect fail \
    -match {FAIL sensitivity: imsac__miller: cannot read the capacitance '2x'} \
    "tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/miller.spice.in $sens_scratch/garbled.spice MILLER=2x && tclsh flow/sensitivity/session.tcl -definition tests/cases/sensitivity/miller.tcl miller $sens_scratch/garbled.spice $sens_scratch/garbled"
case input.sensitivity.definition_garbled -expect fail -match {FAIL sensitivity: \S+definition.tcl has no 'outputs'} \
    "mkdir -p $sens_scratch && echo 'set cell {name imsac__miller ports {A VGND VNB VPB VPWR Y} inputs A}' > $sens_scratch/definition.tcl && tclsh flow/sensitivity/session.tcl -definition $sens_scratch/definition.tcl miller tests/cases/sensitivity/twoarcs.spice $sens_scratch/definition"
case input.sensitivity.wtable_cut_short -expect fail -match {FAIL sensitivity wtable: \S+scores.txt has no 'runs' line: the session did not end} \
    "mkdir -p $sens_scratch/short && head -3 build/sensitivity/ha_1_v1/scores.txt > $sens_scratch/short/scores.txt && tclsh flow/sensitivity/wtable.tcl $sens_scratch/short/scores.txt $sens_scratch/short/wtable.md"

# ---- the arc margin: a run in which an arc moves by half of it fails ------------
# In the Miller case the largest move of an arc is 6.759 ps (D_base
# 242.007 ps), so a margin of 5.59 % holds and one of 5.58 % fails.
proc sens_margin {name} {
    set dir $::sens_scratch/margin/$name
    return "tclsh tests/cases/char/fill.tcl tests/cases/sensitivity/miller.spice.in $dir/full.spice && tclsh flow/sensitivity/session.tcl -definition tests/cases/sensitivity/miller.tcl miller $dir/full.spice $dir/run"
}
case sensitivity.margin.inside -copy -patch sensitivity/margin_inside.patch [sens_margin inside]
case sensitivity.margin.past -copy -patch sensitivity/margin_past.patch -expect fail \
    -match {FAIL sensitivity: cutting \{.+\} moved the arc A \S+->Y \S+ by -?6\.759\d*e-12 s, half the arc margin or more} \
    [sens_margin past]
