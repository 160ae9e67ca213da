# LVS gate: Magic extraction against the hand-written CDL with the kit's
# netgen set-up; each logic cell alone, by position, and between taps.
set lvs tests/cases/lvs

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
# Two ports swapped in the subcircuit line: only the positional compare sees it.
case fault.lvs.ports_swapped -copy -patch lvs/ports_swapped.patch \
    -expect fail -match {FAIL lvs imsac__inv_1/positional: .*Mismatch} {make lvs}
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
