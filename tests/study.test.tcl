# The study table (flow/study/table.tcl) and the area-optimal site count
# (flow/study/bound.tcl). Synthetic Liberty files come from
# tests/cases/study/study.lib.in (filled by tests/cases/char/fill.tcl) and
# are written under build/tests/study/; both corners read the same file.

set study_scratch build/tests/study

# Run the table on the synthetic Liberty filled with VALUES and the
# sessions filled from tests/cases/study/scores.txt.in and netlist.spice.in
# (each variant's coupling between B and cbar: COUPLINGS, v1's and v2's;
# equal by default, so that the W scores tie and D_cell decides); when
# EXPECTED (a fixed string) is given, the printed table must hold it.
proc study_run {name values {expected ""} {couplings {0.67f 0.67f}}} {
    set lib $::study_scratch/$name.lib
    set sens $::study_scratch/$name.sens
    set command "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $lib $values"
    foreach variant {fa_mirror_1_v1 fa_mirror_1_v2} coupling $couplings {
        append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/scores.txt.in $sens/$variant/scores.txt CELL=imsac__$variant"
        append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/netlist.spice.in $sens/$variant/netlist.spice CELL=imsac__$variant CB=$coupling"
    }
    append command " && tclsh flow/study/table.tcl -sensitivity $sens $::study_scratch/$name.md tt_025C_1v80=$lib ss_100C_1v60=$lib -- fa_mirror_1_v1 fa_mirror_1_v2"
    append command " > $::study_scratch/$name.out; status=\$?; cat $::study_scratch/$name.out; test \$status -eq 0 || exit \$status"
    if {$expected ne ""} {
        append command " && tclsh tests/cases/study/expect.tcl $::study_scratch/$name.out '$expected'"
    }
    return $command
}

# ---- the real table ----------------------------------------------------------
case report.study {make study}

# ---- D_cell: the largest delay over arcs, the arc named, both orders ---------
# The table on the synthetic Liberty, then the study's check against bench
# logs that give each variant's worst delay and arc at 0.0171 pF (V1, V2:
# {seconds arc}); at 0.002924 pF every entry is 0.05 ns and the table keeps
# the first arc, A->SUM positive_unate cell_rise. With the min-for-max
# patch the table takes the least entry, and the check refuses it.
proc study_dcell_check {name values v1 v2} {
    set dir $::study_scratch/dcell/$name
    set command [study_run $name $values]
    set arguments ""
    foreach variant {fa_mirror_1_v1 fa_mirror_1_v2} worst [list $v1 $v2] {
        lassign $worst seconds related sense edge
        foreach corner {tt_025C_1v80 ss_100C_1v60} conditions {{} {TEMP=100 SUPPLY=1.6}} {
            append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/$variant.$corner.txt $conditions"
            append command " D1=5.0e-11 'W1=A->SUM' S1=positive_unate E1=cell_rise D2=$seconds 'W2=$related' S2=$sense E2=$edge"
            append arguments " $corner $variant $dir/$variant.$corner.txt"
        }
    }
    append command " && tclsh flow/study/check.tcl $::study_scratch/$name.md$arguments"
    return $command
}
set v2_worst {4.0e-10 A->SUM positive_unate cell_rise}
case study.dcell.first_larger [study_dcell_check first_larger {V1A=0.30 V1B=0.20} {3.0e-10 A->SUM positive_unate cell_rise} $v2_worst]
case study.dcell.second_larger [study_dcell_check second_larger {V1A=0.20 V1B=0.30} {3.0e-10 B->SUM negative_unate cell_rise} $v2_worst]
case fault.study.worst_min.first_larger -copy -patch sensitivity/dcell_min.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: the table names arc 'A->SUM positive_unate cell_fall', whose bench delay 0.20000 ns is 0.10000 ns below the bench's worst 'A->SUM positive_unate cell_rise'} \
    [study_dcell_check first_larger {V1A=0.30 V1B=0.20} {3.0e-10 A->SUM positive_unate cell_rise} $v2_worst]
