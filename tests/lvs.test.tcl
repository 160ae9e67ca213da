# LVS gate: Magic extraction against the hand-written CDL with the kit's
# netgen set-up; each logic cell alone, by position, and between taps.
set lvs tests/cases/lvs
# Compares in a full run: three for each logic cell.
set lvs_compares [expr {3 * [llength [exec tclsh flow/cells.tcl logic]]}]

case gate.lvs {make lvs}

# The only contact of a node removed: the cell, positional and between-taps
# compares each fail (between taps, only the inner cell's port errors show).
case fault.lvs.poly_contact_removed -copy -patch lvs/poly_contact_removed.patch \
    -expect fail -match {FAIL lvs imsac__inv_1/cell: circuit imsac__inv_1: Netlists match uniquely with port errors\..*FAIL lvs imsac__inv_1/positional: circuit imsac__inv_1: Netlists match uniquely with port errors\..*FAIL lvs imsac__inv_1/between_taps: circuit imsac__inv_1: Netlists match uniquely with port errors\.} \
    {make lvs}
# One device's W or L just past netgen's tolerance, on each side; netgen
# itself still reports a unique match. Below the cell's own compare the
# property error shows only in the inner cell's result, yet each of the
# three compares must fail.
foreach {name kind} {nfet_w_above fail nfet_w_below fail pfet_l_above fail pfet_l_below fail
                     nfet_w_inside_above pass nfet_w_inside_below pass
                     pfet_l_inside_above pass pfet_l_inside_below pass} {
    if {$kind eq "fail"} {
        case fault.lvs.$name -copy -patch lvs/$name.patch \
            -expect fail -match {FAIL lvs imsac__inv_1/cell: property errors in imsac__inv_1 .*FAIL lvs imsac__inv_1/positional: property errors in imsac__inv_1 .*FAIL lvs imsac__inv_1/between_taps: property errors in imsac__inv_1 } \
            {make lvs}
    } else {
        case limit.lvs.$name -copy -patch lvs/$name.patch {make lvs}
    }
}
# The adders: one device's W just past netgen's tolerance on each side, in
# the one schematic that the library cell and both variants are compared
# with (the mirror adder's XNC3, the transmission-gate adder's XNT4): each
# of the three fails at every level. Just inside, all pass.
foreach {prefix base device} {fa fa_mirror_1 NC3 tg fa_tg_1 NT4} {
    set cells [list imsac__$base imsac__${base}_v1 imsac__${base}_v2]
    foreach {name kind} {nfet_w_above fail nfet_w_below fail nfet_w_inside_above pass nfet_w_inside_below pass} {
        if {$kind eq "fail"} {
            set match {}
            foreach cell $cells {
                foreach level {cell positional between_taps} {
                    lappend match "FAIL lvs $cell/$level: property errors in $cell \\(sky130_fd_pr__nfet_01v8:\\d+ vs. sky130_fd_pr__nfet_01v8:$device: w "
                }
            }
            case fault.lvs.${prefix}_$name -copy -patch lvs/${prefix}_$name.patch -expect fail -match [join $match .*] {make lvs}
        } else {
            case limit.lvs.${prefix}_$name -copy -patch lvs/${prefix}_$name.patch {make lvs}
        }
    }
}
# Each limit patch, of the cells and of the block, lies one step of its last
# digit past (or inside) netgen's boundary for the template's tolerance.
set limit_patches {}
foreach prefix {"" block_} {
    foreach name {nfet_w_above nfet_w_below pfet_l_above pfet_l_below
                  nfet_w_inside_above nfet_w_inside_below pfet_l_inside_above pfet_l_inside_below
                  fa_nfet_w_above fa_nfet_w_below fa_nfet_w_inside_above fa_nfet_w_inside_below} {
        lappend limit_patches $lvs/$prefix$name.patch
    }
}
foreach prefix {"" block_} {
    foreach name {tg_nfet_w_above tg_nfet_w_below tg_nfet_w_inside_above tg_nfet_w_inside_below} {
        lappend limit_patches $lvs/$prefix$name.patch
    }
}
case lvs.limits "tclsh $lvs/limits.tcl $limit_patches"
case lvs.limits.past_too_far -expect fail \
    -match {FAIL lvs-limits nfet_w_above: w 0.648 against 0.64, .*: more than one step from the boundary} \
    "mkdir -p build/tests/lvs_limits && sed 's/w=0.647/w=0.648/' $lvs/nfet_w_above.patch >build/tests/lvs_limits/nfet_w_above.patch &&
     tclsh $lvs/limits.tcl build/tests/lvs_limits/nfet_w_above.patch"
