# The comparison with the kit's cells: the table (flow/compare/table.tcl)
# and its check (flow/compare/check.tcl). Made-up build folders come from
# tests/cases/compare/inputs.tcl (defaults: 0.3 / 0.4 ns at the two loads,
# 10 fJ, 2 fF, each cell's own area) and are written under
# build/tests/compare/.

set compare_scratch build/tests/compare

# Write a made-up build folder with OVERRIDES, tabulate it, run EDIT (a
# shell command; DIR stands for the folder), check it.
proc compare_run {name overrides {edit ""}} {
    set dir $::compare_scratch/$name
    set command "rm -rf $dir && tclsh tests/cases/compare/inputs.tcl $dir $overrides"
    append command " && tclsh flow/compare/table.tcl $dir $dir/table.md"
    if {$edit ne ""} {
        append command " && [string map [list DIR $dir] $edit]"
    }
    append command " && tclsh flow/compare/check.tcl $dir/table.md $dir"
    return $command
}

proc compare_case {name expect match overrides {edit ""}} {
    if {$expect eq "pass"} {
        case compare.$name [compare_run $name $overrides $edit]
    } else {
        case compare.$name -expect fail -match $match [compare_run $name $overrides $edit]
    }
}

# ---- the real table and its check ---------------------------------------------
case report.compare {make compare}
case gate.compare.check {make compare-check}

# ---- made-up inputs that agree ---------------------------------------------------
compare_case equal pass {} {}

# ---- worst values on unequal inputs, in both orders -------------------------------
# D_cell: the largest delay, first at the first instance, then at the last
# one at that load (instance 12 of the adder's 24); the table's 0.3 ns is the
# least delay.
set v1 imsac__fa_mirror_1_v1
set tt tt_025C_1v80
set ss ss_100C_1v60
set dcell_min {FAIL compare-check imsac__fa_mirror_1_v1 D_cell tt_025C_1v80, 0.002924 pF \(ns\): table 0.3000 ns, check 0.5000 ns}
compare_case dcell.first_larger pass {} "check:$v1:$tt:d1_sum_r=5e-10 table:$v1:$tt:dcell1=5e-10"
compare_case dcell.last_larger pass {} "check:$v1:$tt:d12_sum_f=5e-10 table:$v1:$tt:dcell1=5e-10"
compare_case dcell.first_larger_min fail $dcell_min "check:$v1:$tt:d1_sum_r=5e-10"
compare_case dcell.last_larger_min fail $dcell_min "check:$v1:$tt:d12_sum_f=5e-10"
# Input cap: the largest charge, first at A's first instance, then at CIN's last.
set cin_min {FAIL compare-check imsac__fa_mirror_1_v1 input cap ss_100C_1v60 \(fF\): table 2.0000 fF, check 3.0000 fF}
compare_case cin.first_larger pass {} "check:$v1:$ss:q1=-4.8e-15 table:$v1:$ss:cin=3e-15"
compare_case cin.last_larger pass {} "check:$v1:$ss:q24=-4.8e-15 table:$v1:$ss:cin=3e-15"
compare_case cin.first_larger_min fail $cin_min "check:$v1:$ss:q1=-4.8e-15"
compare_case cin.last_larger_min fail $cin_min "check:$v1:$ss:q24=-4.8e-15"

