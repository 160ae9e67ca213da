# Routed block: place and route, then every block gate on the real block.
case block.route {make block-drt}
case block.cells {make block-cells}
case block.drc_magic {make block-drc-magic}
case block.drc_klayout {make block-drc-klayout}
case block.lvs {make block-lvs}
case block.timing {make block-timing}
case block.constraints {make block-constraints}

# ---- detailed-routing violations: planted router logs and reports ----------
set drt "tclsh flow/block/drt_check.tcl"
set planted tests/cases/block
case block.drt.one_violation -expect fail \
    -match {FAIL block-drt imsac_block: 1 detailed-routing violations \(limit 0\)} \
    "$drt $planted/drt_one_violation.router.txt $planted/drt_one_violation.rpt"
case block.drt.zero_after_repair "$drt $planted/drt_clean.router.txt $planted/drt_clean.rpt"
case block.drt.no_count -expect fail -match {FAIL block-drt .*no 'Number of violations' line} \
    "$drt $planted/drt_no_count.router.txt $planted/drt_clean.rpt"
case block.drt.unfinished -expect fail -match {FAIL block-drt .*the router did not finish} \
    "$drt $planted/drt_unfinished.router.txt $planted/drt_clean.rpt"
case block.drt.report_disagrees -expect fail \
    -match {FAIL block-drt .*the report lists 1 violations, the log counts 0} \
    "$drt $planted/drt_clean.router.txt $planted/drt_one_violation.rpt"
case block.drt.log_missing -expect fail -match {FAIL block-drt .*router log missing} \
    "$drt build/tests/no_such_pnr.log $planted/drt_clean.rpt"

# ---- the block uses every cell ---------------------------------------------
case block.cells.tap_missing -expect fail \
    -match {FAIL block-cells imsac__tap: not used in the routed block} {
    grep -v ' imsac__tap ' build/block/imsac_block.def >build/tests/block_no_tap.def
    tclsh flow/block/cells_check.tcl build/tests/block_no_tap.def "$(tclsh flow/cells.tcl library)"
}
# The DEF garbled: its COMPONENTS section cut open, its count one off.
case block.cells.section_cut -expect fail -match {FAIL block-cells \S+: DEF has no UNITS, DIEAREA or COMPONENTS section} {
    grep -v '^END COMPONENTS' build/block/imsac_block.def >build/tests/block_section_cut.def
    tclsh flow/block/cells_check.tcl build/tests/block_section_cut.def "$(tclsh flow/cells.tcl library)"
}
case block.cells.count_off -expect fail -match {FAIL block-cells \S+: COMPONENTS declares (\d+), lists (\d+)} {
    awk '/^COMPONENTS [0-9]+ ;$/ { $2 = $2 + 1 } { print }' build/block/imsac_block.def >build/tests/block_count_off.def
    tclsh flow/block/cells_check.tcl build/tests/block_count_off.def "$(tclsh flow/cells.tcl library)"
}
case block.cells.def_missing -expect fail -match {FAIL block-cells .*routed DEF missing} {
    tclsh flow/block/cells_check.tcl build/tests/no_such.def "$(tclsh flow/cells.tcl library)"
}

