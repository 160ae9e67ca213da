# DRC gates: Magic full style and the kit's KLayout deck, on every cell
# between taps and in an abutment array.
set drc tests/cases/drc

case gate.drc.magic {make drc-magic}
case gate.drc.klayout {make drc-klayout}

# A spacing one grid step below li1 spacing: each gate alone must report it.
case fault.drc.magic.li_spacing -copy -patch drc/li_spacing_below_rule.patch \
    -expect fail -match {FAIL drc-magic imsac__inv_1__between_taps: \d+ Magic DRC errors: .*li\.3} \
    {make drc-magic}
case fault.drc.klayout.li_spacing -copy -patch drc/li_spacing_below_rule.patch \
    -expect fail -match {FAIL drc-klayout imsac__inv_1__between_taps: \d+ KLayout DRC items \(.*li\.3} \
    {make drc-klayout}
# The same edit at exactly the rule passes both.
case limit.drc.li_spacing_at_rule -copy -patch drc/li_spacing_at_rule.patch {make drc}

# The checkers on planted reports: one error is past the limit of zero.
case limit.drc.magic.one_error -expect fail -match {FAIL drc-magic imsac__inv_1__array: 1 Magic DRC errors} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_one_error.txt"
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
case input.drc.magic.fast_style -expect fail -match {not drc\(full\)} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_fast_style.txt"
case input.drc.magic.unparsed -expect fail -match {unparsed line} \
    "tclsh flow/check/magic_drc.tcl $drc/magic_report_unparsed.txt"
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
# A cell GDS cut short (Magic itself reads it with only "Unexpected EOF"):
# read_gds refuses it. The whole file, cut at its own size, passes.
foreach bytes {1600 2000 2550} {
    case input.drc.gds_cut_$bytes -copy -expect fail \
        -match "run_magic: flow/magic/rows.tcl stopped before its end.*read_gds: \\S+/imsac__inv_1.gds is cut short" \
        "make gds && head -c $bytes build/gds/imsac__inv_1.gds > cut && mv cut build/gds/imsac__inv_1.gds && make drc-magic"
}
case input.drc.gds_whole -copy \
    {make gds && head -c $(stat -c %s build/gds/imsac__inv_1.gds) build/gds/imsac__inv_1.gds > cut &&
     mv cut build/gds/imsac__inv_1.gds && make drc-magic}