case fault.study.worst_min.second_larger -copy -patch sensitivity/dcell_min.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: the table names arc 'A->SUM positive_unate cell_fall', whose bench delay 0.20000 ns is 0.10000 ns below the bench's worst 'B->SUM negative_unate cell_rise'} \
    [study_dcell_check second_larger {V1A=0.20 V1B=0.30} {3.0e-10 B->SUM negative_unate cell_rise} $v2_worst]
# The same patch through the gate on the tree's data: the table's least
# arc (a CIN arc) against the bench's worst.
case fault.study.worst_min.tree -copy -patch sensitivity/dcell_min.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: table 0\.\d+ ns, bench 0\.\d+ ns, difference 0\.\d+ > limit 0\.00050} \
    {make study-check}

# ---- the pick: fewest sites, then the least W score, then the lower D_cell ----
# ---- at tt and the larger load ---------------------------------------------------
# Equal W scores: D_cell decides, each way round.
case study.pick.v1_faster [study_run v1_faster {V1A=0.30 V2A=0.40} {pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1}]
case study.pick.v2_faster -expect fail \
    -match {FAIL study: imsac__fa_mirror_1 is drawn as fa_mirror_1_v1, but the pick is fa_mirror_1_v2} \
    [study_run v2_faster {V1A=0.30 V2A=0.29}]
