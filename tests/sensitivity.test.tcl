# The sensitivity flow (flow/sensitivity/, make sensitivity): the real
# sessions and their check, the Miller acceptance case with its ranking
# test, D_cell on two unequal arcs in both orders, and the session's
# inputs missing or garbled. The netlists and definitions these cases run
# are committed in tests/cases/sensitivity/; outputs go under
# build/tests/sensitivity/.

set sens_scratch build/tests/sensitivity
# The sessions on those committed netlists read nothing that the build makes
# and run on one thread each: they run in copies (-copy), side by side with
# the other copies, rather than one after another in the tree.

# ---- the real flow -------------------------------------------------------------
case report.sensitivity {make sensitivity}
case gate.sensitivity.check {make sensitivity-check}

# ---- the Miller acceptance case (the specification, Acceptance) ----------------
# The buffer of tests/cases/sensitivity/miller.spice.in with its 2 fF
# Miller capacitor between Y and n1, and the same with it halved: each through one session and its W table,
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
case accept.sensitivity.miller -copy [sens_miller $sens_scratch/miller]
# Planted: pair scores with the wrong sign (the specification, Acceptance).
case fault.sensitivity.w_sign -copy -patch sensitivity/w_sign.patch -expect fail \
    -match {FAIL ranking: the pair Y-n1 is not in the W table} \
    [sens_miller $sens_scratch/miller_sign]

# The ranking test's limits, on W tables filled from
# tests/cases/sensitivity/wtable.md.in: the Miller pair first by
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
case sensitivity.dcell.y_first -copy [sens_twoarcs y_first y_first]
case sensitivity.dcell.z_first -copy [sens_twoarcs z_first z_first]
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

# ---- the single-net screen (issue 23) --------------------------------------------
# The case c-screen-order (tests/fixtures/c-screen-order): nine inverters,
# ten nets with coupling of unequal sizes, more than the screen keeps. Its
# S(n) as the case gives them (tests/cases/sensitivity/screen_order_reference.txt).
set screen_count [exec tclsh tech/template.tcl sensitivity_screen_nets]
set screen_values {VGND 25.338 n7 7.575 n4 6.104 n2 3.431 n8 3.399 n6 1.840 n3 1.609 n1 0.964 n5 0.445 Y 0.086}
set screen_kept {VGND n7 n4 n2 n8 n6 n3}
set screen_least {Y n5 n1 n3 n6 n8 n2}
proc screen_order {values order} {
    return [expr {$order eq "forward" ? $values : [lreverse [lmap {n s} $values {list $n $s}]]}]
}
# weights::screen on those S(n), largest first and least first: the seven
# of largest S(n) either way; the planted screen that keeps the least fails
# both. Only positive S(n) are kept: 0.0001 ps is, 0 and below are not.
foreach order {forward reverse} {
    set values [concat {*}[screen_order $screen_values $order]]
    case sensitivity.screen.$order \
        "tclsh tests/cases/sensitivity/screen.tcl $screen_count '$screen_kept' $values"
    case fault.sensitivity.screen_least.$order -copy -patch sensitivity/screen_least.patch -expect fail \
        -match "FAIL screen: \\{$screen_least\\} screened" \
        "tclsh tests/cases/sensitivity/screen.tcl $screen_count '$screen_kept' $values"
}
case sensitivity.screen.positive_only \
    "tclsh tests/cases/sensitivity/screen.tcl $screen_count a a 0.0001 b 0 c -0.5"

