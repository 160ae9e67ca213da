# Verilog view: modules from the cell definitions, specify delays from the
# Liberty files (cell_rise, cell_fall at the template's index point).
# Made-up Liberty pairs in tests/cases/verilog: pair a has rise > fall and
# ss slower than tt; pair b has rise < fall and ss faster than tt, so a
# swap of edges or corners shows in both orders. In both, the adder's SUM
# has one timing group of each sense for each input, the negative one the
# slower, so a swap of the senses shows too. The first arc of the view is
# imsac__fa_mirror_1 A -> COUT.
set v tests/cases/verilog

# The committed view equals the one regenerated from the characterization,
# and agrees with the committed Liberty files.
case gate.verilog.regen {make regen-verilog}
case gate.verilog.committed "tclsh flow/verilog/check.tcl lib/imsac.v lib build/tests/verilog.committed"

# The writer and its check on both made-up pairs.
foreach pair {a b} {
    case verilog.pair_$pair "make verilog LIBERTY_DIR=$v/$pair BUILD=build/tests/verilog.pair_$pair"
}
# A view checked against the other pair's Liberty, both ways.
foreach {view liberty} {a b b a} {
    case verilog.view_${view}_liberty_$liberty -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> COUT rise: specify .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> COUT rise: specify} \
        "tclsh flow/verilog/write.tcl $v/$view build/tests/verilog.$view.v &&
         tclsh flow/verilog/check.tcl build/tests/verilog.$view.v $v/$liberty build/tests/verilog.view_${view}_liberty_$liberty"
}

# Writer faults, each on both pairs.
foreach pair {a b} {
    case fault.verilog.rise_fall_swapped.$pair -copy -patch verilog/rise_fall_swapped.patch -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> COUT rise: specify .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> COUT rise: specify} \
        "make verilog LIBERTY_DIR=$v/$pair"
    case fault.verilog.corners_swapped.$pair -copy -patch verilog/corners_swapped.patch -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> COUT rise: specify .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> COUT rise: specify} \
        "make verilog LIBERTY_DIR=$v/$pair"
    foreach extreme {largest smallest} {
        case fault.verilog.table_$extreme.$pair -copy -patch verilog/table_$extreme.patch -expect fail \
            -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> COUT rise: specify .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> COUT rise: specify} \
            "make verilog LIBERTY_DIR=$v/$pair"
    }
    case fault.verilog.timescale_ps.$pair -copy -patch verilog/timescale_ps.patch -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> SUM rise: Icarus delay 0.000000 ns.*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> SUM rise: Icarus delay 0.000000 ns} \
        "make verilog LIBERTY_DIR=$v/$pair"
    # SUM's state-dependent paths with the other sense's delays; and with
    # each condition naming a state of the other sense, which only Icarus's
    # delays show.
    case fault.verilog.sum_senses_swapped.$pair -copy -patch verilog/sum_senses_swapped.patch -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> SUM rise: specify .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> SUM rise: specify} \
        "make verilog LIBERTY_DIR=$v/$pair"
    case fault.verilog.sum_state_flipped.$pair -copy -patch verilog/sum_state_flipped.patch -expect fail \
        -match {FAIL verilog tt_025C_1v80: imsac__fa_mirror_1 A rise -> SUM rise: Icarus delay .*FAIL verilog ss_100C_1v60: imsac__fa_mirror_1 A rise -> SUM rise: Icarus delay} \
        "make verilog LIBERTY_DIR=$v/$pair"
}

# Damaged or missing inputs.
case input.verilog.liberty_garbled -expect fail \
    -match {FAIL verilog: \S+/garbled/imsac__tt_025C_1v80.lib line 62: file ends where} \
    "make verilog LIBERTY_DIR=$v/garbled BUILD=build/tests/verilog.garbled"
