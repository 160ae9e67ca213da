# The sensitivity flow's check (flow/sensitivity/check.tcl, make
# sensitivity-check): its `judge` and `cut` steps on synthetic inputs from
# tests/cases/sensitivity/check/ (filled by tests/cases/char/fill.tcl),
# written under build/tests/sensitivity_check/. Two variants of one base,
# fa_mirror_1_v1 and fa_mirror_1_v2, each with a session folder (scores,
# netlist), the bench's log on the re-simulation's extraction and on its
# copy with the top pair cut, and that extraction.
#
# Unless a case says otherwise: v1's session gives D_base 500 ps on arc
# B->SUM negative_unate cell_rise and S 3.36 ps for its top pair B-cbar;
# its bench 500 ps, and 496.64 ps with B-cbar cut (S 3.36 ps). v2's session
# gives 502 ps and S(B-cbar) 3.0 ps; its bench 502 ps and 499 ps. From v1's
# W table (W 4 for B-cbar, 3 for cbar-sbar and A-sbar) the W scores are
# 3.2 (v1: 0.5, 0.1, 0.3 fF) and 3.6 (v2: B-cbar 0.6 fF) in both the
# sessions' and the re-simulation's extractions.

set sens_check_scratch build/tests/sensitivity_check
set sens_check_cases tests/cases/sensitivity/check

# A fixed string as a regular expression for -match.
proc sens_check_literal {text} {
    return [regsub -all {[][{}()*+?.\\^$|]} $text {\\&}]
}

# The files of one case: each tag's template, its output and its fill values
# (FILES, in the case's folder), before the case's own values are added.
proc sens_check_files {} {
    return {
        SV1 scores.txt.in  sessions/fa_mirror_1_v1/scores.txt   {}
        NV1 netlist.spice.in sessions/fa_mirror_1_v1/netlist.spice {}
        BV1 bench.log.in   v1.base.log                          {}
        CV1 bench.log.in   v1.cut.log                           {D=4.9664e-10}
        RV1 netlist.spice.in v1.resim.spice                     {}
        SV2 scores.txt.in  sessions/fa_mirror_1_v2/scores.txt   {CELL=fa_mirror_1_v2 BASE=5.02e-10 S1=3.0e-12}
        NV2 netlist.spice.in sessions/fa_mirror_1_v2/netlist.spice {CELL=fa_mirror_1_v2 BC=0.6}
        BV2 bench.log.in   v2.base.log                          {D=5.02e-10}
        CV2 bench.log.in   v2.cut.log                           {D=4.99e-10}
        RV2 netlist.spice.in v2.resim.spice                     {CELL=fa_mirror_1_v2 BC=0.6}
    }
}

# The judge on the two variants. VALUES: a dict from a file's tag to fill
# values added to its own; EDIT: shell commands run after the fill, with %D
# for the case's folder.
proc sens_check_judge {name values {edit {}}} {
    set dir $::sens_check_scratch/$name
    set command "rm -rf $dir"
    foreach {tag template out own} [sens_check_files] {
        set given $own
        if {[dict exists $values $tag]} {
            lappend given {*}[dict get $values $tag]
        }
        append command " && tclsh tests/cases/char/fill.tcl $::sens_check_cases/$template $dir/$out"
        foreach value $given {
            append command " '$value'"
        }
    }
    if {$edit ne ""} {
        append command " && [string map [list %D $dir] $edit]"
    }
    append command " && tclsh flow/sensitivity/check.tcl judge $dir/sessions"
    foreach variant {fa_mirror_1_v1 fa_mirror_1_v2} short {v1 v2} {
        append command " $variant $dir/$short.base.log $dir/$short.cut.log $dir/$short.resim.spice"
    }
    return $command
}

proc sens_check_case {name expect match values {edit {}}} {
    if {$expect eq "pass"} {
        case sensitivity.check.$name [sens_check_judge $name $values $edit]
    } else {
        case sensitivity.check.$name -expect fail -match [sens_check_literal $match] \
            [sens_check_judge $name $values $edit]
    }
}