# Place and route with a netlist naming a cell the library does not have.
case block.pnr.unknown_cell -expect fail -match {ORD-2013\] instance u0_0 LEF master imsac__nokit_1 not found} {
    mkdir -p build/tests/block_unknown_cell
    sed 's/imsac__inv_1 u0_0 /imsac__nokit_1 u0_0 /' build/block/imsac_block.in.v \
        >build/tests/block_unknown_cell/imsac_block.in.v
    TECH_LEF=lib/imsac__nom.tlef LIB_LEF=lib/imsac.lef \
        NETLIST=build/tests/block_unknown_cell/imsac_block.in.v OUT=build/tests/block_unknown_cell \
        timeout 600 openroad -no_init -no_splash -exit flow/block/pnr.tcl 2>&1
}
# Place and route on a technology LEF whose met2 offset is off the template:
# the tracks read back after make_tracks must be refused.
case block.pnr.tracks_off -expect fail \
    -match {pnr.tcl: the tracks made differ from the template: met2 x: tracks from 0.245 every 0.48} {
    mkdir -p build/tests/block_tracks_off
    sed '/^LAYER met2$/,/^END met2$/ s/^  OFFSET 0.24 0.24 ;$/  OFFSET 0.245 0.24 ;/' lib/imsac__nom.tlef \
        >build/tests/block_tracks_off/imsac__nom.tlef
    ! cmp -s lib/imsac__nom.tlef build/tests/block_tracks_off/imsac__nom.tlef || exit 3
    TECH_LEF=build/tests/block_tracks_off/imsac__nom.tlef LIB_LEF=lib/imsac.lef \
        NETLIST=build/block/imsac_block.in.v OUT=build/tests/block_tracks_off \
        timeout 600 openroad -no_init -no_splash -exit flow/block/pnr.tcl 2>&1
}
# The merge with a cell's GDS missing: that cell would come out empty.
case block.merge.gds_missing -expect fail -match {merge_gds.py: ERROR cell imsac__tap has no GDS} {
    $PYTHON_EXE flow/block/merge_gds.py $FLOW_HOME/platforms/sky130hd/sky130hd.lyt imsac_block \
        build/block/imsac_block.def build/tests/block_no_tap.gds \
        $PWD/lib/imsac__nom.tlef $PWD/lib/imsac.lef -- build/gds/imsac__inv_1.gds
}
# Timing with the tt corner's Liberty file missing.
case block.timing.liberty_missing -expect fail \
    -match {cannot read file build/tests/no_lib/imsac__tt_025C_1v80.lib} {
    TECH_LEF=lib/imsac__nom.tlef LIB_LEF=lib/imsac.lef DEF=build/block/imsac_block.def \
        SDC=build/block/imsac_block.sdc OUT=build/tests/block_no_lib \
        LIB_tt_025C_1v80=build/tests/no_lib/imsac__tt_025C_1v80.lib \
        LIB_ss_100C_1v60=build/lib/imsac__ss_100C_1v60.lib \
        SPEF_tt_025C_1v80=build/block/timing/rc_nom.spef SPEF_ss_100C_1v60=build/block/timing/rc_max.spef \
        timeout 600 openroad -no_init -no_splash -exit flow/block/timing.tcl 2>&1
}

# ---- DRC of the merged GDS: a met1 sliver below its width rule -------------
case block.drc_magic.sliver -expect fail -match {FAIL drc-magic imsac_block: 1 Magic DRC errors} {
    mkdir -p build/tests/block_sliver
    $PYTHON_EXE tests/cases/block/add_sliver.py build/block/imsac_block.gds \
        build/tests/block_sliver/imsac_block.gds imsac_block
    GDS=$PWD/build/tests/block_sliver/imsac_block.gds TOP=imsac_block OUT=build/tests/block_sliver \
        flow/run_magic flow/magic/gds_drc.tcl build/tests/block_sliver/magic.log
    tclsh flow/check/magic_drc.tcl build/tests/block_sliver/imsac_block.magic_drc.txt
}
case block.drc_klayout.sliver -expect fail -match {FAIL drc-klayout imsac_block: [0-9]+ KLayout DRC items .*m1\.1} {
    mkdir -p build/tests/block_sliver_kl
    $PYTHON_EXE tests/cases/block/add_sliver.py build/block/imsac_block.gds \
        build/tests/block_sliver_kl/imsac_block.gds imsac_block
    timeout 900 klayout -b -r $PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc \
        -rd input=$PWD/build/tests/block_sliver_kl/imsac_block.gds -rd top_cell=imsac_block \
        -rd report=$PWD/build/tests/block_sliver_kl/klayout.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 \
        -rd thr=2 >build/tests/block_sliver_kl/klayout.log 2>&1
    tclsh flow/check/klayout_drc.tcl imsac_block build/tests/block_sliver_kl/klayout.lyrdb \
        build/tests/block_sliver_kl/klayout.log
}
case block.drc_magic.gds_missing -expect fail -match {FAIL drc-magic .*report missing} {
    GDS=$PWD/build/tests/no_such_block.gds TOP=imsac_block OUT=build/tests/block_nogds \
        flow/run_magic flow/magic/gds_drc.tcl build/tests/block_nogds/magic.log
    tclsh flow/check/magic_drc.tcl build/tests/block_nogds/imsac_block.magic_drc.txt
}
case block.drc_klayout.gds_missing -expect fail -match {FAIL drc-klayout imsac_block: } {
    mkdir -p build/tests/block_nogds_kl
    timeout 900 klayout -b -r $PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc \
        -rd input=$PWD/build/tests/no_such_block.gds -rd top_cell=imsac_block \
        -rd report=$PWD/build/tests/block_nogds_kl/klayout.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 \
        -rd thr=2 >build/tests/block_nogds_kl/klayout.log 2>&1
    tclsh flow/check/klayout_drc.tcl imsac_block build/tests/block_nogds_kl/klayout.lyrdb \
        build/tests/block_nogds_kl/klayout.log
}

