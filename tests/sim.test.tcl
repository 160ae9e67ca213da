# Functional simulation after extraction: ngspice on each logic cell's
# extracted netlist at every corner against the Verilog model (lib/imsac.v)
# run in Icarus; the tap's extracted connectivity.
# Limits (template): high >= 0.9 x supply, low <= 0.1 x supply, i.e.
# 1.62 / 0.18 V at tt_025C_1v80 and 1.44 / 0.16 V at ss_100C_1v60.
set s tests/cases/sim
set tt tt_025C_1v80
set ss ss_100C_1v60

case gate.sim {make sim}

# Layout faults, each in a damaged copy.
case fault.sim.inv_1_output_cut -copy -patch sim/inv_1_output_cut.patch -expect fail \
    -match {FAIL sim imsac__inv_1 tt_025C_1v80: vector 1 Y = \S+ V, expected low.*FAIL sim imsac__inv_1 ss_100C_1v60: vector 1 Y = \S+ V, expected low} \
    {make sim}
case fault.sim.tap_nwell_tie_removed -copy -patch sim/tap_nwell_tie_removed.patch -expect fail \
    -match {FAIL sim imsac__tap: VPB and VPWR are apart, expected joined} {make sim}
case fault.sim.tap_substrate_tie_removed -copy -patch sim/tap_substrate_tie_removed.patch -expect fail \
    -match {FAIL sim imsac__tap: VGND and VNB are apart, expected joined} {make sim}
case fault.sim.tap_rails_shorted -copy -patch sim/tap_rails_shorted.patch -expect fail \
    -match {FAIL sim imsac__tap: VGND and VPB are joined, expected apart} {make sim}
# An inner node cut in each layout procedure of each adder (v1's draws the
# adders too): the mirror adder's cbar, so that the sum
# stage's cbar gates float and SUM misses at vector 001 (A=0 B=0 CIN=1);
# the transmission-gate adder's abar, so that p floats while B is high and
# SUM misses at vector 010 (A=0 B=1 CIN=0); the half adder's xn, so that
# the SUM inverter's gate floats and SUM misses at vector 01 (A=0 B=1); in
# each cell drawn so, at both corners.
foreach {patch vector cells} {
    fa_v1_cbar_cut 001 {imsac__fa_mirror_1 imsac__fa_mirror_1_v1}
    fa_v2_cbar_cut 001 {imsac__fa_mirror_1_v2}
    tg_v1_abar_cut 010 {imsac__fa_tg_1 imsac__fa_tg_1_v1}
    tg_v2_abar_cut 010 {imsac__fa_tg_1_v2}
    ha_v1_xn_cut   01  {imsac__ha_1 imsac__ha_1_v1}
    ha_v2_xn_cut   01  {imsac__ha_1_v2}
} {
    set match {}
    foreach corner [list $tt $ss] {
        foreach cell $cells {
            lappend match "FAIL sim $cell $corner: .*vector $vector SUM = \\S+ V, expected high"
        }
    }
    case fault.sim.$patch -copy -patch lvs/$patch.patch -expect fail -match [join $match .*] {make sim}
}
# A port in two pieces joined only by its label (fa_tg_1_v1's CIN jog
# cut, tests/lvs.test.tcl): the extraction keeps the pieces apart, so the
# transmission gates' CIN node floats, and the simulation finds SUM low
# where one of A and B is high and CIN low (the library cell fa_tg_1
# comes first). Before issue 14's redraw the extraction named the second
# piece as a port of its own (CIN_uq0) and the simulation refused the
# netlist; since, its ports are the cell's, and the vectors catch it.
case fault.sim.tg_v1_cin_jog_cut -copy -patch lvs/tg_v1_cin_jog_cut.patch -expect fail \
    -match {FAIL sim imsac__fa_tg_1 tt_025C_1v80: vector 010 SUM = \S+ V, expected high.*FAIL sim imsac__fa_tg_1_v1 tt_025C_1v80: vector 010 SUM = \S+ V, expected high} \
    {make sim}
# A model that is not the netlist's logic (inv_1 written as a buffer).
case fault.sim.model_buffer -copy -patch sim/model_buffer.patch -expect fail \
    -match {FAIL sim imsac__inv_1 tt_025C_1v80: vector 0 Y = \S+ V, expected low.*vector 1 Y = \S+ V, expected high} \
    {make sim}