case input.verilog.index_point_off_grid -expect fail \
    -match {FAIL verilog: imsac__tt_025C_1v80.lib: imsac__fa_mirror_1 A -> COUT: index point \(0.1225, 0.002924\) is not in the table's index \(0.0100000000 0.1200000000 } \
    "make verilog LIBERTY_DIR=$v/offgrid BUILD=build/tests/verilog.offgrid"
case input.verilog.arc_missing -expect fail \
    -match {FAIL verilog: imsac__inv_1 at ss_100C_1v60: Liberty arcs \{\}, the function needs \{A->Y\}} \
    "make verilog LIBERTY_DIR=$v/missing_arc BUILD=build/tests/verilog.missing_arc"
# A Liberty sense the function does not have: SUM's negative group from A
# marked positive, COUT's group from B marked negative.
foreach {name from match} {
    sum_both_positive {/related_pin : "A";/,/timing_sense/ s/"negative_unate"/"positive_unate"/}
        {imsac__fa_mirror_1 A -> SUM: Liberty senses \{positive_unate positive_unate\}, the function's \{negative_unate positive_unate\}}
    cout_negative {/pin ("COUT")/,/pin ("SUM")/ {/related_pin : "B";/,/timing_sense/ s/"positive_unate"/"negative_unate"/}}
        {imsac__fa_mirror_1 B -> COUT: Liberty senses \{negative_unate\}, the function's \{positive_unate\}}
} {
    case input.verilog.$name -expect fail -match "FAIL verilog: imsac__tt_025C_1v80.lib: $match" \
        "mkdir -p build/tests/verilog.$name && cp $v/a/*.lib build/tests/verilog.$name/ &&
         sed -i '$from' build/tests/verilog.$name/imsac__tt_025C_1v80.lib &&
         ! cmp -s $v/a/imsac__tt_025C_1v80.lib build/tests/verilog.$name/imsac__tt_025C_1v80.lib &&
         tclsh flow/verilog/write.tcl build/tests/verilog.$name build/tests/verilog.$name/imsac.v"
}
case input.verilog.liberty_missing -expect fail \
    -match {No rule to make target 'tests/cases/verilog/none/imsac__tt_025C_1v80.lib'} \
    "make verilog LIBERTY_DIR=$v/none BUILD=build/tests/verilog.none"
case input.verilog.view_missing -expect fail \
    -match {FAIL verilog tt_025C_1v80: no view .*FAIL verilog ss_100C_1v60: no view} \
    "tclsh flow/verilog/check.tcl build/tests/no_such_view.v $v/a build/tests/verilog.view_missing"
case input.verilog.view_cut -expect fail -match {FAIL verilog tt_025C_1v80: iverilog .* does not compile} \
    "tclsh flow/verilog/write.tcl $v/a build/tests/verilog.whole.v &&
     head -n 40 build/tests/verilog.whole.v > build/tests/verilog.cut.v &&
     tclsh flow/verilog/check.tcl build/tests/verilog.cut.v $v/a build/tests/verilog.view_cut"

# The regeneration gate.
case regen.verilog.same -copy "make library-verilog LIBERTY_DIR=$v/a && make regen-verilog LIBERTY_DIR=$v/a"
case regen.verilog.other_liberty -copy -expect fail -match {FAIL regen-verilog: lib/imsac.v differs} \
    "make regen-verilog LIBERTY_DIR=$v/a"
case regen.verilog.one_digit -copy -expect fail -match {FAIL regen-verilog: lib/imsac.v differs} \
    "make library-verilog LIBERTY_DIR=$v/a &&
     sed -i 's/(0.0520, 0.0360)/(0.0521, 0.0360)/' lib/imsac.v && grep -q '(0.0521, 0.0360)' lib/imsac.v &&
     make regen-verilog LIBERTY_DIR=$v/a"
case regen.verilog.missing -copy -expect fail -match {FAIL regen-verilog: lib/imsac.v is missing} \
    "rm -f lib/imsac.v && make regen-verilog LIBERTY_DIR=$v/a"

# Liberty functions to Verilog expressions, against truth tables in Icarus.
case verilog.functions "tclsh flow/verilog/truth.tcl $v/functions.txt build/tests/verilog.functions"
case verilog.functions_one_wrong -expect fail \
    -match {FAIL verilog functions: "A B \+ C'" gives 10101011, expected 10101010} \
    "tclsh flow/verilog/truth.tcl $v/functions_one_wrong.txt build/tests/verilog.functions_one_wrong"
