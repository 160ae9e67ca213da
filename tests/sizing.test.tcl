# The sizing sweep of the adders' inner stages (make sizing; issue 14,
# item 4; the sweep itself is not part of CI): the netlist writer
# (flow/study/sizing.tcl netlist) and the report's pick
# (flow/study/sizing_report.tcl). Outputs under build/tests/sizing/.

set sizing_scratch build/tests/sizing

# ---- the width substitution: exactly the intended devices -------------------
# On tests/cases/sizing/ha_1.spice (a committed netlist in the form of
# the extraction): at carry0.64_sum0.52 every device changes, each to its
# stage's width; at carry0.42_sum0.42 only the four output devices
# (to imsac__inv_1's 0.64 / 0.96 um). EXPECTED: NAME=W of each changed device.
proc sizing_ha_1 {name point expected {input tests/cases/sizing/ha_1.spice}} {
    set out $::sizing_scratch/$name.spice
    return "mkdir -p $::sizing_scratch && tclsh flow/study/sizing.tcl netlist ha_1 $point $input $out\
        && tclsh tests/cases/sizing/changed.tcl tests/cases/sizing/ha_1.spice $out '$expected'"
}
set ha_1_all {X3=0.64 X13=0.64 X5=0.96 X11=0.96 X6=0.52 X9=0.52 X0=0.52 X1=0.78 X7=0.78 X10=0.78
    X8=0.64 X2=0.96 X4=0.64 X12=0.96}
set ha_1_output {X8=0.64 X2=0.96 X4=0.64 X12=0.96}
case sizing.netlist.ha_1.all [sizing_ha_1 all carry0.64_sum0.52 $ha_1_all]
case sizing.netlist.ha_1.output_only [sizing_ha_1 output_only carry0.42_sum0.42 $ha_1_output]
# Planted: pfets at their stage's nfet width (the 1.5 ratio dropped).
case fault.sizing.pfet_ratio_dropped -copy -patch sizing/pfet_ratio_dropped.patch -expect fail \
    -match {FAIL sizing-test changed: X1 is not at w=0.78 with its nets and length: X1 xn A p1 VPB sky130_fd_pr__pfet_01v8 .* w=0.52 l=0.15; X5 is not at w=0.96} \
    [sizing_ha_1 all carry0.64_sum0.52 $ha_1_all]
# A carry-stage device whose gate net differs from the CDL's: refused.
case sizing.netlist.refuses_missing_device -expect fail \
    -match {FAIL sizing ha_1 carry0.64_sum0.52: carry stage: XNA1 \(nfet_01v8 gate A, channel n1 nab\) has no device in the extraction} \
    "mkdir -p $sizing_scratch && sed 's/^X3 n1 A nab /X3 n1 B nab /' tests/cases/sizing/ha_1.spice > $sizing_scratch/gate_renamed.spice\
     && [sizing_ha_1 gate_renamed carry0.64_sum0.52 $ha_1_all $sizing_scratch/gate_renamed.spice]"

# On the re-simulation's extraction of each cell: the devices of each stage.
proc sizing_extracted {cell point summary} {
    set out $::sizing_scratch/$cell.$point.spice
    return "make build/resim/extract/imsac__$cell.spice && mkdir -p $::sizing_scratch\
        && tclsh flow/study/sizing.tcl netlist $cell $point build/resim/extract/imsac__$cell.spice $out > $out.out;\
        status=\$?; cat $out.out; test \$status -eq 0 && tclsh tests/cases/sizing/expect.tcl $out.out '$summary'"
}
# The output devices are drawn at inv_1's widths, which every point
# takes, so they are matched but not changed.
case sizing.netlist.fa_mirror_1 [sizing_extracted fa_mirror_1 carry0.52_sum0.64 \
    {sizing netlist imsac__fa_mirror_1 carry0.52_sum0.64: 28 devices matched to the CDL (output 4, carry 10, sum 14, held 0), 24 changed}]
case sizing.netlist.fa_tg_1 [sizing_extracted fa_tg_1 carry0.42_sum0.64 \
    {sizing netlist imsac__fa_tg_1 carry0.42_sum0.64: 24 devices matched to the CDL (output 4, carry 4, sum 4, held 12), 4 changed}]
case sizing.netlist.ha_1 [sizing_extracted ha_1 carry0.52_sum0.52 \
    {sizing netlist imsac__ha_1 carry0.52_sum0.52: 14 devices matched to the CDL (output 4, carry 4, sum 6, held 0), 10 changed}]