# ---- LVS: the routed netlist with one input moved to another net -----------
# The match is the gate's own refusal of a net mismatch; a crashed netgen or
# a missing report prints "report missing" instead.
case block.lvs.input_moved -expect fail -match {FAIL lvs imsac_block: circuit imsac_block: Netlists do not match\.} {
    mkdir -p build/tests/block_lvs_moved
    sed 's/\.A(n0_5)/.A(n0_6)/' build/block/imsac_block.lvs.v >build/tests/block_lvs_moved/imsac_block.lvs.v
    ! cmp -s build/block/imsac_block.lvs.v build/tests/block_lvs_moved/imsac_block.lvs.v || exit 3
    flow/block/lvs.sh build/block/lvs/imsac_block.spice build/tests/block_lvs_moved/imsac_block.lvs.v \
        lib/imsac.cdl build/tests/block_lvs_moved/lvs.report
    tclsh flow/check/lvs.tcl imsac_block build/tests/block_lvs_moved/lvs.report
}
# The routed netlist with the outputs of one transmission-gate adder
# (u_tg1: COUT and SUM) swapped: the carry would leave by the sum's net.
case block.lvs.tg_outputs_swapped -expect fail \
    -match {FAIL lvs imsac_block: circuit imsac_block: Netlists do not match\.} {
    mkdir -p build/tests/block_lvs_tg_swapped
    sed '/ u_tg1 (/,/);$/ {s/\.COUT(/.@SUM(/; s/\.SUM(/.COUT(/; s/\.@SUM(/.SUM(/}' build/block/imsac_block.lvs.v \
        >build/tests/block_lvs_tg_swapped/imsac_block.lvs.v
    ! cmp -s build/block/imsac_block.lvs.v build/tests/block_lvs_tg_swapped/imsac_block.lvs.v || exit 3
    flow/block/lvs.sh build/block/lvs/imsac_block.spice build/tests/block_lvs_tg_swapped/imsac_block.lvs.v \
        lib/imsac.cdl build/tests/block_lvs_tg_swapped/lvs.report
    tclsh flow/check/lvs.tcl imsac_block build/tests/block_lvs_tg_swapped/lvs.report
}
case block.lvs.layout_missing -expect fail \
    -match {lvs.sh: input build/tests/no_such_layout.spice is missing\nFAIL lvs imsac_block: report missing} {
    flow/block/lvs.sh build/tests/no_such_layout.spice build/block/imsac_block.lvs.v \
        lib/imsac.cdl build/tests/block_lvs_nolayout/lvs.report
    tclsh flow/check/lvs.tcl imsac_block build/tests/block_lvs_nolayout/lvs.report
}
# A routed netlist cut short: netgen crashes and writes no report.
case block.lvs.verilog_cut -expect fail \
    -match {lvs.sh: netgen stopped with exit status [0-9]+ .*FAIL lvs imsac_block: report missing} {
    mkdir -p build/tests/block_lvs_cut
    head -c 3000 build/block/imsac_block.lvs.v >build/tests/block_lvs_cut/imsac_block.lvs.v
    flow/block/lvs.sh build/block/lvs/imsac_block.spice build/tests/block_lvs_cut/imsac_block.lvs.v \
        lib/imsac.cdl build/tests/block_lvs_cut/lvs.report
    tclsh flow/check/lvs.tcl imsac_block build/tests/block_lvs_cut/lvs.report
}
# One device's W or L in a copy of lib/imsac.cdl just past netgen's
# tolerance, on each side, against the tree's extracted block; the case
# just inside must pass. inv_1's nfet W and pfet L, the mirror adder's XNC3
# W, the transmission-gate adder's XNT4 W.
foreach name {nfet_w_above nfet_w_below pfet_l_above pfet_l_below
              nfet_w_inside_above nfet_w_inside_below pfet_l_inside_above pfet_l_inside_below
              fa_nfet_w_above fa_nfet_w_below fa_nfet_w_inside_above fa_nfet_w_inside_below
              tg_nfet_w_above tg_nfet_w_below tg_nfet_w_inside_above tg_nfet_w_inside_below} {
    set dir build/tests/block_lvs_$name
    set command "mkdir -p $dir &&
        patch --silent -o $dir/imsac.cdl lib/imsac.cdl tests/cases/lvs/block_$name.patch &&
        flow/block/lvs.sh build/block/lvs/imsac_block.spice build/block/imsac_block.lvs.v $dir/imsac.cdl $dir/lvs.report &&
        tclsh flow/check/lvs.tcl imsac_block $dir/lvs.report"
    switch -glob $name {
        fa_* {set cell imsac__fa_mirror_1}
        tg_* {set cell imsac__fa_tg_1}
        default {set cell imsac__inv_1}
    }
    if {[string match *_inside_* $name]} {
        case block.lvs.$name $command
    } else {
        case block.lvs.$name -expect fail -match "FAIL lvs imsac_block: property errors in $cell " $command
    }
}
# The merged GDS extracted without the library cells' ports set from their
# definitions: Magic reads the adders' internal net names as ports, and the
# compare fails on them, in each adder.
case block.lvs.ports_not_set -copy -expect fail \
    -match {FAIL lvs imsac_block: circuit imsac__fa_mirror_1: Netlists match uniquely with port errors\.; circuit imsac__fa_tg_1: Netlists match uniquely with port errors\.} {
    GDS=$PWD/build/block/imsac_block.gds TOP=imsac_block OUT=build/tests/block_lvs_ports MODE=lvs \
        flow/run_magic flow/magic/extract.tcl build/tests/block_lvs_ports/extract.log
    grep -q '^port "cbar" ' build/tests/block_lvs_ports/imsac__fa_mirror_1.ext || exit 3
    grep -q '^port "pbar" ' build/tests/block_lvs_ports/imsac__fa_tg_1.ext || exit 3
    flow/block/lvs.sh build/tests/block_lvs_ports/imsac_block.spice build/block/imsac_block.lvs.v \
        lib/imsac.cdl build/tests/block_lvs_ports/lvs.report
    tclsh flow/check/lvs.tcl imsac_block build/tests/block_lvs_ports/lvs.report
}
# A cell of the merged GDS without the label of one of its ports (inv_1's Y):
# setting the ports from the definition refuses it.
case block.lvs.port_label_missing -expect fail \
    -match {run_magic: flow/magic/extract.tcl stopped before its end.*extract.tcl: imsac__inv_1 has no port Y in its GDS} {
    mkdir -p build/tests/block_lvs_no_y
    $PYTHON_EXE -c "
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell('imsac__inv_1')
texts = [(index, shape) for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == 'Y']
if not texts:
    sys.exit('no label Y in imsac__inv_1')
for index, shape in texts:
    cell.shapes(index).erase(shape)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(sys.argv[2], options)
" build/block/imsac_block.gds build/tests/block_lvs_no_y/imsac_block.gds
    GDS=$PWD/build/tests/block_lvs_no_y/imsac_block.gds TOP=imsac_block OUT=build/tests/block_lvs_no_y \
        MODE=lvs CELL_PORTS="$(tclsh flow/cells.tcl library)" \
        flow/run_magic flow/magic/extract.tcl build/tests/block_lvs_no_y/extract.log
}