# Runs not at their corner, each in a copy where one word of the deck
# writer changed for every corner (the case c-sim-corner's two inputs,
# tests/fixtures/c-sim-corner, and the supply): tt still passes, ss fails
# by what ngspice read back.
foreach {patch message} {
    ss_at_tt_models {the run was not at the corner's model section ss: nfet current \S+ A, the reference's 0.000281876 A; pfet current \S+ A, the reference's 0.000125889 A}
    ss_at_25C       {the run was at 25 C, not the corner's 100 C}
    supply_1v80     {the run's supply was 1.8 V, not the corner's 1.6 V}
} {
    case fault.sim.$patch -copy -patch sim/$patch.patch -expect fail \
        -match "PASS sim $tt: ngspice ran at 25 C and 1.8 V.*FAIL sim $ss: $message" {make sim}
}

# The checker on planted ngspice outputs (inv_1 expected 1 at vector 0, 0 at
# 1), against planted reference runs (tests/cases/sim/reference).
proc sim_check {expected tt_log ss_log {references reference}} {
    global s tt ss
    return "tclsh flow/sim/check.tcl $s/$expected $s/$references $tt=$s/$tt_log $ss=$s/$ss_log"
}
case input.sim.clean [sim_check expected_inv_1.txt clean_tt.txt clean_ss.txt]
# Just past and just inside each limit, at each corner; the other corner clean.
foreach {name log corner vector side volts} {
    tt_high_below tt_high_below.txt tt_025C_1v80 0 high 1.6199
    tt_low_above  tt_low_above.txt  tt_025C_1v80 1 low  0.1801
    ss_high_below ss_high_below.txt ss_100C_1v60 0 high 1.4399
    ss_low_above  ss_low_above.txt  ss_100C_1v60 1 low  0.1601
} {
    set other [expr {$corner eq $tt ? $ss : $tt}]
    set logs [expr {$corner eq $tt ? [list $log clean_ss.txt] : [list clean_tt.txt $log]}]
    case limit.sim.$name -expect fail \
        -match "FAIL sim imsac__inv_1 $corner: vector $vector Y = $volts V, expected $side" \
        [sim_check expected_inv_1.txt {*}$logs]
    # The other corner still passes in the same run.
    case limit.sim.$name.other_corner_passes \
        "[sim_check expected_inv_1.txt {*}$logs] > build/tests/sim.$name.out;
         grep -q 'PASS sim imsac__inv_1 $other:' build/tests/sim.$name.out"
}
foreach {name logs} {
    tt_high_inside {tt_high_inside.txt clean_ss.txt}
    tt_low_inside  {tt_low_inside.txt clean_ss.txt}
    ss_high_inside {clean_tt.txt ss_high_inside.txt}
    ss_low_inside  {clean_tt.txt ss_low_inside.txt}
} {
    case limit.sim.$name [sim_check expected_inv_1.txt {*}$logs]
}

# Lowest high and highest low over vectors, on a made-up two-input cell
# (xor2: two high and two low vectors), the bad level first and second.
foreach {name vector volts side} {
    high_first_bad  01 1.5000 high
    high_second_bad 10 1.5000 high
    low_first_bad   00 0.3000 low
    low_second_bad  11 0.3000 low
} {
    case order.sim.$name -expect fail \
        -match "FAIL sim imsac__xor2 tt_025C_1v80: vector $vector Y = $volts V, expected $side" \
        [sim_check expected_xor2.txt xor2_$name.txt xor2_clean_ss.txt]
}
foreach name {spread_a spread_b} {
    case order.sim.$name \
        "[sim_check expected_xor2.txt xor2_$name.txt xor2_clean_ss.txt] > build/tests/sim.$name.out;
         grep -q 'PASS sim imsac__xor2 tt_025C_1v80: 4 output levels as the Verilog model, lowest high 1.6500 V, highest low 0.1000 V' build/tests/sim.$name.out"
}

# Damaged or missing results.
foreach {name log message} {
    level_garbled tt_level_garbled.txt {level line not read}
    cut_short     tt_cut_short.txt     {ngspice did not reach the end of its deck}
    error_line    tt_error_line.txt    {ngspice: Error: measure}
    level_extra   tt_level_extra.txt   {a level for imsac__inv_1 1 Z, which nothing expects}
    level_twice   tt_level_twice.txt   {two levels for imsac__inv_1 1 Y}
    wrong_supply  tt_wrong_supply.txt  {the run's supply was 1.6 V, not the corner's 1.8 V}
    corners_swapped clean_ss.txt       {is not the run at tt_025C_1v80}
    log_missing   no_such.txt          {no ngspice output tests/cases/sim/no_such.txt}
} {
    case input.sim.$name -expect fail -match "FAIL sim tt_025C_1v80: .*$message" \
        [sim_check expected_inv_1.txt $log clean_ss.txt]
}
case input.sim.level_missing -expect fail -match {FAIL sim imsac__inv_1 tt_025C_1v80: no level for vector 1 Y} \
    [sim_check expected_inv_1.txt tt_level_missing.txt clean_ss.txt]
case input.sim.corner_not_given -expect fail -match {FAIL sim ss_100C_1v60: no ngspice output given} \
    "tclsh flow/sim/check.tcl $s/expected_inv_1.txt $s/reference $tt=$s/clean_tt.txt"

# What a run read back of itself, against its corner: each log written
# from a clean one with one imsac_run line changed (WORDS: the quantity and
# its value, or "none" to drop the line, "twice" to write it twice).
proc sim_run_case {name corner words expect match} {
    global s tt ss
    set clean [expr {$corner eq $tt ? "clean_tt.txt" : "clean_ss.txt"}]
    set log build/tests/sim.run.$name.txt
    lassign $words quantity value
    switch -- $value {
        none    { set edit "/^imsac_run $quantity /d" }
        twice   { set edit "/^imsac_run $quantity /p" }
        default { set edit "s/^imsac_run $quantity .*/imsac_run $quantity $value/" }
    }
    set logs [expr {$corner eq $tt ? "$tt=$log $ss=$s/clean_ss.txt" : "$tt=$s/clean_tt.txt $ss=$log"}]
    set command "mkdir -p build/tests && sed '$edit' $s/$clean > $log && tclsh flow/sim/check.tcl $s/expected_inv_1.txt $s/reference $logs"
    if {$expect eq "pass"} {
        case input.sim.run.$name $command
    } else {
        case input.sim.run.$name -expect fail -match $match $command
    }
}
# The probe currents: just past and just inside sim_probe_rel (0.001) of the
# reference's on each side, one current at one corner while the other
# current and the other corner pass.
foreach {corner section quantity reference} [list \
        $tt tt nfet_current 0.000476884 $tt tt pfet_current 0.000182959 \
        $ss ss nfet_current 0.000281876 $ss ss pfet_current 0.000125889] {
    set other [expr {$corner eq $tt ? $ss : $tt}]
    set label [string map {_ " "} $quantity]
    foreach {side past inside} {above 1.0011 1.0009 below 0.9989 0.9991} {
        set value [format %.6g [expr {$reference * $past}]]
        set miss "FAIL sim $corner: the run was not at the corner's model section $section: $label $value A, the reference's $reference A \\(limit 0.001"
        # The corners' lines in the template's order, tt first.
        set match [expr {$corner eq $tt ? "$miss.*PASS sim $other: ngspice ran" : "PASS sim $other: ngspice ran.*$miss"}]
        sim_run_case $corner.$quantity.$side $corner [list $quantity $value] fail $match
        sim_run_case $corner.$quantity.${side}_inside $corner [list $quantity [format %.6g [expr {$reference * $inside}]]] pass {}
    }
}
# The ss run at the tt section's currents at 100 C and 1.60 V (the first
# input of the case c-sim-corner, as the check reads it), and at 25 C (its
# second).
case input.sim.run.ss_at_tt_models -expect fail \
    -match {FAIL sim ss_100C_1v60: the run was not at the corner's model section ss: nfet current 0.000333402 A, the reference's 0.000281876 A; pfet current 0.00014834 A} \
    "mkdir -p build/tests && sed 's/^imsac_run nfet_current .*/imsac_run nfet_current 0.000333402/; s/^imsac_run pfet_current .*/imsac_run pfet_current 0.00014834/' $s/clean_ss.txt > build/tests/sim.run.ss_tt.txt &&
     tclsh flow/sim/check.tcl $s/expected_inv_1.txt $s/reference $tt=$s/clean_tt.txt $ss=build/tests/sim.run.ss_tt.txt"
# Temperature and supply must equal the name's: one step of ngspice's
# printed digits off on each side.
foreach {name corner words message} [list \
    ss_at_25C          $ss {temperature 25}      {the run was at 25 C, not the corner's 100 C} \
    ss_temp_above      $ss {temperature 100.001} {the run was at 100.001 C, not the corner's 100 C} \
    ss_temp_below      $ss {temperature 99.9999} {the run was at 99.9999 C, not the corner's 100 C} \
    tt_supply_above    $tt {supply 1.80001}      {the run's supply was 1.80001 V, not the corner's 1.8 V} \
    tt_supply_below    $tt {supply 1.79999}      {the run's supply was 1.79999 V, not the corner's 1.8 V} \
    tt_nfet_missing    $tt {nfet_current none}   {ngspice read back no nfet_current} \
    tt_nfet_twice      $tt {nfet_current twice}  {nfet_current read back twice} \
    tt_nfet_garbled    $tt {nfet_current 4.7e-4A} {run line not read: 'imsac_run nfet_current 4.7e-4A'} \
] {
    sim_run_case $name $corner $words fail "FAIL sim $corner: .*$message"
}
# The reference runs: missing, another corner's, cut short.
case input.sim.reference_missing -expect fail -match {FAIL sim tt_025C_1v80: no ngspice output build/tests/sim.no_reference/tt_025C_1v80.txt} \
    "tclsh flow/sim/check.tcl $s/expected_inv_1.txt build/tests/sim.no_reference $tt=$s/clean_tt.txt $ss=$s/clean_ss.txt"
case input.sim.reference_other_corner -expect fail -match {FAIL sim tt_025C_1v80: \S+sim.swapped_reference/tt_025C_1v80.txt is not the run at tt_025C_1v80: 'imsac_reference ss_100C_1v60 ss 100 1.6'} \
    "mkdir -p build/tests/sim.swapped_reference && cp $s/reference/ss_100C_1v60.txt build/tests/sim.swapped_reference/tt_025C_1v80.txt &&
     cp $s/reference/ss_100C_1v60.txt build/tests/sim.swapped_reference/ &&
     tclsh flow/sim/check.tcl $s/expected_inv_1.txt build/tests/sim.swapped_reference $tt=$s/clean_tt.txt $ss=$s/clean_ss.txt"
case input.sim.reference_cut -expect fail -match {FAIL sim ss_100C_1v60: \S+sim.cut_reference/ss_100C_1v60.txt: ngspice did not reach the end of its deck} \
    "mkdir -p build/tests/sim.cut_reference && cp $s/reference/tt_025C_1v80.txt build/tests/sim.cut_reference/ &&
     grep -v '^imsac: done' $s/reference/ss_100C_1v60.txt > build/tests/sim.cut_reference/ss_100C_1v60.txt &&
     tclsh flow/sim/check.tcl $s/expected_inv_1.txt build/tests/sim.cut_reference $tt=$s/clean_tt.txt $ss=$s/clean_ss.txt"
case input.sim.reference_at_25C -expect fail \
    -match {FAIL sim ss_100C_1v60: the reference run was at 25 C, not the corner's 100 C} \
    "mkdir -p build/tests/sim.reference_25C && cp $s/reference/tt_025C_1v80.txt build/tests/sim.reference_25C/ &&
     sed 's/^imsac_run temperature .*/imsac_run temperature 25/' $s/reference/ss_100C_1v60.txt > build/tests/sim.reference_25C/ss_100C_1v60.txt &&
     tclsh flow/sim/check.tcl $s/expected_inv_1.txt build/tests/sim.reference_25C $tt=$s/clean_tt.txt $ss=$s/clean_ss.txt"
case input.sim.reference_supply_off -expect fail \
    -match {FAIL sim tt_025C_1v80: the reference run's supply was 1.6 V, not the corner's 1.8 V} \
    "mkdir -p build/tests/sim.reference_supply && cp $s/reference/ss_100C_1v60.txt build/tests/sim.reference_supply/ &&
     sed 's/^imsac_run supply .*/imsac_run supply 1.6/' $s/reference/tt_025C_1v80.txt > build/tests/sim.reference_supply/tt_025C_1v80.txt &&
     tclsh flow/sim/check.tcl $s/expected_inv_1.txt build/tests/sim.reference_supply $tt=$s/clean_tt.txt $ss=$s/clean_ss.txt"
# The reference writer takes its corner from the name alone.
case input.sim.reference_name_unread -expect fail -match {FAIL sim nokit reference: corner name 'nokit' does not parse} \
    "tclsh flow/sim/reference.tcl nokit build/tests/sim.reference_nokit.log"
case input.sim.reference_section_unknown -expect fail -match {FAIL sim nokit_100C_1v60 reference: corner nokit_100C_1v60: model section 'nokit' is not in the kit's combined library} \
    "tclsh flow/sim/reference.tcl nokit_100C_1v60 build/tests/sim.reference_nokit.log"
case input.sim.expected_garbled -expect fail -match {FAIL sim: tests/cases/sim/expected_garbled.txt: line not read} \
    [sim_check expected_garbled.txt clean_tt.txt clean_ss.txt]
case input.sim.expected_missing -expect fail -match {FAIL sim: no expected outputs} \
    [sim_check no_such_expected.txt clean_tt.txt clean_ss.txt]
case input.sim.netlist_missing -expect fail -match {FAIL sim: no extracted netlist} \
    "tclsh flow/sim/run.tcl build/tests/sim.no_pex build/tests/sim.netlist_missing"
case input.sim.model_gives_x -expect fail -match {FAIL sim expected outputs: the model gives imsac__inv_1 Y = x} \
    "tclsh flow/sim/expect.tcl $s/model_x.v build/tests/sim.x.txt build/tests/sim.model_gives_x"
case input.sim.model_missing -expect fail -match {FAIL sim expected outputs: no Verilog model} \
    "tclsh flow/sim/expect.tcl $s/no_such_model.v build/tests/sim.m.txt build/tests/sim.model_missing"
case input.sim.tap_extraction_missing -expect fail -match {FAIL sim imsac__tap: no extraction} \
    "tclsh flow/sim/physical.tcl tap build/tests/no_such.ext"