# Unequal W scores (4 x 0.67 and 4 x 0.66 fF, each way round) decide
# against D_cell.
case study.pick.v1_less_w [study_run v1_less_w {V1A=0.30 V2A=0.29} \
    {pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (16), then the least W score (2.6400} {0.66f 0.67f}]
case study.pick.v2_less_w -expect fail \
    -match {FAIL study: imsac__fa_mirror_1 is drawn as fa_mirror_1_v1, but the pick is fa_mirror_1_v2 \(fewest sites \(16\), then the least W score \(2.6400, under imsac__fa_mirror_1_v1's W\)\)} \
    [study_run v2_less_w {V1A=0.30 V2A=0.40} {} {0.67f 0.66f}]
# Fewer sites win over a larger W score.
case study.pick.v2_fewer_sites -copy -patch study/v2_15_sites.patch -expect fail \
    -match {FAIL study: imsac__fa_mirror_1 is drawn as fa_mirror_1_v1, but the pick is fa_mirror_1_v2 \(fewest sites \(15\)} \
    [study_run v2_fewer_sites {V1A=0.30 V2A=0.40} {} {0.66f 0.67f}]
case input.study.sensitivity_missing -expect fail -match {FAIL study: no -sensitivity folder: the pick among equal sites needs the W scores} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/nosens.lib && tclsh flow/study/table.tcl $study_scratch/nosens.md tt_025C_1v80=$study_scratch/nosens.lib ss_100C_1v60=$study_scratch/nosens.lib -- fa_mirror_1_v1 fa_mirror_1_v2"
case input.study.scores_missing -expect fail -match {FAIL study: sensitivity: \S+fa_mirror_1_v2/scores.txt is missing} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/nosc.lib && tclsh tests/cases/char/fill.tcl tests/cases/study/scores.txt.in $study_scratch/nosc/fa_mirror_1_v1/scores.txt && tclsh tests/cases/char/fill.tcl tests/cases/study/netlist.spice.in $study_scratch/nosc/fa_mirror_1_v1/netlist.spice && tclsh flow/study/table.tcl -sensitivity $study_scratch/nosc $study_scratch/nosc.md tt_025C_1v80=$study_scratch/nosc.lib ss_100C_1v60=$study_scratch/nosc.lib -- fa_mirror_1_v1 fa_mirror_1_v2"

# ---- the area-optimal site count: at, one over, one under ----------------------
case study.bound.at -copy -patch study/v1_15_sites.patch \
    [study_run at {} {| imsac__fa_mirror_1_v1 | 15 | 23.9760 | 15 | yes |}]
# One over: the tree itself, where v1 is drawn at 16 sites.
case study.bound.one_over \
    [study_run one_over {} {MISS study imsac__fa_mirror_1_v1: 16 sites, the area-optimal site count is 15}]
case study.bound.one_under -copy -patch study/v1_14_sites.patch -expect fail \
    -match {FAIL study: imsac__fa_mirror_1_v1 has 14 sites, fewer than its area-optimal bound 15} \
    [study_run one_under {}]
case bound.fa_mirror_1 {tclsh flow/study/bound.tcl fa_mirror_1 | tee /dev/stderr | grep -qx 'bound imsac__fa_mirror_1 15'}
case bound.ha_1 {tclsh flow/study/bound.tcl ha_1 | tee /dev/stderr | grep -qx 'bound imsac__ha_1 10'}
case bound.fa_tg_1 {tclsh flow/study/bound.tcl fa_tg_1 | tee /dev/stderr | grep -qx 'bound imsac__fa_tg_1 15'}
case bound.inv_1 {tclsh flow/study/bound.tcl inv_1 | tee /dev/stderr | grep -qx 'bound imsac__inv_1 2'}
case bound.unbalanced -copy -patch study/cdl_pfet_removed.patch -expect fail \
    -match {FAIL bound fa_mirror_1: bound: \S+ holds 14 nfets and 13 pfets} \
    {tclsh flow/study/bound.tcl fa_mirror_1}
case bound.no_cell -expect fail -match {FAIL bound nokit_cell: cells: no definition} \
    {tclsh flow/study/bound.tcl nokit_cell}

# ---- inputs missing or garbled --------------------------------------------------
case input.study.corner_missing -expect fail -match {FAIL study: no Liberty file for corner ss_100C_1v60} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/one.lib && tclsh flow/study/table.tcl -table-only $study_scratch/one.md tt_025C_1v80=$study_scratch/one.lib -- fa_mirror_1_v1"
case input.study.garbled -expect fail -match {FAIL study: tt_025C_1v80: \S+ line 1: cannot parse} \
    "mkdir -p $study_scratch && echo 'library ( \[' > $study_scratch/garbled.lib && tclsh flow/study/table.tcl -table-only $study_scratch/g.md tt_025C_1v80=$study_scratch/garbled.lib ss_100C_1v60=$study_scratch/garbled.lib -- fa_mirror_1_v1"
case input.study.cell_missing -expect fail -match {FAIL study: tt_025C_1v80: .*has 0 groups cell\(imsac__fa_mirror_1_v2\)} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/nov2.lib && sed -i 's/imsac__fa_mirror_1_v2/imsac__other/' $study_scratch/nov2.lib && tclsh flow/study/table.tcl -table-only $study_scratch/nov2.md tt_025C_1v80=$study_scratch/nov2.lib ss_100C_1v60=$study_scratch/nov2.lib -- fa_mirror_1_v1 fa_mirror_1_v2"
case input.study.load_missing -expect fail -match {FAIL study: tt_025C_1v80: imsac__fa_mirror_1_v1 A->SUM cell_rise index_2 has no point 0.0171} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/load.lib && sed -i 's/0.002924, 0.0171/0.002924, 0.0172/' $study_scratch/load.lib && tclsh flow/study/table.tcl -table-only $study_scratch/load.md tt_025C_1v80=$study_scratch/load.lib ss_100C_1v60=$study_scratch/load.lib -- fa_mirror_1_v1 fa_mirror_1_v2"
case input.study.not_a_variant -expect fail -match {FAIL study: inv_1 is not a variant} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $study_scratch/nv.lib && tclsh flow/study/table.tcl -table-only $study_scratch/nv.md tt_025C_1v80=$study_scratch/nv.lib ss_100C_1v60=$study_scratch/nv.lib -- inv_1"

# ---- study-check: each D_cell, its arc, and each difference between the ------
# ---- variants of a base within study_check_abs_time (0.5 ps) of the bench -----
case gate.study.check {make study-check}

# A table and the two corners' bench outputs filled with the given values;
# the bench gives 0.4 and 0.5 ns at tt, 0.6 and 0.7 ns at ss unless told.
proc study_check_case {name expect match table_values {tt_values {}} {ss_values {}}} {
    set dir $::study_scratch/check/$name
    set command "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $dir/table.md $table_values"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/tt.txt $tt_values"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/ss.txt TEMP=100 SUPPLY=1.6 D1=6.0e-10 D2=7.0e-10 $ss_values"
    append command " && tclsh flow/study/check.tcl $dir/table.md tt_025C_1v80 fa_mirror_1_v1 $dir/tt.txt ss_100C_1v60 fa_mirror_1_v1 $dir/ss.txt"
    if {$expect eq "pass"} {
        case study.check.$name $command
    } else {
        case study.check.$name -expect fail -match $match $command
    }
}
# Limit 0.0005 ns at tt, 0.0171 pF (bench 0.5 ns): one value 0.1 ps past it
# on each side while the other three hold, and 0.1 ps inside on each side.
set over {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: table %s ns, bench 0.50000 ns, difference 0.00060 > limit 0.00050}
study_check_case equal pass {} {}
study_check_case abs_above fail [format $over 0.5006] {TT2=0.5006}
study_check_case abs_below fail [format $over 0.4994] {TT2=0.4994}
study_check_case abs_inside_above pass {} {TT2=0.5004}
study_check_case abs_inside_below pass {} {TT2=0.4996}
# A table that took the least arc, or half the delay, at one point.
study_check_case min_for_max fail {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.002924 pF: table 0.1600 ns} {TT1=0.1600}
study_check_case halved fail {FAIL study-check ss_100C_1v60 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: table 0.3500 ns} {SS2=0.3500}
# The arc: the table names an arc of which the bench printed no delay, each
# way round, at one point while the other three hold.
set no_arc {FAIL study-check %s imsac__fa_mirror_1_v1: D_cell at %s pF: the table names arc '%s', of which the bench printed no delay \(its worst is '%s'\)}
study_check_case arc_table_other fail \
    [format $no_arc tt_025C_1v80 0.0171 {A->SUM negative_unate cell_rise} {B->SUM negative_unate cell_rise}] \
    {'TTW2=A->SUM'}
study_check_case arc_bench_other fail \
    [format $no_arc tt_025C_1v80 0.0171 {B->SUM negative_unate cell_rise} {A->SUM negative_unate cell_rise}] \
    {} {'W2=A->SUM'}
study_check_case arc_sense_other fail \
    [format $no_arc ss_100C_1v60 0.002924 {B->SUM negative_unate cell_rise} {B->SUM positive_unate cell_rise}] \
    {} {} {S1=positive_unate}
# The table's arc lower in the bench than its worst arc: 0.4 ps passes (two
# arcs closer than the limit are one to the check), 0.6 ps fails.
study_check_case arc_below_inside pass {} \
    {} {'W2=A->SUM' S2=positive_unate E2=cell_fall 'O2=B->SUM' OS2=negative_unate OE2=cell_rise OD2=4.996e-10}
study_check_case arc_below_past fail \
    {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: the table names arc 'B->SUM negative_unate cell_rise', whose bench delay 0.49940 ns is 0.00060 ns below the bench's worst 'A->SUM positive_unate cell_fall' \(limit 0.00050\)} \
    {} {'W2=A->SUM' S2=positive_unate E2=cell_fall 'O2=B->SUM' OS2=negative_unate OE2=cell_rise OD2=4.994e-10}
# The bench's arcs read back: none printed, or one above its own D_cell.
case study.check.arc_missing -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.002924 pF: the bench printed no arc's delay} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/am/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/am/tt.txt && sed -i '/^ARC cl1/d' $study_scratch/check/am/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/am/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/am/tt.txt"
study_check_case arc_above_dcell fail \
    {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: the bench's largest arc delay 5.1e-10 s is not its D_cell 5.0e-10 s} \
    {} {OD2=5.1e-10}
# The bench's run read back: a tt corner run at ss conditions, fewer delays,
# a missing D_cell line, an ngspice error.
study_check_case ran_at_ss fail {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: ngspice ran at deck_temperature 100, the corner's name gives 25} {} {TEMP=100 SUPPLY=1.6}
study_check_case fewer_delays fail {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: the bench printed no D_cell over 36 delays at load 0.002924 pF} {} {COUNT=35}
case study.check.log_missing -expect fail -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: ngspice log \S+ is missing} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/lm/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/lm/ss.txt TEMP=100 SUPPLY=1.6 D1=6.0e-10 D2=7.0e-10 && tclsh flow/study/check.tcl $study_scratch/check/lm/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/lm/none.txt ss_100C_1v60 fa_mirror_1_v1 $study_scratch/check/lm/ss.txt"
case study.check.ngspice_error -expect fail -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: ngspice reported: Error: measure sr1} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/ne/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/ne/tt.txt && echo 'Error: measure sr1 failed' >> $study_scratch/check/ne/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/ne/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/ne/tt.txt"
case study.check.table_garbled -expect fail -match {FAIL study-check table: \S+: 'x0.4' in column 'D_cell tt_025C_1v80, 0.002924 pF \(ns\)'} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/tg/table.md TT1=x0.4 && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/tg/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/tg/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/tg/tt.txt"
# Every row of the table at every corner: a row whose ss log is not given.
case study.check.row_unchecked -expect fail \
    -match {FAIL study-check ss_100C_1v60 imsac__fa_mirror_1_v1: the table's row has no bench log at this corner} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/ru/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/ru/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/ru/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/ru/tt.txt"
case study.check.bench_load_changed -copy -patch study/dcell_bench_load.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: bench \S+ holds transition 0.1225 ns and loads 0.002924 0.0172 pF, the template's study points are 0.1225 ns and 0.002924 0.0171 pF} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/bl/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/bl/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/bl/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/bl/tt.txt"
# The bench's own delay count: a bench that gathers one delay fewer than
# its echo line states is refused before its log is read.
case study.check.bench_count_changed -copy -patch study/dcell_bench_count.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: bench: \S+dcell.sp composes 35 delays at cl1 and states 36} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/bc/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/bc/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/bc/table.md tt_025C_1v80 fa_mirror_1_v1 $study_scratch/check/bc/tt.txt"
# The check reads make compare's run of the bench: a variant that is no row
# of the comparison is refused.
case study.check.not_compared -copy -patch study/kit_no_ha.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__ha_1_v1: not a row of the comparison \(flow/compare/kit.tcl\)} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/nc/table.md && sed -i 's/imsac__fa_mirror_1_v1/imsac__ha_1_v1/' $study_scratch/check/nc/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/nc/tt.txt COUNT=12 && tclsh flow/study/check.tcl $study_scratch/check/nc/table.md tt_025C_1v80 ha_1_v1 $study_scratch/check/nc/tt.txt"
# fa_tg_1 runs fa_mirror_1's bench (its `dcell`): a table of both adders'
# rows, the same bench output for each, and one figure of fa_tg_1's row
# planted wrong (twice the bench, then the least delay for the worst); the
# mirror adder's row still holds.
proc study_check_tg {name expect match table_values} {
    set dir $::study_scratch/check/$name
    set command "tclsh tests/cases/char/fill.tcl tests/cases/study/table_tg.md.in $dir/table.md $table_values"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/tt.txt"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/ss.txt TEMP=100 SUPPLY=1.6 D1=6.0e-10 D2=7.0e-10"
    append command " && tclsh flow/study/check.tcl $dir/table.md"
    foreach variant {fa_mirror_1_v1 fa_tg_1_v1} {
        append command " tt_025C_1v80 $variant $dir/tt.txt ss_100C_1v60 $variant $dir/ss.txt"
    }
    if {$expect eq "pass"} {
        case study.check.$name $command
    } else {
        case study.check.$name -expect fail -match $match $command
    }
}
study_check_tg tg_equal pass {} {}
study_check_tg tg_doubled fail {FAIL study-check tt_025C_1v80 imsac__fa_tg_1_v1: D_cell at 0.0171 pF: table 1.0000 ns, bench 0.50000 ns} {TG2=1.0000}
study_check_tg tg_min_for_max fail {FAIL study-check ss_100C_1v60 imsac__fa_tg_1_v1: D_cell at 0.002924 pF: table 0.2000 ns, bench 0.60000 ns} {TG3=0.2000}
# The half adder's bench gathers 12 delays a load: a log over the full
# adder's 36 is not its bench's.
case study.check.ha_count_of_fa -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__ha_1_v1: the bench printed no D_cell over 12 delays at load 0.002924 pF} \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/hc/table.md && sed -i 's/imsac__fa_mirror_1_v1/imsac__ha_1_v1/' $study_scratch/check/hc/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/hc/tt.txt && tclsh flow/study/check.tcl $study_scratch/check/hc/table.md tt_025C_1v80 ha_1_v1 $study_scratch/check/hc/tt.txt"
case study.check.ha_count_own \
    "tclsh tests/cases/char/fill.tcl tests/cases/study/table.md.in $study_scratch/check/ho/table.md && sed -i 's/imsac__fa_mirror_1_v1/imsac__ha_1_v1/' $study_scratch/check/ho/table.md && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/ho/tt.txt COUNT=12 && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $study_scratch/check/ho/ss.txt COUNT=12 TEMP=100 SUPPLY=1.6 D1=6.0e-10 D2=7.0e-10 && tclsh flow/study/check.tcl $study_scratch/check/ho/table.md tt_025C_1v80 ha_1_v1 $study_scratch/check/ho/tt.txt ss_100C_1v60 ha_1_v1 $study_scratch/check/ho/ss.txt"

# ---- the two variants of one base: D(v1) - D(v2), table against bench ------
# tests/cases/study/table_pair.md.in: v2 3 ps slower than v1 at every point;
# the bench logs say the same unless told (V1TT, V2TT, ...: fill values of
# each variant's log at each corner).
proc study_pair_case {name expect match table_values {logs {}}} {
    set dir $::study_scratch/pair/$name
    set command "tclsh tests/cases/char/fill.tcl tests/cases/study/table_pair.md.in $dir/table.md $table_values"
    set given [dict create \
        V1TT {} \
        V1SS {TEMP=100 SUPPLY=1.6 D1=6.0e-10 D2=7.0e-10} \
        V2TT {D1=4.03e-10 D2=5.03e-10} \
        V2SS {TEMP=100 SUPPLY=1.6 D1=6.03e-10 D2=7.03e-10}]
    dict for {key values} $logs {
        dict set given $key [concat [dict get $given $key] $values]
    }
    set arguments ""
    foreach {key variant corner} {V1TT fa_mirror_1_v1 tt_025C_1v80 V1SS fa_mirror_1_v1 ss_100C_1v60
                                  V2TT fa_mirror_1_v2 tt_025C_1v80 V2SS fa_mirror_1_v2 ss_100C_1v60} {
        append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/dcell_log.txt.in $dir/$key.txt [dict get $given $key]"
        append arguments " $corner $variant $dir/$key.txt"
    }
    append command " && tclsh flow/study/check.tcl $dir/table.md$arguments"
    if {$expect eq "pass"} {
        case study.pair.$name $command
    } else {
        case study.pair.$name -expect fail -match $match $command
    }
}
study_pair_case equal pass {} {}
# Each value within 0.3 ps of the bench, the difference 0.6 ps off it (v2
# 2.4 ps or 3.6 ps slower in the table, 3 ps in the bench): past the limit
# on each side; 0.4 ps off on each side passes.
set pair_over {FAIL study-check tt_025C_1v80 fa_mirror_1: D\(imsac__fa_mirror_1_v1\) - D\(imsac__fa_mirror_1_v2\) at 0.0171 pF: table %s ns, bench -0.00300 ns, difference 0.00060 > limit 0.00050}
study_pair_case difference_above fail [format $pair_over -0.0024] {A2=0.5003 B2=0.5027}
study_pair_case difference_below fail [format $pair_over -0.0036] {A2=0.4997 B2=0.5033}
study_pair_case difference_inside_above pass {} {A2=0.5002 B2=0.5028}
study_pair_case difference_inside_below pass {} {A2=0.4998 B2=0.5032}
# The sign: table and bench 0.4 ps apart on the difference, each value
# within 0.2 ps, but of opposite signs, each way round.
study_pair_case sign_table_v2_faster fail \
    {FAIL study-check tt_025C_1v80 fa_mirror_1: D\(imsac__fa_mirror_1_v1\) - D\(imsac__fa_mirror_1_v2\) at 0.0171 pF: table \+0.0002 ns, bench -0.00020 ns: the signs differ} \
    {A2=0.5002 B2=0.5000} {V2TT {D2=5.002e-10}}
study_pair_case sign_table_v1_faster fail \
    {FAIL study-check tt_025C_1v80 fa_mirror_1: D\(imsac__fa_mirror_1_v1\) - D\(imsac__fa_mirror_1_v2\) at 0.0171 pF: table -0.0002 ns, bench \+0.00020 ns: the signs differ} \
    {A2=0.5000 B2=0.5002} {V1TT {D2=5.002e-10} V2TT {D2=5.0e-10}}
# The two rows swapped (the pick reversed): each value 3 ps off, and the
# difference of the other sign.
study_pair_case swapped fail \
    {FAIL study-check tt_025C_1v80 fa_mirror_1: D\(imsac__fa_mirror_1_v1\) - D\(imsac__fa_mirror_1_v2\) at 0.0171 pF: table \+0.0030 ns, bench -0.00300 ns, difference 0.00600 > limit 0.00050} \
    {A1=0.4030 A2=0.5030 A3=0.6030 A4=0.7030 B1=0.4000 B2=0.5000 B3=0.6000 B4=0.7000}
# One variant at one corner off (v2 at ss, 0.002924 pF, 1.1 ps) while the
# other variant and corner hold.
study_pair_case one_variant_corner fail \
    {FAIL study-check ss_100C_1v60 imsac__fa_mirror_1_v2: D_cell at 0.002924 pF: table 0.6041 ns, bench 0.60300 ns, difference 0.00110 > limit 0.00050} \
    {B3=0.6041}

# ---- planted in the study's path, through the gate on the tree's data --------
# fa_mirror_1_v1's B->SUM negative_unate cell_rise halved at tt in the
# table (the next arc is 3.5 % below it), and fa_mirror_1_v1 and v2's
# D_cell rows swapped (the pick reversed).
case fault.study.halved_b_sum_tt -copy -patch study/halved_b_sum_tt.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 imsac__fa_mirror_1_v1: D_cell at 0.0171 pF: table 0\.\d+ ns, bench 0\.\d+ ns, difference 0\.\d+ > limit 0\.00050} \
    {make study-check}
case fault.study.rows_swapped -copy -patch study/rows_swapped.patch -expect fail \
    -match {FAIL study-check tt_025C_1v80 fa_mirror_1: D\(imsac__fa_mirror_1_v1\) - D\(imsac__fa_mirror_1_v2\) at 0.0171 pF: table \+0\.\d+ ns, bench -0\.\d+ ns, difference 0\.\d+ > limit 0\.00050} \
    {make study-check}