# ---- timing: planted read-backs, one value past its limit -----------------
set plant "tclsh tests/cases/block/plant.tcl"
set used build/block/timing/used.txt
set timing_check "tclsh flow/block/timing_check.tcl"
foreach corner [exec tclsh tech/template.tcl corners] {
    foreach {kind what} {max setup min hold} {
        set out build/tests/used_${corner}_${kind}
        case block.timing.$corner.$kind.negative -expect fail \
            -match "FAIL block-timing $corner: worst $what slack -0.0001 ns is negative" \
            "$plant slack $used $out.txt $corner $kind -0.0001 && $timing_check $out.txt"
        case block.timing.$corner.$kind.zero \
            "$plant slack $used ${out}_zero.txt $corner $kind 0.0000 && $timing_check ${out}_zero.txt"
        case block.timing.$corner.$kind.missing -expect fail \
            -match "FAIL block-timing $corner: no worst $what slack" \
            "$plant drop_line $used ${out}_none.txt '^slack $corner $kind ' && $timing_check ${out}_none.txt"
    }
    case block.timing.$corner.limit_violated -expect fail \
        -match "FAIL block-timing $corner: 1 of the transition and capacitance limit checks violated" \
        "$plant limits $used build/tests/used_${corner}_limits.txt $corner 1 &&
         $timing_check build/tests/used_${corner}_limits.txt"
}
case block.timing.unparsed -expect fail -match {FAIL block-timing .*unparsed line: slack tt} \
    "$plant add_line $used build/tests/used_unparsed.txt 'slack tt_025C_1v80 max' &&
     $timing_check build/tests/used_unparsed.txt"