# The screen check (flow/sensitivity/check.tcl screen, which make
# sensitivity-check runs on every variant) on scores files that
# tests/cases/sensitivity/screen_scores.tcl writes from those S(n), the
# net lines in either order: the right subset holds;
# the least kept fails; a net left out 0.0001 ps above the least kept fails
# and one equal to it holds; six nets, a net of S 0 kept, and a net that
# has no S(n) fail.
proc screen_check {name order screened values} {
    set out $::sens_scratch/screen/$name.txt
    return "tclsh tests/cases/sensitivity/screen_scores.tcl $out $order '$screened' $values &&
        tclsh flow/sensitivity/check.tcl screen $out"
}
set near [string map {n1 0.964} $screen_values]
foreach order {forward reverse} {
    case sensitivity.screen_check.largest.$order [screen_check largest_$order $order $screen_kept $screen_values]
    case sensitivity.screen_check.least.$order -expect fail \
        -match {FAIL sensitivity-check imsac__chk9 screen: the net VGND \(S 25.3380 ps\) is left out, above the screened net Y \(S 0.0860 ps\)} \
        [screen_check least_$order $order $screen_least $screen_values]
    case sensitivity.screen_check.past.$order -expect fail \
        -match {FAIL sensitivity-check imsac__chk9 screen: the net n1 \(S 1.6091 ps\) is left out, above the screened net n3 \(S 1.6090 ps\)} \
        [screen_check past_$order $order $screen_kept [string map {"n3 1.609" "n3 1.6090" "n1 0.964" "n1 1.6091"} $screen_values]]
    case sensitivity.screen_check.equal.$order \
        [screen_check equal_$order $order $screen_kept [string map {"n1 0.964" "n1 1.609"} $screen_values]]
}
case sensitivity.screen_check.six -expect fail \
    -match {FAIL sensitivity-check imsac__chk9 screen: 6 distinct nets screened \(\{VGND n7 n4 n2 n8 n6\}\), not 7} \
    [screen_check six forward [lrange $screen_kept 0 5] $screen_values]
case sensitivity.screen_check.zero_kept -expect fail \
    -match {FAIL sensitivity-check imsac__chk9 screen: the screened net Y has S\(n\) 0.0000 ps, not positive} \
    [screen_check zero_kept forward [lreplace $screen_kept end end Y] [string map {"Y 0.086" "Y 0"} $screen_values]]
case sensitivity.screen_check.unknown_net -expect fail \
    -match {FAIL sensitivity-check imsac__chk9 screen: the screened net n9 has no S\(n\)} \
    [screen_check unknown_net forward [lreplace $screen_kept end end n9] $screen_values]
# The real sessions' scores with the screened line rewritten to the nets of
# least S(n), as the planted screen would write it: the check fails.
case sensitivity.screen_check.real_least -expect fail \
    -match {FAIL sensitivity-check imsac__fa_mirror_1_v1 screen: the net \S+ \(S [0-9.]+ ps\) is left out, above the screened net} \
    "make build/sensitivity/fa_mirror_1_v1/scores.txt && mkdir -p $sens_scratch/screen &&
     tclsh tests/cases/sensitivity/screen_least.tcl build/sensitivity/fa_mirror_1_v1/scores.txt $sens_scratch/screen/real_least.txt &&
     tclsh flow/sensitivity/check.tcl screen $sens_scratch/screen/real_least.txt"

# The flow on the case c-screen-order: its session, the screen check, and
# D_base, every S(n) and the subset against the case's figures (D_base
# within study_check_abs_time, S(n) within sensitivity_check_abs_ps); with
# the planted screen the check fails.
proc screen_fixture {dir} {
    return "tclsh flow/sensitivity/session.tcl -definition tests/fixtures/c-screen-order/definition.tcl chk9 tests/fixtures/c-screen-order/netlist.spice $dir &&
        tclsh flow/sensitivity/check.tcl screen $dir/scores.txt &&
        tclsh tests/cases/sensitivity/screen_reference.tcl $dir/scores.txt tests/cases/sensitivity/screen_order_reference.txt"
}
case fixture.c_screen_order -copy [screen_fixture $sens_scratch/screen_order]
case fault.sensitivity.screen_least.fixture -copy -patch sensitivity/screen_least.patch -expect fail \
    -match {FAIL sensitivity-check imsac__chk9 screen: the net VGND \(S 25.33\d\d ps\) is left out, above the screened net Y \(S 0.08\d\d ps\)} \
    [screen_fixture $sens_scratch/screen_order_least]