# ---- limits: just past and just inside, each side ----------------------------------
# D_cell at 0.4 ns: max(5 %, 2 ps) = 0.02 ns.
set hs_fa sky130_fd_sc_hs__fa_1
set dcell_over {FAIL compare-check sky130_fd_sc_hs__fa_1 D_cell tt_025C_1v80, 0.0171 pF \(ns\): table %s ns, check 0.4000 ns, difference 0.020\d+ > limit 0.0200}
compare_case dcell.rel_above fail [format $dcell_over 0.4202] "table:$hs_fa:$tt:dcell2=4.202e-10"
compare_case dcell.rel_below fail [format $dcell_over 0.3798] "table:$hs_fa:$tt:dcell2=3.798e-10"
compare_case dcell.rel_inside_above pass {} "table:$hs_fa:$tt:dcell2=4.198e-10"
compare_case dcell.rel_inside_below pass {} "table:$hs_fa:$tt:dcell2=3.802e-10"
# D_cell at 0.03 ns, where 2 ps exceeds 5 %.
set dcell_abs {FAIL compare-check sky130_fd_sc_hs__fa_1 D_cell ss_100C_1v60, 0.002924 pF \(ns\): table %s ns, check 0.0300 ns, difference 0.002\d+ > limit 0.0020}
set fast "check:$hs_fa:$ss:d*=3e-11 table:$hs_fa:$ss:dcell2=3e-11"
compare_case dcell.abs_above fail [format $dcell_abs 0.0321] "$fast table:$hs_fa:$ss:dcell1=3.21e-11"
compare_case dcell.abs_below fail [format $dcell_abs 0.0279] "$fast table:$hs_fa:$ss:dcell1=2.79e-11"
compare_case dcell.abs_inside pass {} "$fast table:$hs_fa:$ss:dcell1=3.19e-11"
# Energy at 10 fJ: 5 % = 0.5 fJ; half the energy is far past it.
set energy_over {FAIL compare-check imsac__inv_1 energy tt_025C_1v80 \(fJ\): table %s fJ, check 10.0000 fJ}
compare_case energy.rel_above fail [format $energy_over 10.5100] "table:imsac__inv_1:$tt:energy=1.051e-14"
compare_case energy.rel_below fail [format $energy_over 9.4900] "table:imsac__inv_1:$tt:energy=9.49e-15"
compare_case energy.rel_inside pass {} "table:imsac__inv_1:$tt:energy=1.049e-14 table:imsac__inv_1:$ss:energy=9.51e-15"
compare_case energy.halved fail [format $energy_over 5.0000] "table:imsac__inv_1:$tt:energy=5e-15"
# Energy over the transitions: one instance of the inverter drawing twice
# its share moves the mean by half.
compare_case energy.one_instance fail {FAIL compare-check sky130_fd_sc_hd__inv_1 energy ss_100C_1v60 \(fJ\): table 10.0000 fJ, check 15.0000 fJ} \
    "check:sky130_fd_sc_hd__inv_1:$ss:e2=-2.5e-14"
# Input cap at 2 fF: 0.1 fF.
set cin_over {FAIL compare-check sky130_fd_sc_hd__fa_1 input cap tt_025C_1v80 \(fF\): table %s fF, check 2.0000 fF}
compare_case cin.rel_above fail [format $cin_over 2.1100] "table:sky130_fd_sc_hd__fa_1:$tt:cin=2.11e-15"
compare_case cin.rel_below fail [format $cin_over 1.8900] "table:sky130_fd_sc_hd__fa_1:$tt:cin=1.89e-15"
compare_case cin.rel_inside pass {} "table:sky130_fd_sc_hd__fa_1:$tt:cin=2.09e-15"
# Area: the GDS boundary 0.005 um wider than the LEF SIZE (8.64 x 3.33).
compare_case area.boundary_wider fail {FAIL compare-check sky130_fd_sc_hs__fa_1 area um2: table 28.7712 um2, check 28.787\d um2, difference 0.016\d > limit 0.0001} \
    "boundary:$hs_fa=8.645,3.33"
compare_case area.boundary_equal pass {} "boundary:$hs_fa=8.64,3.33"
# Limit 0.0001 um2 (the table's rounding), each side.
set area_over {FAIL compare-check sky130_fd_sc_hs__fa_1 area um2: table 28.7712 um2, check %s um2, difference 0.0001 > limit 0.0001}
compare_case area.above fail [format $area_over 28.7713] "boundary:$hs_fa=28.77132,1"
compare_case area.below fail [format $area_over 28.7711] "boundary:$hs_fa=28.77108,1"
compare_case area.inside_above pass {} "boundary:$hs_fa=28.77128,1"
compare_case area.inside_below pass {} "boundary:$hs_fa=28.77112,1"
# A ratio to the hd cell instead of the hs cell (planted in table.tcl).
case fault.compare.ratio_to_hd -copy -patch compare/ratio_to_hd.patch -expect fail \
    -match {FAIL compare-check imsac__inv_1 area um2 ratio to sky130_fd_sc_hs__inv_1: table 1.2770, check 1.0000, difference 0.2770 > limit 0.0020} \
    [compare_run ratio_to_hd {}]