case block.timing.missing -expect fail -match {FAIL block-timing .*timing read-back missing} \
    "$timing_check build/tests/no_such_used.txt"

# ---- constraints OpenSTA held against the template -------------------------
set sdc build/block/timing/used.sdc
set extractions [join [lmap rc {nom max} {
    string cat "build/block/timing/rc_$rc.spef build/block/timing/rcx_$rc.log"
}] " "]
set compare "tclsh flow/block/compare.tcl"
foreach {item message} {
    clock_period     clock_period
    io_delay_in      {input_delay a0}
    io_delay_out     {output_delay co}
    input_transition {input_transition a0}
    output_load      {output_load co}
    derate_early     derate_early
    derate_late      derate_late
    max_transition   max_transition
    max_capacitance  max_capacitance
} {
    foreach {side delta} {above 0.000001 below -0.000001} {
        set out build/tests/used_${item}_$side.sdc
        case block.constraints.$item.$side -expect fail \
            -match "FAIL block-constraints $message: " \
            "$plant sdc $sdc $out $item $delta && $compare $out $used $extractions"
    }
}
# One port of the adder left without its output delay, the others kept.
case block.constraints.output_delay_one_port -expect fail \
    -match {FAIL block-constraints output_delay: set on ports \{hs out0 out1 out2 out3 s0 s1 s2 s3 t0 t1 t2 t3 to\}, expected every output port \{co hs out0 out1 out2 out3 s0 s1 s2 s3 t0 t1 t2 t3 to\} once} \
    "$plant drop_line $sdc build/tests/used_no_co_delay.sdc '^set_output_delay .*get_ports \\{co\\}' &&
     $compare build/tests/used_no_co_delay.sdc $used $extractions"
case block.constraints.clock_name -expect fail -match {FAIL block-constraints clock: named 'other'} \
    "$plant clock_name $sdc build/tests/used_clock_name.sdc other &&
     $compare build/tests/used_clock_name.sdc $used $extractions"
case block.constraints.sdc_unparsed -expect fail \
    -match {FAIL block-constraints .*unparsed line: set_false_path} \
    "$plant add_line $sdc build/tests/used_extra.sdc 'set_false_path -from \[all_inputs\]' &&
     $compare build/tests/used_extra.sdc $used $extractions"
case block.constraints.sdc_missing -expect fail -match {FAIL block-constraints .*read-back missing} \
    "$compare build/tests/no_such_used.sdc $used $extractions"
case block.constraints.derate_missing -expect fail \
    -match {FAIL block-constraints derate_late: OpenSTA holds 0 values} \
    "$plant drop_line $sdc build/tests/used_no_derate.sdc '^set_timing_derate -late' &&
     $compare build/tests/used_no_derate.sdc $used $extractions"
case block.constraints.unit_missing -expect fail \
    -match {FAIL block-constraints unit time: OpenSTA reports 'none'} \
    "$plant drop_line $used build/tests/used_no_unit.txt '^units time' &&
     $compare $sdc build/tests/used_no_unit.txt $extractions"
# Corner-RC pairs: one corner timed with the other's parasitics, each way.
case block.constraints.rc_tt_with_max -expect fail \
    -match {FAIL block-constraints rc tt_025C_1v80: timed with build/block/timing/rc_max.spef} \
    "$plant caps $used build/tests/used_tt_max.txt tt_025C_1v80 ss_100C_1v60 &&
     $compare $sdc build/tests/used_tt_max.txt $extractions"