# The extraction of fa_mirror_1 without the sum stage's XNS2 (ns1 B ns2).
case sizing.netlist.refuses_missing_extracted -expect fail \
    -match {FAIL sizing fa_mirror_1 carry0.52_sum0.64: sum stage: XNS2 \(nfet_01v8 gate B, channel ns1 ns2\) has no device in the extraction} \
    "make build/resim/extract/imsac__fa_mirror_1.spice && mkdir -p $sizing_scratch\
     && grep -v -e ' ns1 B ns2 ' -e ' ns2 B ns1 ' build/resim/extract/imsac__fa_mirror_1.spice > $sizing_scratch/no_xns2.spice\
     && tclsh flow/study/sizing.tcl netlist fa_mirror_1 carry0.52_sum0.64 $sizing_scratch/no_xns2.spice $sizing_scratch/no_xns2.out.spice"

# ---- the report: the pick, the aims, every figure read back ------------------
# Made-up logs of fa_mirror_1 (tests/cases/sizing/logs.tcl: point i at
# D_cell 0.50 + 0.01 i ns and 40 fJ unless given), the committed
# comparison table's sky130hs fa_1 (0.3650 ns, 34.239 fJ at tt, 0.0171 pF).
proc sizing_report {name logs {expected ""}} {
    set dir $::sizing_scratch/report/$name
    set command "rm -rf $dir && tclsh tests/cases/sizing/logs.tcl $dir fa_mirror_1 $logs\
        && tclsh flow/study/sizing_report.tcl -run test $dir reports/compare.md $dir/sizing.md fa_mirror_1 > $dir/sizing.out;\
        status=\$?; cat $dir/sizing.out; test \$status -eq 0"
    foreach text $expected {
        append command " && tclsh tests/cases/sizing/expect.tcl $dir/sizing.out '$text'"
    }
    return $command
}
# Two points under the rest, each way round: the one of the lower D_cell
# has the higher product (0.38 x 33 = 12.54 against 0.40 x 30 = 12.0).
set first_least {carry0.42_sum0.52=0.40/30 carry0.64_sum0.42=0.38/33}
set last_least {carry0.42_sum0.52=0.38/33 carry0.64_sum0.42=0.40/30}
case sizing.pick.first_least [sizing_report first_least $first_least {{pick imsac__fa_mirror_1: carry0.42_sum0.52 (}}]
case sizing.pick.last_least [sizing_report last_least $last_least {{pick imsac__fa_mirror_1: carry0.64_sum0.42 (}}]
case fault.sizing.pick_greatest.first_least -copy -patch sizing/pick_greatest.patch -expect fail \
    -match {FAIL sizing-test: sizing.out lacks 'pick imsac__fa_mirror_1: carry0.42_sum0.52 \('} \
    [sizing_report first_least $first_least {{pick imsac__fa_mirror_1: carry0.42_sum0.52 (}}]
case fault.sizing.pick_greatest.last_least -copy -patch sizing/pick_greatest.patch -expect fail \
    -match {FAIL sizing-test: sizing.out lacks 'pick imsac__fa_mirror_1: carry0.64_sum0.42 \('} \
    [sizing_report last_least $last_least {{pick imsac__fa_mirror_1: carry0.64_sum0.42 (}}]
# The aims, each just inside and just past its limit (1.2 x 0.3650 =
# 0.438 ns; 34.239 fJ), the other figure inside.
proc sizing_aim {name point figures row} {
    set dir $::sizing_scratch/report/$name
    return "[sizing_report $name $point=$figures] && tclsh tests/cases/sizing/expect.tcl $dir/sizing.md '$row'"
}
case sizing.aim.dcell_inside [sizing_aim dcell_inside carry0.42_sum0.42 0.4379/30 {| 1.200 | 0.876 | met |}]
case sizing.aim.dcell_past [sizing_aim dcell_past carry0.42_sum0.42 0.4381/30 {| 1.200 | 0.876 | missed: D_cell over 1.2 x |}]
case sizing.aim.energy_inside [sizing_aim energy_inside carry0.42_sum0.42 0.40/34.239 {| 1.096 | 1.000 | met |}]
case sizing.aim.energy_past [sizing_aim energy_past carry0.42_sum0.42 0.40/34.24 {| 1.096 | 1.000 | missed: energy over 1.0 x |}]
# A missing run and a run without its D_cell line: each a FAIL, never a zero.
case sizing.report.log_missing -expect fail \
    -match {FAIL sizing report imsac__fa_mirror_1 carry0.52_sum0.52 ss_100C_1v60: \S+/imsac__fa_mirror_1.log is missing} \
    [sizing_report log_missing SKIP=carry0.52_sum0.52/ss_100C_1v60]
case sizing.report.dcell_unread -expect fail \
    -match {FAIL sizing report imsac__fa_mirror_1 carry0.64_sum0.64 tt_025C_1v80: \S+: no single line 'DCELL cl2} \
    [sizing_report dcell_unread DROP=carry0.64_sum0.64/tt_025C_1v80]