# A single row's ratio rewritten in the table (one row fails, the rest hold).
compare_case ratio.edited fail {FAIL compare-check sky130_fd_sc_hd__inv_1 area um2 ratio to sky130_fd_sc_hs__inv_1: table 0.8000, check 0.7828, difference 0.0172 > limit 0.0020} \
    {} {sed -i 's/3.7536 (0.783)/3.7536 (0.800)/' DIR/table.md}
# Ratio limit 0.002 around 3.7536 / 4.7952 = 0.78278, each side.
set ratio_over {FAIL compare-check sky130_fd_sc_hd__inv_1 area um2 ratio to sky130_fd_sc_hs__inv_1: table %s, check 0.7828, difference 0.002\d > limit 0.0020}
compare_case ratio.above fail [format $ratio_over 0.7850] {} {sed -i 's/3.7536 (0.783)/3.7536 (0.785)/' DIR/table.md}
compare_case ratio.below fail [format $ratio_over 0.7800] {} {sed -i 's/3.7536 (0.783)/3.7536 (0.780)/' DIR/table.md}
compare_case ratio.inside_above pass {} {} {sed -i 's/3.7536 (0.783)/3.7536 (0.784)/' DIR/table.md}
compare_case ratio.inside_below pass {} {} {sed -i 's/3.7536 (0.783)/3.7536 (0.781)/' DIR/table.md}
# The models column against the netlist: an hvt pfet written as the plain one.
compare_case models.edited fail {FAIL compare-check sky130_fd_sc_hd__fa_1 models: table 'nfet_01v8, pfet_01v8', netlist \S+ 'nfet_01v8, pfet_01v8_hvt'} \
    {} {sed -i 's/^| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt |/| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8 |/' DIR/table.md}

# ---- fa_tg_1: its rows, and the fa_1 cells in a second table --------------------
# One figure of fa_tg_1's rows planted wrong, every other row right: twice
# the check's D_cell in v1's row, one instance drawing more energy in v2's
# check bench.
set tg1 imsac__fa_tg_1_v1
compare_case tg.dcell_doubled fail {FAIL compare-check imsac__fa_tg_1_v1 D_cell tt_025C_1v80, 0.0171 pF \(ns\): table 0.8000 ns, check 0.4000 ns} \
    "table:$tg1:$tt:dcell2=8e-10"
compare_case tg.energy_one_instance fail {FAIL compare-check imsac__fa_tg_1_v2 energy ss_100C_1v60 \(fJ\): table 10.0000 fJ, check 1\d\.\d+ fJ} \
    "check:imsac__fa_tg_1_v2:$ss:e5=-5e-14"
# The fa_1 cells stand in fa_mirror_1's table and in fa_tg_1's: a figure
# edited in the second table alone is caught there, and the first holds.
compare_case tg.kit_row_second_table fail {FAIL compare-check sky130_fd_sc_hs__fa_1 in table fa_tg_1 area um2: table 28.8712 um2, check 28.7712 um2} \
    {} {sed -i '/^## fa_tg_1$/,$ s/| 28.7712 (1.000) |/| 28.8712 (1.000) |/' DIR/table.md}
compare_case tg.kit_row_first_table fail {FAIL compare-check sky130_fd_sc_hs__fa_1 area um2: table 28.8712 um2, check 28.7712 um2} \
    {} {sed -i '/^## fa_mirror_1$/,/^## fa_tg_1$/ s/| 28.7712 (1.000) |/| 28.8712 (1.000) |/' DIR/table.md}
compare_case tg.table_missing fail {FAIL compare-check table: \S+ has no table '## fa_tg_1'} \
    {} {sed -i 's/^## fa_tg_1$/## fa_other/' DIR/table.md}
compare_case tg.row_twice fail {FAIL compare-check table: \S+: imsac__fa_tg_1_v1 has two rows under '## fa_tg_1'} \
    {} {sed -i '/^| imsac__fa_tg_1_v1 |/p' DIR/table.md}

# ---- inputs missing or garbled --------------------------------------------------
compare_case input.check_log_missing fail {FAIL compare-check imsac__inv_1: ngspice log \S+ is missing} \
    "drop:compare/check/tt_025C_1v80/imsac__inv_1.log"