# ---- both variants as the bench gives them ------------------------------------
sens_check_case pass pass {} {}
# The bench's second load is the one whose D_cell the check reads: a bench
# at 17.2 fF, not the session's 0.0171 pF, is refused.
case sensitivity.check.bench_load_other -copy -patch study/dcell_bench_load.patch -expect fail \
    -match {FAIL sensitivity-check imsac__fa_mirror_1_v1: bench \S+dcell.sp runs transition 0.1225 ns and load cl2 0.0172 pF, the session's are 0.1225 ns and 0.0171 pF} \
    [sens_check_judge bench_load_other {}]

# ---- D_base within study_check_abs_time (0.5 ps) of the bench's D_cell --------
# The session 0.6 ps above and below the bench, one variant at a time while
# the other holds; 0.4 ps inside on each side passes.
set d_over "FAIL sensitivity-check imsac__fa_mirror_1_v%s: D_base %s ps, the bench's D_cell %s ps, difference 0.6000 > limit 0.5000 ps"
sens_check_case d_base_above fail [format $d_over 1 500.6000 500.0000] {SV1 BASE=5.006e-10}
sens_check_case d_base_below fail [format $d_over 1 499.4000 500.0000] {SV1 BASE=4.994e-10}
sens_check_case d_base_v2_above fail [format $d_over 2 502.6000 502.0000] {SV2 BASE=5.026e-10}
sens_check_case d_base_v2_below fail [format $d_over 2 501.4000 502.0000] {SV2 BASE=5.014e-10}
sens_check_case d_base_inside_above pass {} {SV1 BASE=5.004e-10}
sens_check_case d_base_inside_below pass {} {SV1 BASE=4.996e-10}

# ---- S of the top pair within sensitivity_check_abs_ps (0.02 ps), one sign ----
# The session's S 0.022 ps above and below the bench's 3.36 ps; 0.018 ps
# inside on each side passes.
set s_over "FAIL sensitivity-check imsac__fa_mirror_1_v1: S(B-cbar) %s ps, the bench's 3.3600 ps, difference 0.0220 (limit 0.0200 ps, one sign)"
sens_check_case s_above fail [format $s_over 3.3820] {SV1 S1=3.382e-12}
sens_check_case s_below fail [format $s_over 3.3380] {SV1 S1=3.338e-12}
sens_check_case s_inside_above pass {} {SV1 S1=3.378e-12}
sens_check_case s_inside_below pass {} {SV1 S1=3.342e-12}
# v2 past the limit through its cut bench (S 3.0 ps, the bench's 2.978 ps).
sens_check_case s_v2_bench_below fail \
    {FAIL sensitivity-check imsac__fa_mirror_1_v2: S(B-cbar) 3.0000 ps, the bench's 2.9780 ps, difference 0.0220 (limit 0.0200 ps, one sign)} \
    {CV2 D=4.99022e-10}
# The sign: S 0.008 ps in the session (its other pairs less), the bench's
# -0.008 ps or 0, within the limit but not of one sign; 0.008 ps passes.
set small {SV1 {S1=8.0e-15 S2=5.0e-15 S3=2.0e-15}}
sens_check_case s_opposite_sign fail \
    {FAIL sensitivity-check imsac__fa_mirror_1_v1: S(B-cbar) 0.0080 ps, the bench's -0.0080 ps, difference 0.0160 (limit 0.0200 ps, one sign)} \
    [concat $small {CV1 D=5.00008e-10}]
sens_check_case s_bench_zero fail \
    {FAIL sensitivity-check imsac__fa_mirror_1_v1: S(B-cbar) 0.0080 ps, the bench's 0.0000 ps, difference 0.0080 (limit 0.0200 ps, one sign)} \
    [concat $small {CV1 D=5.0e-10}]
sens_check_case s_same_sign_small pass {} [concat $small {CV1 D=4.99992e-10}]
# The top pair is the pair of greatest S, in either order of the scores'
# lines: cbar-sbar (the second line) at 3.36 ps passes against the bench's
# 3.36 ps, and at 3.382 ps above B-cbar's 3.36 ps it is the one judged.
sens_check_case top_second_line pass {} {SV1 {S1=5.0e-13 S2=3.36e-12}}
sens_check_case top_second_line_past fail \
    {FAIL sensitivity-check imsac__fa_mirror_1_v1: S(cbar-sbar) 3.3820 ps, the bench's 3.3600 ps, difference 0.0220 (limit 0.0200 ps, one sign)} \
    {SV1 S2=3.382e-12}

# ---- the session's worst arc: the bench's worst, to within 0.5 ps -------------
# The session names A->SUM's arc, 0.6 ps below the bench's worst B->SUM
# (fails) or 0.4 ps below (passes); the other way round, the session names
# B->SUM while the bench's worst is A->SUM.
set a_arc {ARC=A fall->SUM rise when B&!CIN}
set arc_below "FAIL sensitivity-check imsac__fa_mirror_1_v1: the session's worst arc is '%s', whose bench delay is 0.6000 ps below the bench's worst '%s' (limit 0.5000 ps)"
sens_check_case arc_session_a_past fail \
    [format $arc_below {A->SUM negative_unate cell_rise} {B->SUM negative_unate cell_rise}] \
    [list SV1 [list $a_arc] BV1 OD=4.994e-10]
sens_check_case arc_session_a_inside pass {} [list SV1 [list $a_arc] BV1 OD=4.996e-10]
sens_check_case arc_bench_a_past fail \
    [format $arc_below {B->SUM negative_unate cell_rise} {A->SUM negative_unate cell_rise}] \
    {BV1 {W=A->SUM O=B->SUM OD=4.994e-10}}
sens_check_case arc_bench_a_inside pass {} {BV1 {W=A->SUM O=B->SUM OD=4.996e-10}}
# The session's arc 10 ps below the bench's worst (the bench's A->SUM at
# 490 ps).
sens_check_case arc_session_a_far fail \
    [string map {0.6000 10.0000} [format $arc_below {A->SUM negative_unate cell_rise} {B->SUM negative_unate cell_rise}]] \
    [list SV1 [list $a_arc]]
# An arc the bench printed no delay of: another output, the other sense.
set no_arc "FAIL sensitivity-check imsac__fa_mirror_1_v1: the session's worst arc is '%s', of which the bench printed no delay (its worst is 'B->SUM negative_unate cell_rise')"
sens_check_case arc_other_output fail [format $no_arc {CIN->COUT positive_unate cell_rise}] \
    {SV1 {{ARC=CIN rise->COUT rise when A&!B}}}
sens_check_case arc_other_sense fail [format $no_arc {B->SUM positive_unate cell_rise}] \
    {SV1 {{ARC=B rise->SUM rise when A&CIN}}}
sens_check_case arc_garbled fail \
    {FAIL sensitivity-check imsac__fa_mirror_1_v1: cannot read the session's arc 'B to SUM'} \
    {SV1 {{ARC=B to SUM}}}

# ---- W scores within sensitivity_check_rel_score (1 %), in one order ----------
# v1's B-cbar coupling in the re-simulation's extraction changed: 0.509 fF
# (W score 3.236, 1.1 % above the session's 3.2) and 0.491 fF (3.164, 1.1 %
# below) fail; 0.507 fF (3.228) and 0.493 fF (3.172), 0.9 % off, pass.
set w_over "FAIL sensitivity-check imsac__fa_mirror_1_v1: W score 3.2000 from the session's extraction, %s from the re-simulation's, more than 1.0 %% apart"
sens_check_case w_above fail [format $w_over 3.2360] {RV1 BC=0.509}
sens_check_case w_below fail [format $w_over 3.1640] {RV1 BC=0.491}
sens_check_case w_inside_above pass {} {RV1 BC=0.507}
sens_check_case w_inside_below pass {} {RV1 BC=0.493}
# The two variants' order: each score within 1 % of its own, the order
# differs, each way round; the same order that close passes.
sens_check_case w_order_v1_lower_in_session fail \
    {FAIL sensitivity-check imsac__fa_mirror_1: the W scores' order differs: imsac__fa_mirror_1_v1 3.2000, imsac__fa_mirror_1_v2 3.2200 against 3.2250, 3.2100 from the re-simulation's extraction} \
    {NV2 BC=0.505 RV1 BC=0.50625 RV2 BC=0.5025}
sens_check_case w_order_v1_higher_in_session fail \
    {FAIL sensitivity-check imsac__fa_mirror_1: the W scores' order differs: imsac__fa_mirror_1_v1 3.2250, imsac__fa_mirror_1_v2 3.2100 against 3.2000, 3.2200 from the re-simulation's extraction} \
    {NV1 BC=0.50625 NV2 BC=0.5025 RV1 BC=0.5 RV2 BC=0.505}
sens_check_case w_order_same_close pass {} {NV2 BC=0.505 RV1 BC=0.5025 RV2 BC=0.50625}

# ---- inputs removed or garbled ------------------------------------------------
set at $sens_check_scratch
sens_check_case base_log_missing fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: ngspice log $at/base_log_missing/v1.base.log is missing" \
    {} {rm %D/v1.base.log}
sens_check_case cut_log_missing fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: ngspice log $at/cut_log_missing/v2.cut.log is missing" \
    {} {rm %D/v2.cut.log}
sens_check_case log_ngspice_error fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_ngspice_error/v1.cut.log: ngspice reported: Error: measure sf18 failed" \
    {} {echo 'Error: measure sf18 failed' >> %D/v1.cut.log}
sens_check_case log_no_dcell fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_no_dcell/v1.base.log has no line 'DCELL cl2 SECONDS of N delays'" \
    {} {sed -i '/^DCELL cl2/d' %D/v1.base.log}
sens_check_case log_dcell_garbled fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_dcell_garbled/v1.base.log has no line 'DCELL cl2 SECONDS of N delays'" \
    {BV1 D=5.0e-10x}
sens_check_case log_no_dcell_arc fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: $at/log_no_dcell_arc/v2.cut.log names no arc of its D_cell 4.99e-10 s" \
    {} {sed -i '/^ARC cl2 sf18/d' %D/v2.cut.log}
sens_check_case log_arc_garbled fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_arc_garbled/v1.base.log: cannot read the delay of 'ARC cl2 sf14 A->SUM negative_unate cell_rise 4.9e-10x'" \
    {BV1 OD=4.9e-10x}
sens_check_case log_wrong_temperature fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_wrong_temperature/v1.base.log: ngspice ran at deck_temperature '100.0', the corner's name gives 25" \
    {BV1 TEMP=1.000000e+02}
sens_check_case log_wrong_supply fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: $at/log_wrong_supply/v2.cut.log: ngspice ran at deck_supply '1.6', the corner's name gives 1.8" \
    {CV2 SUPPLY=1.600000e+00}
sens_check_case log_no_supply fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/log_no_supply/v1.cut.log: ngspice ran at deck_supply '', the corner's name gives 1.8" \
    {} {sed -i '/^deck_supply/d' %D/v1.cut.log}
sens_check_case scores_missing fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: $at/scores_missing/sessions/fa_mirror_1_v2/scores.txt is missing" \
    {} {rm %D/sessions/fa_mirror_1_v2/scores.txt}
sens_check_case scores_no_runs fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/scores_no_runs/sessions/fa_mirror_1_v1/scores.txt has no 'runs' line: the session did not end" \
    {} {sed -i '/^runs /d' %D/sessions/fa_mirror_1_v1/scores.txt}
# The session stopped in the middle of a line.
sens_check_case scores_cut_in_line fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/scores_cut_in_line/sessions/fa_mirror_1_v1/scores.txt line 12: no number S in 'pair A B caps 1 C 9.0e-16 D 5.0'" \
    {} {f=%D/sessions/fa_mirror_1_v1/scores.txt && head -n 11 $f > $f.part && printf 'pair A B caps 1 C 9.0e-16 D 5.0' >> $f.part && mv $f.part $f}
sens_check_case scores_other_cell fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: $at/scores_other_cell/sessions/fa_mirror_1_v2/scores.txt holds the scores of imsac__fa_mirror_1_v1" \
    {SV2 CELL=fa_mirror_1_v1}
sens_check_case scores_no_positive fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/scores_no_positive/sessions/fa_mirror_1_v1/scores.txt has no pair of positive S" \
    {SV1 {S1=0.0 S2=-1.0e-13 S3=0.0}}
sens_check_case resim_netlist_missing fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: couldn't open \"$at/resim_netlist_missing/v1.resim.spice\": no such file or directory" \
    {} {rm %D/v1.resim.spice}
sens_check_case session_netlist_missing fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: couldn't open \"$at/session_netlist_missing/sessions/fa_mirror_1_v2/netlist.spice\": no such file or directory" \
    {} {rm %D/sessions/fa_mirror_1_v2/netlist.spice}
sens_check_case resim_netlist_ports fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: $at/resim_netlist_ports/v1.resim.spice has no .subckt imsac__fa_mirror_1_v1 with the ports A B CIN VGND VNB VPB VPWR COUT SUM" \
    {} {sed -i 's/ COUT SUM$/ SUM COUT/' %D/v1.resim.spice}
sens_check_case resim_netlist_other_cell fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v2: $at/resim_netlist_other_cell/v2.resim.spice has no .subckt imsac__fa_mirror_1_v2 with the ports A B CIN VGND VNB VPB VPWR COUT SUM" \
    {RV2 CELL=fa_mirror_1_v1}
sens_check_case resim_netlist_capacitor_garbled fail \
    "FAIL sensitivity-check imsac__fa_mirror_1_v1: cannot read the capacitance '0.5xf' (unit 'xf')" \
    {RV1 BC=0.5x}
# A row that is no variant.
foreach {what cell message} {library_cell inv_1 {not a variant} no_cell nokit_cell {not a variant}} {
    set dir $sens_check_scratch/row_$what
    case sensitivity.check.row_$what -expect fail \
        -match [sens_check_literal "FAIL sensitivity-check imsac__$cell: $message"] \
        "[sens_check_judge row_$what {}] $cell $dir/v1.base.log $dir/v1.cut.log $dir/v1.resim.spice"
}

# ---- cut: exactly the top pair's capacitors, scaled by 1 - eta (0.9) ---------
# tests/cases/sensitivity/check/cut.spice holds three B-cbar capacitors
# (both node orders, one with a comment), two cbar-sbar, and others of B,
# cbar and sbar; the expected copies are committed files in
# tests/cases/sensitivity/check/
proc sens_check_cut {name scores_values {netlist_edit {}}} {
    set dir $::sens_check_scratch/$name
    set command "rm -rf $dir && tclsh tests/cases/char/fill.tcl $::sens_check_cases/scores.txt.in $dir/scores.txt"
    foreach value $scores_values {
        append command " '$value'"
    }
    append command " && cp $::sens_check_cases/cut.spice $dir/netlist.spice"
    if {$netlist_edit ne ""} {
        append command " && [string map [list %D $dir] $netlist_edit]"
    }
    append command " && tclsh flow/sensitivity/check.tcl cut $dir/scores.txt $dir/netlist.spice $dir/cut.spice"
    return $command
}
case sensitivity.check.cut_b_cbar \
    "[sens_check_cut cut_b_cbar {}] && diff $sens_check_cases/cut_b_cbar.expected.spice $sens_check_scratch/cut_b_cbar/cut.spice"
# The top pair on the second line of the scores.
case sensitivity.check.cut_cbar_sbar \
    "[sens_check_cut cut_cbar_sbar {S1=5.0e-13 S2=3.36e-12}] && diff $sens_check_cases/cut_cbar_sbar.expected.spice $sens_check_scratch/cut_cbar_sbar/cut.spice"
case sensitivity.check.cut_no_capacitor -expect fail \
    -match [sens_check_literal "FAIL sensitivity-check cut: $at/cut_no_capacitor/netlist.spice has no capacitor between B and cbar"] \
    [sens_check_cut cut_no_capacitor {} {sed -i -e '/^C[026] /d' %D/netlist.spice}]
case sensitivity.check.cut_capacitor_unreadable -expect fail \
    -match [sens_check_literal "FAIL sensitivity-check cut: $at/cut_capacitor_unreadable/netlist.spice: cannot read the capacitor line 'C2 cbar B 1.0e-16'"] \
    [sens_check_cut cut_capacitor_unreadable {} {sed -i -e 's/^C2 cbar B 0.1f$/C2 cbar B 1.0e-16/' %D/netlist.spice}]
case sensitivity.check.cut_netlist_missing -expect fail \
    -match [sens_check_literal "FAIL sensitivity-check cut: Cannot read file \"$at/cut_netlist_missing/netlist.spice\", does not exist"] \
    [sens_check_cut cut_netlist_missing {} {rm %D/netlist.spice}]
case sensitivity.check.cut_scores_no_runs -expect fail \
    -match [sens_check_literal "FAIL sensitivity-check cut: $at/cut_scores_no_runs/scores.txt has no 'runs' line: the session did not end"] \
    [sens_check_cut cut_scores_no_runs {} {sed -i '/^runs /d' %D/scores.txt}]
case sensitivity.check.cut_no_positive -expect fail \
    -match [sens_check_literal "FAIL sensitivity-check cut: $at/cut_no_positive/scores.txt has no pair of positive S"] \
    [sens_check_cut cut_no_positive {S1=0.0 S2=-1.0e-13 S3=0.0}]