case lvs.limits.inside_is_past -expect fail \
    -match {FAIL lvs-limits pfet_l_inside_below: l 0.1485 against 0.15, .*: lies past the boundary, not inside} \
    "mkdir -p build/tests/lvs_limits && sed 's/l=0.1486/l=0.1485/' $lvs/pfet_l_inside_below.patch >build/tests/lvs_limits/pfet_l_inside_below.patch &&
     tclsh $lvs/limits.tcl build/tests/lvs_limits/pfet_l_inside_below.patch"

# The W and L tolerance netgen holds after the kit's set-up, read back from
# netgen, against the template's netgen_wl_tolerance.
case gate.lvs.tolerance {make lvs-tolerance}
case input.lvs.tolerance.one_changed -expect fail \
    -match {ok   lvs-tolerance sky130_fd_pr__nfet_01v8/circuit1: .*FAIL lvs-tolerance sky130_fd_pr__pfet_01v8/circuit1: L tolerance 0.02 read back from netgen, template netgen_wl_tolerance 0.01\n.*FAIL lvs-tolerance: 1 of 6 missed} \
    {mkdir -p build/tests/lvs_tolerance &&
     { cat $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
       echo 'property "-circuit1 sky130_fd_pr__pfet_01v8" tolerance {l 0.02}'; } >build/tests/lvs_tolerance/changed_setup.tcl &&
     make lvs-tolerance NETGEN_SETUP=build/tests/lvs_tolerance/changed_setup.tcl BUILD=build/tests/lvs_tolerance/changed}
case input.lvs.tolerance.garbled -expect fail \
    -match {FAIL lvs-tolerance build/tests/lvs_tolerance/garbled_setup.tcl: netgen: 'Warning:  There were errors reading the setup file'} \
    {mkdir -p build/tests/lvs_tolerance &&
     head -n 100 $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl >build/tests/lvs_tolerance/garbled_setup.tcl &&
     make lvs-tolerance NETGEN_SETUP=build/tests/lvs_tolerance/garbled_setup.tcl BUILD=build/tests/lvs_tolerance/garbled}
case input.lvs.tolerance.setup_missing -expect fail \
    -match {FAIL lvs-tolerance build/tests/no_such_setup.tcl: netgen set-up missing} \
    {make lvs-tolerance NETGEN_SETUP=build/tests/no_such_setup.tcl BUILD=build/tests/lvs_tolerance/missing}
case input.lvs.tolerance.template_changed -copy -expect fail \
    -match {FAIL lvs-tolerance sky130_fd_pr__nfet_01v8/circuit1: W tolerance 0.01 read back from netgen, template netgen_wl_tolerance 0.02; L tolerance 0.01} \
    {sed -i 's/netgen_wl_tolerance 0.01/netgen_wl_tolerance 0.02/' tech/template.tcl &&
     [ "$(tclsh tech/template.tcl netgen_wl_tolerance)" = 0.02 ] && make lvs-tolerance}
# Two ports swapped in the subcircuit line: only the positional compare sees it.
case fault.lvs.ports_swapped -copy -patch lvs/ports_swapped.patch \
    -expect fail -match {FAIL lvs imsac__inv_1/positional: .*Mismatch} {make lvs}