compare_case input.check_ngspice_error fail {FAIL compare-check imsac__inv_1: ngspice reported: Error: measure d1_y_r failed} \
    {} "echo 'Error: measure d1_y_r failed' >> DIR/compare/check/$tt/imsac__inv_1.log"
compare_case input.check_measure_missing fail {FAIL compare-check sky130_fd_sc_hs__fa_1: the bench gave no d5_sum_r} \
    "check:$hs_fa:$tt:d5_sum_r=x"
compare_case input.check_ran_at_ss fail {FAIL compare-check sky130_fd_sc_hs__inv_1: ngspice ran at temperature 100, the corner's name gives 25} \
    "check:sky130_fd_sc_hs__inv_1:$tt:check_temperature=100"
compare_case input.boundary_missing fail {FAIL compare-check sky130_fd_sc_hd__fa_1: boundary \S+ is missing} \
    "drop:compare/check/boundary/sky130_fd_sc_hd__fa_1.txt"
compare_case input.table_garbled fail {FAIL compare-check table: \S+: 'x0.4000 \(1.000\)' in column} \
    {} {sed -i '0,/| 0.4000 (1.000) |/s//| x0.4000 (1.000) |/' DIR/table.md}
compare_case input.table_log_missing fail {FAIL compare fa_mirror_1: \S+/ss_100C_1v60/sky130_fd_sc_hd__fa_1.log is missing} \
    "drop:compare/ss_100C_1v60/sky130_fd_sc_hd__fa_1.log"
compare_case input.table_line_garbled fail {FAIL compare inv_1: \S+: no single line 'ENERGY} \
    "table:imsac__inv_1:$tt:energy=x1e-14"
compare_case input.table_ran_at_tt fail {FAIL compare inv_1: \S+: ngspice ran at deck_temperature 25, the corner's name gives 100} \
    "table:imsac__inv_1:$ss:temperature=25"
compare_case input.netlist_missing fail {FAIL compare inv_1: \S+/sky130_fd_sc_hs__inv_1.spice is missing} \
    "drop:compare/extract/sky130_fd_sc_hs__inv_1.spice"
# The bench's ports, connected by name: a netlist that lacks one refuses.
case compare.deck.ports_differ -expect fail \
    -match {FAIL compare deck sky130_fd_sc_hs__inv_1: the extracted ports \{Y A VGND\} are not the ports \{A VGND VNB VPB VPWR Y\} of inv_1} \
    "mkdir -p $compare_scratch/deck && printf '.subckt sky130_fd_sc_hs__inv_1 Y A VGND\\n.ends\\n' > $compare_scratch/deck/inv.spice && tclsh flow/compare/deck.tcl sky130_fd_sc_hs__inv_1 $compare_scratch/deck/inv.spice $compare_scratch/deck/inv.sp"
case compare.deck.by_name "mkdir -p $compare_scratch/deck && printf '.subckt sky130_fd_sc_hs__inv_1 VNB VPB VPWR VGND Y A\\n.ends\\n' > $compare_scratch/deck/inv2.spice && tclsh flow/compare/deck.tcl sky130_fd_sc_hs__inv_1 $compare_scratch/deck/inv2.spice $compare_scratch/deck/inv2.sp && grep -qx 'Xcell VNB VPB VPWR VGND Y A sky130_fd_sc_hs__inv_1' $compare_scratch/deck/inv2.sp && grep -qx '.subckt compare_sky130_fd_sc_hs__inv_1 A VGND VNB VPB VPWR Y' $compare_scratch/deck/inv2.sp"
case compare.kit.nokit -expect fail -match {compare: nokit_cell is no counterpart in flow/compare/kit.tcl} \
    {tclsh flow/compare/kit.tcl base nokit_cell}

# ---- the study table's comparison columns (make study-compare) ------------------
# The synthetic Liberty of tests/study.test.tcl and a made-up comparison table.
proc study_compare_run {name overrides expected {edit ""}} {
    set dir $::compare_scratch/study/$name
    set command "rm -rf $dir && tclsh tests/cases/compare/inputs.tcl $dir $overrides && tclsh flow/compare/table.tcl $dir $dir/table.md > /dev/null"
    if {$edit ne ""} {
        append command " && [string map [list DIR $dir] $edit]"
    }
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $dir/study.lib"
    append command " && tclsh flow/study/table.tcl -table-only -compare $dir/table.md $dir/study.md tt_025C_1v80=$dir/study.lib ss_100C_1v60=$dir/study.lib -- fa_mirror_1_v1 fa_mirror_1_v2 > $dir/out.txt; status=\$?; cat $dir/out.txt; test \$status -eq 0 || exit \$status"
    if {$expected ne ""} {
        append command " && tclsh tests/cases/study/expect.tcl $dir/out.txt '$expected'"
    }
    return $command
}
case report.study.compare {make study-compare}
# Area over hd (25.5744 / 20.0192) and over hs (25.5744 / 28.7712); then the
# energy at tt over hs, the variant's twice the hs cell's and the other way round.
case study.compare.columns [study_compare_run columns {} {| 1.277 | 1.000 | 1.000 | 1.000 | 1.000 | 0.889 | 1.000 |}]
case study.compare.energy_over [study_compare_run energy_over \
    "table:imsac__fa_mirror_1_v2:tt_025C_1v80:energy=2e-14" {| 0.889 | 1.000 | 1.000 | 2.000 | 1.000 |}]
case study.compare.energy_under [study_compare_run energy_under \
    "table:sky130_fd_sc_hs__fa_1:tt_025C_1v80:energy=2e-14" {| 0.889 | 1.000 | 1.000 | 0.500 | 1.000 |}]
# fa_tg_1's variants: the synthetic Liberty's cells renamed; area over hd
# (31.968 / 20.0192) and hs (31.968 / 28.7712); v2's energy at tt twice the
# kit cells'.
proc study_compare_tg {name overrides expected} {
    set dir $::compare_scratch/study/$name
    set command "rm -rf $dir && tclsh tests/cases/compare/inputs.tcl $dir $overrides && tclsh flow/compare/table.tcl $dir $dir/table.md > /dev/null"
    append command " && tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $dir/study.lib && sed -i 's/imsac__fa_mirror_1_v/imsac__fa_tg_1_v/' $dir/study.lib"
    append command " && tclsh flow/study/table.tcl -table-only -compare $dir/table.md $dir/study.md tt_025C_1v80=$dir/study.lib ss_100C_1v60=$dir/study.lib -- fa_tg_1_v1 fa_tg_1_v2 > $dir/out.txt; status=\$?; cat $dir/out.txt; test \$status -eq 0 || exit \$status"
    append command " && tclsh tests/cases/study/expect.tcl $dir/out.txt '$expected'"
    return $command
}
case study.compare.tg_columns [study_compare_tg tg_columns {} {| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over |}]
case study.compare.tg_ratios [study_compare_tg tg_ratios {} {| 1.597 | 1.000 | 1.000 | 1.000 | 1.000 | 1.111 | 1.000 |}]
case study.compare.tg_energy_over [study_compare_tg tg_energy_over \
    "table:imsac__fa_tg_1_v2:tt_025C_1v80:energy=2e-14" {| 1.111 | 1.000 | 1.000 | 2.000 | 1.000 |}]
case study.compare.table_missing -expect fail -match {FAIL study: comparison: \S+/table.md is missing} \
    "mkdir -p $compare_scratch/study/tm && tclsh tests/cases/char/fill.tcl tests/cases/study/study.lib.in $compare_scratch/study/tm/study.lib && tclsh flow/study/table.tcl -table-only -compare $compare_scratch/study/tm/table.md $compare_scratch/study/tm/study.md tt_025C_1v80=$compare_scratch/study/tm/study.lib ss_100C_1v60=$compare_scratch/study/tm/study.lib -- fa_mirror_1_v1"
case study.compare.column_missing -expect fail \
    -match {FAIL study: comparison: \S+ has no 'energy ss_100C_1v60 \(fJ\)' of imsac__fa_mirror_1_v1} \
    [study_compare_run column_missing {} {} {sed -i 's/| energy ss_100C_1v60 (fJ) |/| energy ss_other (fJ) |/' DIR/table.md}]
