# DRC gates: Magic full style and the kit's KLayout deck, on every cell
# between taps and in an abutment array.
set drc tests/cases/drc

case gate.drc.magic {make drc-magic}
case gate.drc.klayout {make drc-klayout}

# A spacing one grid step below li1 spacing: each gate alone must report it.
case fault.drc.magic.li_spacing -copy -patch drc/li_spacing_below_rule.patch \
    -expect fail -match {FAIL drc-magic imsac__inv_1__between_taps: \d+ Magic DRC errors \(error tiles\), \d+ boxes: .*li\.3} \
    {make drc-magic}
case fault.drc.klayout.li_spacing -copy -patch drc/li_spacing_below_rule.patch \
    -expect fail -match {FAIL drc-klayout imsac__inv_1__between_taps: \d+ KLayout DRC items \(.*li\.3} \
    {make drc-klayout}
# The same edit at exactly the rule passes both.
case limit.drc.li_spacing_at_rule -copy -patch drc/li_spacing_at_rule.patch {make drc}
# Magic told a misspelt style keeps drc(fast): the style read back fails.
case fault.drc.magic.style_misspelt -copy -patch drc/style_misspelt.patch -expect fail \
    -match {FAIL drc-magic imsac__inv_1__between_taps: DRC style read back from Magic is 'drc\(fast\)', not drc\(full\)} \
    {make drc-magic}

# The checkers on planted reports: one error is past the limit of zero.
# Magic's two counts (error tiles, boxes listed) are each judged: one of
# them at 1 with the other at 0 is a disagreement, itself a failure.
case limit.drc.magic.one_error -expect fail \
    -match {FAIL drc-magic imsac__inv_1__array: 1 Magic DRC errors \(error tiles\), 1 boxes: rule \{Local} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_one_error.txt"
case limit.drc.magic.boxes_without_tiles -expect fail \
    -match {FAIL drc-magic imsac__inv_1__array: Magic's counts disagree: 0 error tiles but 1 boxes listed} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_boxes_without_tiles.txt"
case limit.drc.magic.tiles_without_boxes -expect fail \
    -match {FAIL drc-magic imsac__inv_1__array: Magic's counts disagree: 1 error tiles but 0 boxes listed} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_tiles_without_boxes.txt"
case limit.drc.magic.clean "tclsh flow/check/magic_drc.tcl $drc/magic_report_clean.txt"
# Each rule is named once.
case limit.drc.klayout.one_item -expect fail -match {FAIL drc-klayout imsac__inv_1__array: 1 KLayout DRC items \(li\.3\)\n} \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/klayout_one_item.lyrdb.xml $drc/klayout_all_sections.txt"
case limit.drc.klayout.clean \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/klayout_clean.lyrdb.xml $drc/klayout_all_sections.txt"
# One row fails while the others pass.
case limit.drc.magic.one_of_two -expect fail -match {FAIL drc-magic: 1 of 2 missed} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_clean.txt $drc/magic_report_one_error.txt"

# Removed or garbled input.
case input.drc.magic.missing -expect fail -match {FAIL drc-magic \S+: report missing} \
    "tclsh flow/check/magic_drc.tcl $drc/no_such_report.txt"
case input.drc.magic.cut -expect fail -match {report cut short} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_cut.txt"
case input.drc.magic.fast_style -expect fail \
    -match {FAIL drc-magic imsac__inv_1__array: DRC style read back from Magic is 'drc\(fast\)', not drc\(full\)} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_fast_style.txt"
case input.drc.magic.unparsed -expect fail -match {unparsed line} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_unparsed.txt"
case input.drc.magic.empty_count -expect fail \
    -match {FAIL drc-magic imsac__inv_1__array: Magic gave an empty errors count} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_empty_count.txt"
case input.drc.magic.no_boxes -expect fail -match {FAIL drc-magic imsac__inv_1__array: no boxes count} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_no_boxes.txt"
case input.drc.magic.no_cell -expect fail -match {FAIL drc-magic \S+magic_report_no_cell.txt: no cell line} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_no_cell.txt"
case input.drc.magic.none -expect fail -match {FAIL drc-magic: nothing was judged} \
    "tclsh flow/check/magic_drc.tcl"
case input.drc.klayout.no_feol -expect fail -match {no 'FEOL section': rules did not run} \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/klayout_clean.lyrdb.xml $drc/klayout_no_feol.txt"
case input.drc.klayout.cut -expect fail -match {report cut short} \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/klayout_cut.lyrdb.xml $drc/klayout_all_sections.txt"
case input.drc.klayout.other_top -expect fail -match {report is not for top cell} \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/klayout_other_top.lyrdb.xml $drc/klayout_all_sections.txt"
case input.drc.klayout.missing -expect fail -match {report or log missing} \
    "tclsh flow/check/klayout_drc.tcl imsac__inv_1__array $drc/no_such.lyrdb.xml $drc/klayout_all_sections.txt"
# A cell GDS cut short: the row writer refuses it (KLayout's reader stops
# at the cut). The whole file, cut at its own size, passes.
foreach bytes {1600 2000 2550} {
    case input.drc.gds_cut_$bytes -copy -expect fail \
        -match "row_gds.py: cannot read \\S+/imsac__inv_1.gds: Unexpected end-of-file" \
        "make gds && head -c $bytes build/gds/imsac__inv_1.gds > cut && mv cut build/gds/imsac__inv_1.gds && make drc-magic"
}
case input.drc.gds_whole -copy \
    {make gds && head -c $(stat -c %s build/gds/imsac__inv_1.gds) build/gds/imsac__inv_1.gds > cut &&
     mv cut build/gds/imsac__inv_1.gds && make drc-magic}

# imsac::poly_contact refuses a contact whose NPC (licon grown by
# npc_licon_enclosure) would stand closer than half of npc.2 to an edge of
# the cell: one grid step past the limit on each edge fails, at it passes.
foreach {edge x y past_x past_y} {left 0.32 1.545 0.315 1.545  right 1.12 1.545 1.125 1.545
                                  bottom 0.72 0.32 0.72 0.315  top 0.72 3.01 0.72 3.015} {
    case limit.drc.npc_margin.${edge}_past -expect fail \
        -match "poly_contact: the contact at \\($past_x, $past_y\\) is 0.315 um from the cell's $edge edge, less than 0.32 um" \
        "X=$past_x Y=$past_y flow/run_magic $drc/npc_margin.tcl build/tests/npc_margin_${edge}_past.log"
    case limit.drc.npc_margin.${edge}_at \
        "X=$x Y=$y flow/run_magic $drc/npc_margin.tcl build/tests/npc_margin_${edge}_at.log"
}

# The case c-npc-mirror (tests/fixtures/c-npc-mirror): a row tap | inv_1 FN |
# inv_1 N | tap, written as the block's merge writes GDS; the kit's deck
# must find 0 items on it (both gates judge it among the rows, as
# case__c_npc_mirror).
case fixture.c_npc_mirror.klayout {
    make build/rows/case__c_npc_mirror.lyrdb &&
    tclsh flow/check/klayout_drc.tcl case__c_npc_mirror build/rows/case__c_npc_mirror.lyrdb \
        build/rows/case__c_npc_mirror.klayout.log
}
# Shapes within half their spacing of an edge, each planted in inv_1 alone
# (every other row passes): NPC, which Magic writes, by a side edge; poly
# by the top edge (the row above shares VPWR) and the bottom edge (the row
# below shares VGND). One grid step past half the rule fails, at it passes.
# NPC one step closer to the left edge: the array's left-to-left abutment
# and c-npc-mirror's (FN beside N) find npc.2; to the right edge: the
# array's right-to-right abutment alone.
case fault.drc.klayout.npc_left_past_half -copy -patch drc/npc_left_past_half.patch -expect fail \
    -match {ok   drc-klayout imsac__inv_1__between_taps: 0 KLayout.*FAIL drc-klayout imsac__inv_1__array: \d+ KLayout DRC items \(npc\.2\)\n.*FAIL drc-klayout case__c_npc_mirror: 1 KLayout DRC items \(npc\.2\)\nFAIL drc-klayout: 2 of \d+ missed} \
    {make drc-klayout}
case fault.drc.klayout.npc_right_past_half -copy -patch drc/npc_right_past_half.patch -expect fail \
    -match {FAIL drc-klayout imsac__inv_1__array: \d+ KLayout DRC items \(npc\.2\)\n.*FAIL drc-klayout: 1 of \d+ missed} \
    {make drc-klayout}
case limit.drc.npc_right_at_half -copy -patch drc/npc_right_at_half.patch {make drc}
# Magic's DRC holds no NPC rule (Magic generates NPC itself and bridges it
# within a cell): both NPC faults pass it, a listed miss of that gate.
foreach side {left right} {
    case fault.drc.magic.npc_${side}_past_half -copy -patch drc/npc_${side}_past_half.patch -expect fail \
        -miss "Magic's DRC has no NPC rule; the kit's KLayout deck alone judges NPC" \
        -match {FAIL drc-magic imsac__inv_1__array} {make drc-magic}
}
foreach edge {top bottom} {
    foreach gate {magic klayout} {
        case fault.drc.$gate.poly_${edge}_past_half -copy -patch drc/poly_${edge}_past_half.patch -expect fail \
            -match "FAIL drc-$gate imsac__inv_1__array: \\d+ \\S+ DRC \[^\n\]*poly\\.2.*FAIL drc-$gate: 1 of \\d+ missed" \
            "make drc-$gate"
    }
    case limit.drc.poly_${edge}_at_half -copy -patch drc/poly_${edge}_at_half.patch {make drc}
}

# The row writer refuses a placement it cannot read or place; its read-back
# of the written row (every placement, no shape in the row cell) runs on
# every row the gates judge.
foreach {file match} {
    placement_garbled.txt      {row_gds.py: \S+:3: not 'CELL N\|S\|FN\|FS X \[Y\]': imsac__inv_1 NE 1}
    placement_unknown_cell.txt {row_gds.py: \S+:3: no GDS given holds the cell imsac__nand2_1}
    placement_overlap.txt      {row_gds.py: \S+:3: imsac__tap at 2 0 overlaps a cell placed before it}
    placement_empty.txt        {row_gds.py: \S+ places no cell}
} {
    case input.drc.row_gds.[file rootname $file] -expect fail -match $match \
        "make build/gds/imsac__inv_1.gds build/gds/imsac__tap.gds && mkdir -p build/tests &&
         \$PYTHON_EXE flow/drc/row_gds.py row $drc/$file build/tests/[file rootname $file].gds 0.48 3.33 \
             build/gds/imsac__inv_1.gds build/gds/imsac__tap.gds"
}