# COUT and SUM swapped in an adder's subcircuit line: the positional
# compare of the library cell and of each variant fails, and nothing else.
foreach {prefix base} {fa fa_mirror_1 tg fa_tg_1} {
    case fault.lvs.${prefix}_ports_swapped -copy -patch lvs/${prefix}_ports_swapped.patch -expect fail \
        -match "FAIL lvs imsac__$base/positional: .*final result: Top level cell failed pin matching\\.; Mismatch\n.*FAIL lvs imsac__${base}_v1/positional: .*Mismatch\n.*FAIL lvs imsac__${base}_v2/positional: .*Mismatch\n.*FAIL lvs: 3 of $lvs_compares missed" \
        {make lvs}
}
# An inner node cut in each layout procedure of each adder: the mirror
# adder's carry-bar node cbar, the transmission-gate adder's abar (its two
# parts carry the label abar: the extraction must keep them apart), the
# half adder's xn. The procedure that draws the library cell too (v1 of
# each adder) fails for both cells; every compare of the
# cells it draws fails.
foreach {patch cells} {
    fa_v1_cbar_cut {imsac__fa_mirror_1 imsac__fa_mirror_1_v1}
    fa_v2_cbar_cut {imsac__fa_mirror_1_v2}
    tg_v1_abar_cut {imsac__fa_tg_1 imsac__fa_tg_1_v1}
    tg_v2_abar_cut {imsac__fa_tg_1_v2}
    ha_v1_xn_cut   {imsac__ha_1 imsac__ha_1_v1}
    ha_v2_xn_cut   {imsac__ha_1_v2}
} {
    set match {}
    foreach cell $cells {
        foreach level {cell positional between_taps} {
            lappend match "FAIL lvs $cell/$level: circuit $cell: Netlists do not match\\."
        }
    }
    case fault.lvs.$patch -copy -patch lvs/$patch.patch -expect fail \
        -match "[join $match .*].*FAIL lvs: [expr {3 * [llength $cells]}] of $lvs_compares missed" {make lvs}
}
# A port in two pieces joined only by its label: fa_tg_1_v1's li1 jog of
# CIN cut between the pin on the cbar inverter's gate stub and CIN's line
# at the transmission-gate strip, each piece still labelled CIN. The
# extraction must keep the top cell's port pieces apart, so the cell's own
# compare fails (before, only between_taps did), for the library cell too.
set match {}
foreach cell {imsac__fa_tg_1 imsac__fa_tg_1_v1} {
    foreach level {cell positional between_taps} {
        lappend match "FAIL lvs $cell/$level: circuit $cell: Netlists do not match\\."
    }
}
case fault.lvs.tg_v1_cin_jog_cut -copy -patch lvs/tg_v1_cin_jog_cut.patch -expect fail \
    -match "[join $match .*].*FAIL lvs: 6 of $lvs_compares missed" {make lvs}
# A cell's LVS verdict (build/lvs/<cell>/signed), which characterization
# takes as a prerequisite: written for every clean cell, refused for the
# cut cell, and refused when one of the three reports alone fails (a tap
# that no longer ties the substrate fails between_taps only); no file is
# left. The two cells' verdicts run side by side, so either may print
# first.
case gate.lvs.signed "make [lmap c [exec tclsh flow/cells.tcl logic] {string cat build/lvs/$c/signed}]"
foreach {name cells match} {
    tg_v1_cin_jog_cut {fa_tg_1 fa_tg_1_v1}
    {^(?=.*FAIL lvs imsac__fa_tg_1/cell: circuit imsac__fa_tg_1: Netlists do not match\.)(?=.*FAIL lvs imsac__fa_tg_1_v1/cell: circuit imsac__fa_tg_1_v1: Netlists do not match\.).*FAIL lvs: 3 of 3 missed.*FAIL lvs: 3 of 3 missed}
    tap_tie_removed {inv_1}
    {ok   lvs imsac__inv_1/cell: [^\n]*\nok   lvs imsac__inv_1/positional: [^\n]*\nFAIL lvs imsac__inv_1/between_taps: [^\n]*\nFAIL lvs: 1 of 3 missed}
} {
    set targets [lmap c $cells {string cat build/lvs/$c/signed}]
    case fault.lvs.signed.$name -copy -patch lvs/$name.patch -expect fail -match $match \
        "make -k $targets; status=\$?; ls [lmap t $targets {string cat $t*}] 2>/dev/null && exit 0; exit \$status"
}
# The verdict's input garbled: inv_1's cell report cut before its final
# result, in a build folder of the case's own.
case input.lvs.signed.report_garbled -expect fail \
    -match {FAIL lvs imsac__inv_1/cell: report has no Final result line\nok   lvs imsac__inv_1/positional: [^\n]*\nok   lvs imsac__inv_1/between_taps: [^\n]*\nFAIL lvs: 1 of 3 missed} \
    {b=build/tests/lvs_signed && rm -rf $b &&
     make BUILD=$b $b/lvs/inv_1/cell.report $b/lvs/inv_1/positional.report $b/lvs/inv_1/between_taps.report &&
     grep -q '^Final result' $b/lvs/inv_1/cell.report && sed -i '/^Final result/,$d' $b/lvs/inv_1/cell.report &&
     { make BUILD=$b $b/lvs/inv_1/signed; status=$?; ls $b/lvs/inv_1/signed* 2>/dev/null && exit 0; exit $status; }}