case block.constraints.rc_ss_with_nom -expect fail \
    -match {FAIL block-constraints rc ss_100C_1v60: timed with build/block/timing/rc_nom.spef} \
    "$plant caps $used build/tests/used_ss_nom.txt ss_100C_1v60 tt_025C_1v80 &&
     $compare $sdc build/tests/used_ss_nom.txt $extractions"
case block.constraints.rc_cap_off -expect fail \
    -match {FAIL block-constraints rc tt_025C_1v80: its wire capacitances match none} \
    "$plant cap_shift $used build/tests/used_cap_off.txt tt_025C_1v80 n0_5 0.000002 &&
     $compare $sdc build/tests/used_cap_off.txt $extractions"
# Two extractions that agree: which one a corner was timed with is undecided.
case block.constraints.rc_undecided -expect fail -match {FAIL block-constraints rc tt_025C_1v80: .*undecided} \
    "cp build/block/timing/rc_nom.spef build/tests/rc_nom_again.spef &&
     $compare $sdc $used build/block/timing/rc_nom.spef build/block/timing/rcx_nom.log \\
     build/tests/rc_nom_again.spef build/block/timing/rcx_nom.log"
case block.constraints.rcx_log_garbled -expect fail \
    -match {FAIL block-constraints .*does not name exactly one rules file} \
    "$compare $sdc $used build/block/timing/rc_nom.spef tests/cases/block/drt_clean.router.txt \\
     build/block/timing/rc_max.spef build/block/timing/rcx_max.log"

# ---- corner-Liberty pairs (issue 24) ------------------------------------------
# The timing step damaged in a copy (flow/mk/block.mk, which the timing
# read-back depends on): one corner alone given the other's Liberty file,
# each way, and the two swapped, where OpenSTA holds both libraries under
# their own names and only the conditions of the delay calculation differ.
case block.constraints.liberty_ss_reads_tt -copy -patch block/liberty_tt_every_corner.patch -expect fail \
    -match {ok   block-constraints liberty tt_025C_1v80 dcalc imsac__inv_1: .*FAIL block-constraints liberty ss_100C_1v60: OpenSTA holds 0 libraries named imsac__ss_100C_1v60, not one.*FAIL block-constraints liberty ss_100C_1v60 dcalc imsac__inv_1: the delay calculation took voltage 1.8000, the corner's name gives 1.6; temperature 25.0000, the corner's name gives 100} \
    {make block-constraints}
case block.constraints.liberty_tt_reads_ss -copy -patch block/liberty_ss_every_corner.patch -expect fail \
    -match {FAIL block-constraints liberty tt_025C_1v80: OpenSTA holds 0 libraries named imsac__tt_025C_1v80, not one.*FAIL block-constraints liberty tt_025C_1v80 dcalc imsac__inv_1: the delay calculation took voltage 1.6000, the corner's name gives 1.8; temperature 100.0000, the corner's name gives 25.*ok   block-constraints liberty ss_100C_1v60 dcalc imsac__inv_1: } \
    {make block-constraints}
case block.constraints.liberty_swapped -copy -patch block/liberty_swapped.patch -expect fail \
    -match {ok   block-constraints liberty tt_025C_1v80: library imsac__tt_025C_1v80 .*FAIL block-constraints liberty tt_025C_1v80 dcalc imsac__fa_tg_1: the delay calculation took voltage 1.6000.*ok   block-constraints liberty ss_100C_1v60: library imsac__ss_100C_1v60 .*FAIL block-constraints liberty ss_100C_1v60 dcalc imsac__fa_tg_1: the delay calculation took voltage 1.8000} \
    {make block-constraints}