# A variant compared with its base without the cell's own set-up (the kit's
# alone): netgen flattens the two as unmatched subcells, and the gate
# refuses the report for want of the pair.
case input.lvs.variant_not_paired -expect fail \
    -match {FAIL lvs imsac__fa_mirror_1_v1/positional: circuit imsac__fa_mirror_1_v1 was not compared with imsac__fa_mirror_1 \(netgen flattens a subcell it cannot pair\)} \
    {make build/lvs/fa_mirror_1_v1/schematics.done && mkdir -p build/tests/lvs_not_paired &&
     netgen -batch lvs "build/lvs/fa_mirror_1_v1/positional.layout.spice imsac__fa_mirror_1_v1__positional" \
         "build/lvs/fa_mirror_1_v1/positional.schematic.spice imsac__fa_mirror_1_v1__positional" \
         $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl build/tests/lvs_not_paired/positional.report \
         >build/tests/lvs_not_paired/positional.log 2>&1
     grep -q 'Flattening unmatched subcell imsac__fa_mirror_1_v1 ' build/tests/lvs_not_paired/positional.report &&
     tclsh flow/check/lvs.tcl -circuit imsac__fa_mirror_1_v1 imsac__fa_mirror_1 \
         imsac__fa_mirror_1_v1/positional build/tests/lvs_not_paired/positional.report}
# A tap that no longer ties the substrate to VGND.
case fault.lvs.tap_tie_removed -copy -patch lvs/tap_tie_removed.patch \
    -expect fail -match {FAIL lvs imsac__inv_1/between_taps: } {make lvs}

# The checker on planted reports.
case input.lvs.clean "tclsh flow/check/lvs.tcl planted $lvs/report_clean.txt"
case input.lvs.no_final -expect fail -match {FAIL lvs planted: report has no Final result line} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_no_final.txt"
case input.lvs.final_not_match -expect fail -match {FAIL lvs planted: final result: Netlists do not match} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_final_not_match.txt"
case input.lvs.mismatch_line -expect fail -match {FAIL lvs planted: Mismatch} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_mismatch_line.txt"
case input.lvs.missing -expect fail -match {FAIL lvs planted: report missing} \
    "tclsh flow/check/lvs.tcl planted $lvs/no_such_report.txt"
case input.lvs.one_of_two -expect fail -match {FAIL lvs: 1 of 2 missed} \
    "tclsh flow/check/lvs.tcl good $lvs/report_clean.txt bad $lvs/report_final_not_match.txt"
# netgen's report of a W just past tolerance in the inner cell of the
# positional compare: the top cell matches, the inner cell has property errors.
case input.lvs.subcell_property_errors -expect fail \
    -match {FAIL lvs planted: property errors in imsac__inv_1 \(sky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:N: w circuit1: 0.64 circuit2: 0.647 \(delta=1.09%, cutoff=1%\)\)} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_subcell_property_errors.txt"
# Each of netgen's three wordings of a property error alone (the cell
# compare's report, with the other two taken out).
case input.lvs.property_circuit_only -expect fail \
    -match {FAIL lvs planted: property errors in imsac__inv_1 \(sky130_fd_pr__nfet_01v8:1 vs} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_property_circuit_only.txt"
case input.lvs.property_list_only -expect fail -match {FAIL lvs planted: property errors in imsac__inv_1\n} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_property_list_only.txt"
case input.lvs.property_top_only -expect fail -match {FAIL lvs planted: property errors in imsac__inv_1\n} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_property_top_only.txt"
# netgen's between-taps report with the inner cell's input contact removed:
# the top cell matches, the inner cell has port errors.
case input.lvs.subcell_port_errors -expect fail \
    -match {FAIL lvs planted: circuit imsac__inv_1: Netlists match uniquely with port errors\.} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_subcell_port_errors.txt"
case input.lvs.subcell_failed -expect fail -match {FAIL lvs planted: subcell failed to match: imsac__inv_1\(0\)} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_subcell_failed.txt"
case input.lvs.no_circuit_result -expect fail -match {FAIL lvs planted: circuit imsac__inv_1: no result line} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_no_circuit_result.txt"
case input.lvs.unparsed_tail -expect fail \
    -match {FAIL lvs planted: unparsed line after the final result: 'Port matching may fail to disambiguate symmetries.'} \
    "tclsh flow/check/lvs.tcl planted $lvs/report_unparsed_tail.txt"
# The schematic removed from a copy.
case input.lvs.cdl_removed -copy -expect fail -match {No rule to make target 'cells/inv_1/imsac__inv_1.cdl'} \
    {rm cells/inv_1/imsac__inv_1.cdl && make lvs}
# Magic would load a cell the GDS does not hold as a new, empty cell.
case input.extract.cell_not_in_gds -expect fail -match {read_gds: imsac__nokit_cell is not in the GDS read} {
    make gds && GDS="$PWD/build/gds/imsac__inv_1.gds" TOP=imsac__nokit_cell OUT=build/tests/extract_missing MODE=lvs \
        flow/run_magic flow/magic/extract.tcl build/tests/extract_missing.log
}