# The read-back planted, one value past its limit (the conditions are one
# within 0.00005): one cell's delay calculation at ss off by 0.0001 V, and
# by 0.0001 C; a library's default operating voltage 0.0001 V off; the
# nominal voltage and temperature of the file OpenSTA read, each a step
# off; each alone while the rest hold.
foreach {name line match} {
    dcalc_voltage {pvt ss_100C_1v60 imsac__fa_tg_1 1.0000 1.6001 100.0000}
        {FAIL block-constraints liberty ss_100C_1v60 dcalc imsac__fa_tg_1: the delay calculation took voltage 1.6001, the corner's name gives 1.6: }
    dcalc_temperature {pvt ss_100C_1v60 imsac__fa_tg_1 1.0000 1.6000 99.9999}
        {FAIL block-constraints liberty ss_100C_1v60 dcalc imsac__fa_tg_1: the delay calculation took temperature 99.9999, the corner's name gives 100: }
} {
    case block.constraints.liberty.$name -expect fail -match "$match.*FAIL block-constraints: 1 of \\d+ missed" \
        "$plant set_line $used build/tests/used_$name.txt '^pvt ss_100C_1v60 imsac__fa_tg_1 ' '$line' &&
         $compare $sdc build/tests/used_$name.txt $extractions"
}
case block.constraints.liberty.default_voltage -expect fail \
    -match {FAIL block-constraints liberty tt_025C_1v80: library imsac__tt_025C_1v80's default operating conditions: voltage 1.8001, the corner's name gives 1.8.*FAIL block-constraints: 1 of \d+ missed} \
    "$plant set_line $used build/tests/used_default_voltage.txt '^library imsac__tt_025C_1v80 ' \
         'library imsac__tt_025C_1v80 build/lib/imsac__tt_025C_1v80.lib 1.0 1.8001 25.0' &&
     $compare $sdc build/tests/used_default_voltage.txt $extractions"
foreach {name from to match} {
    nom_voltage {nom_voltage : 1.6;} {nom_voltage : 1.6001;} {nom_voltage 1.6001, the corner's name gives 1.6}
    nom_temperature {nom_temperature : 100;} {nom_temperature : 99.9999;} {nom_temperature 99.9999, the corner's name gives 100}
} {
    set lib build/tests/liberty_$name/imsac__ss_100C_1v60.lib
    case block.constraints.liberty.$name -expect fail \
        -match "FAIL block-constraints liberty ss_100C_1v60: $lib: $match.*FAIL block-constraints: 1 of \\d+ missed" \
        "mkdir -p [file dirname $lib] && sed 's/^    $from\$/    $to/' build/lib/imsac__ss_100C_1v60.lib > $lib &&
         ! cmp -s $lib build/lib/imsac__ss_100C_1v60.lib &&
         $plant set_line $used build/tests/used_$name.txt '^library imsac__ss_100C_1v60 ' \
             'library imsac__ss_100C_1v60 $lib 1.0 1.600000023841858 100.0' &&
         $compare $sdc build/tests/used_$name.txt $extractions"
}
# Removed or garbled read-back: a corner's library line, every delay
# calculation of a corner, a library of no corner, a line cut short.
case block.constraints.liberty.library_missing -expect fail \
    -match {FAIL block-constraints liberty ss_100C_1v60: OpenSTA holds 0 libraries named imsac__ss_100C_1v60, not one} \
    "$plant drop_line $used build/tests/used_no_library.txt '^library imsac__ss_100C_1v60 ' &&
     $compare $sdc build/tests/used_no_library.txt $extractions"
case block.constraints.liberty.dcalc_missing -expect fail \
    -match {FAIL block-constraints liberty tt_025C_1v80 dcalc: no delay calculation read back at this corner} \
    "mkdir -p build/tests && grep -v '^pvt tt_025C_1v80 ' $used > build/tests/used_no_dcalc.txt &&
     $compare $sdc build/tests/used_no_dcalc.txt $extractions"
case block.constraints.liberty.other_library -expect fail \
    -match {FAIL block-constraints liberty imsac__ff_100C_1v95: OpenSTA holds a library that is no corner's} \
    "$plant add_line $used build/tests/used_other_library.txt 'library imsac__ff_100C_1v95 build/lib/imsac__ff_100C_1v95.lib 1.0 1.95 100.0' &&
     $compare $sdc build/tests/used_other_library.txt $extractions"
case block.constraints.liberty.library_garbled -expect fail \
    -match {FAIL block-constraints \S+: unparsed line: library imsac__tt_025C_1v80 build/lib/imsac__tt_025C_1v80.lib 1.0} \
    "$plant set_line $used build/tests/used_library_garbled.txt '^library imsac__tt_025C_1v80 ' \
         'library imsac__tt_025C_1v80 build/lib/imsac__tt_025C_1v80.lib 1.0' &&
     $compare $sdc build/tests/used_library_garbled.txt $extractions"
