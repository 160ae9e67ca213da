# Characterization and the Liberty gates (char/, flow/mk/char.mk).
# Synthetic inputs come from templates in tests/cases/char/ (filled by
# fill.tcl) and are written under build/tests/char/.

set char_cases tests/cases/char
set char_scratch build/tests/char

# A command that fills TEMPLATE into OUT with KEY=VALUE pairs.
proc char_fill {template out args} {
    return "tclsh $::char_cases/fill.tcl $::char_cases/$template $::char_scratch/$out $args"
}

# ---- the gates on the library itself ---------------------------------------
case gate.char.regen {make regen-lib}
case gate.char.resim {make resim}
case gate.char.lib_sta {make lib-sta}
case report.char.worst_arc {make worst-arc}
case gate.char.kit_header {make kit-header}

# ---- regeneration tolerance: times within max(1 % of the regenerated value,
# 0.5 ps), other figures within 1 %; the regenerated file holds 0.2 ns,
# 0.01 ns and 0.002 pF --------------------------------------------------------
proc regen_case {name expect committed_values match} {
    set dir regen/$name
    set command "[char_fill regen.lib.in $dir/regenerated.lib] && [char_fill regen.lib.in $dir/committed.lib {*}$committed_values]"
    append command " && tclsh char/regen.tcl tt $::char_scratch/$dir/committed.lib $::char_scratch/$dir/regenerated.lib"
    if {$expect eq "pass"} {
        case char.regen.$name $command
    } else {
        case char.regen.$name -expect fail -match $match $command
    }
}
set time_miss {FAIL regen-lib tt: .*values\[0\]: committed %s, regenerated %s, difference \S+ > limit %s \(time}
regen_case time_rel_above fail {BIG=0.2021} [format $time_miss 0.2021 0.2 0.002]
regen_case time_rel_below fail {BIG=0.1979} [format $time_miss 0.1979 0.2 0.002]
regen_case time_rel_inside_above pass {BIG=0.2019} {}
regen_case time_rel_inside_below pass {BIG=0.1981} {}
regen_case time_abs_above fail {SMALL=0.01051} [format $time_miss 0.01051 0.01 0.0005]
regen_case time_abs_below fail {SMALL=0.00949} [format $time_miss 0.00949 0.01 0.0005]
regen_case time_abs_inside_above pass {SMALL=0.01049} {}
regen_case time_abs_inside_below pass {SMALL=0.00951} {}
set other_miss {FAIL regen-lib tt: .*pin\(A\)/capacitance: committed %s, regenerated 0.002, difference \S+ > limit 2e-05 \(0.01 x}
regen_case other_rel_above fail {CAP=0.0020201} [format $other_miss 0.0020201]
regen_case other_rel_below fail {CAP=0.0019799} [format $other_miss 0.0019799]
regen_case other_rel_inside_above pass {CAP=0.0020199} {}
regen_case other_rel_inside_below pass {CAP=0.0019801} {}
regen_case index fail {LOAD2=0.1001} {FAIL regen-lib tt: .*index_2\[1\]: index 0.1001 in the committed file, 0.1 regenerated}

# The limits and the footprint: max_capacitance within 1 %, max_transition
# and default_max_transition as times, cell_footprint equal; the
# regenerated file holds 0.1 pF, 1.5 ns and "x".
set limit_miss {FAIL regen-lib tt: .*%s: committed %s, regenerated %s, difference \S+ > limit %s \(%s}
foreach {key mark regenerated limit kind} {
    pin(Y)/max_capacitance MAXCAP 0.1 0.001 0.01
    pin(A)/max_transition MAXSLEW 1.5 0.015 time
    default_max_transition DEFSLEW 1.5 0.015 time
} {
    set name [string map {( _ ) {} / _} $key]
    foreach {side past inside} [list above [expr {$regenerated + 1.01 * $limit}] [expr {$regenerated + 0.99 * $limit}] \
            below [expr {$regenerated - 1.01 * $limit}] [expr {$regenerated - 0.99 * $limit}]] {
        set past [format %.6g $past]
        set inside [format %.6g $inside]
        regen_case ${name}_$side fail [list $mark=$past] [format $limit_miss [string map {( \\( ) \\)} $key] $past $regenerated $limit $kind]
        regen_case ${name}_inside_$side pass [list $mark=$inside] {}
    }
}
regen_case footprint fail {FOOTPRINT=y} {FAIL regen-lib tt: .*cell\(imsac__x\)/cell_footprint: committed 'y', regenerated 'x'}
# The kind of each limit: with 0.01 regenerated, a time passes within
# 0.5 ps and a capacitance fails past 1 %.
proc regen_kind_case {name mark committed expect match} {
    set dir regen/$name
    set command "[char_fill regen.lib.in $dir/regenerated.lib $mark=0.01] && [char_fill regen.lib.in $dir/committed.lib $mark=$committed]"
    append command " && tclsh char/regen.tcl tt $::char_scratch/$dir/committed.lib $::char_scratch/$dir/regenerated.lib"
    if {$expect eq "pass"} {
        case char.regen.$name $command
    } else {
        case char.regen.$name -expect fail -match $match $command
    }
}
regen_kind_case max_transition_time_floor MAXSLEW 0.01049 pass {}
regen_kind_case max_transition_time_floor_past MAXSLEW 0.01051 fail \
    {FAIL regen-lib tt: .*pin\(A\)/max_transition: committed 0.01051, regenerated 0.01, difference \S+ > limit 0.0005 \(time}
regen_kind_case default_max_transition_time_floor DEFSLEW 0.01049 pass {}
regen_kind_case default_max_transition_time_floor_past DEFSLEW 0.01051 fail \
    {FAIL regen-lib tt: .*library/default_max_transition: committed 0.01051, regenerated 0.01, difference \S+ > limit 0.0005 \(time}
regen_kind_case max_capacitance_not_time MAXCAP 0.01049 fail \
    {FAIL regen-lib tt: .*pin\(Y\)/max_capacitance: committed 0.01049, regenerated 0.01, difference \S+ > limit 0.0001 \(0.01 x}

# Structure: a table missing, a garbled line, a file removed.
case char.regen.missing_table -expect fail -match {FAIL regen-lib tt: .*cell_fall\(delay_1x2\)/values: only in the regenerated file} \
    "[char_fill regen.lib.in regen/missing/regenerated.lib] && sed '/cell_fall/,/}/d' $char_scratch/regen/missing/regenerated.lib > $char_scratch/regen/missing/committed.lib && tclsh char/regen.tcl tt $char_scratch/regen/missing/committed.lib $char_scratch/regen/missing/regenerated.lib"
case char.regen.garbled -expect fail -match {FAIL regen-lib tt: cannot read the committed Liberty: \S+ line 8: cannot parse '= 4.7952;'} \
    "[char_fill regen.lib.in regen/garbled/regenerated.lib] && sed 's/area : 4.7952;/area = 4.7952;/' $char_scratch/regen/garbled/regenerated.lib > $char_scratch/regen/garbled/committed.lib && tclsh char/regen.tcl tt $char_scratch/regen/garbled/committed.lib $char_scratch/regen/garbled/regenerated.lib"

# One corner fails while the other passes, both ways.
proc regen_corners {name tt_committed ss_committed match} {
    set dir regen/$name
    set command "[char_fill regen.lib.in $dir/regenerated.lib] && [char_fill regen.lib.in $dir/tt.lib {*}$tt_committed] && [char_fill regen.lib.in $dir/ss.lib {*}$ss_committed]"
    append command " && tclsh char/regen.tcl tt_025C_1v80 $::char_scratch/$dir/tt.lib $::char_scratch/$dir/regenerated.lib ss_100C_1v60 $::char_scratch/$dir/ss.lib $::char_scratch/$dir/regenerated.lib"
    case char.regen.$name -expect fail -match $match $command
}
regen_corners tt_fails_ss_passes {BIG=0.21} {} {FAIL regen-lib tt_025C_1v80: .*PASS regen-lib ss_100C_1v60:}
regen_corners ss_fails_tt_passes {} {BIG=0.21} {PASS regen-lib tt_025C_1v80: .*FAIL regen-lib ss_100C_1v60:}

# The real gate on a garbled and on a removed committed file.
case char.regen.real_garbled -expect fail -match {FAIL regen-lib ss_100C_1v60: cannot read the committed Liberty: .* cannot parse} \
    "rm -rf $char_scratch/garbled && mkdir -p $char_scratch/garbled && cp lib/*.lib $char_scratch/garbled/ && sed -i 's/^    delay_model : .*/    garbled line (/' $char_scratch/garbled/imsac__ss_100C_1v60.lib && grep -q '^    garbled line' $char_scratch/garbled/imsac__ss_100C_1v60.lib && make regen-lib COMMITTED_LIB=$char_scratch/garbled"
case char.regen.real_removed -expect fail -match {PASS regen-lib tt_025C_1v80: .*FAIL regen-lib ss_100C_1v60: cannot read the committed Liberty: .*no such file} \
    "rm -rf $char_scratch/removed && mkdir -p $char_scratch/removed && cp lib/imsac__tt_025C_1v80.lib $char_scratch/removed/ && make regen-lib COMMITTED_LIB=$char_scratch/removed"

# ---- re-simulation tolerance: times within max(5 % of the table, 2 ps),
# other entries within 5 %; the synthetic tables hold cell_rise 0.2 ns and
# cell_fall 0.02 ns at point 1, rise_capacitance 0.002 pF -------------------
proc resim_case {name expect bench_values match {lib_values {}}} {
    set dir resim/$name
    set command "[char_fill resim.lib.in $dir/table.lib {*}$lib_values] && [char_fill resim.log.in $dir/bench.log {*}$bench_values]"
    append command " && tclsh char/resim.tcl tt_025C_1v80 $::char_scratch/$dir/table.lib imsac__x $::char_scratch/$dir/bench.log $::char_scratch/$dir/bench.log"
    if {$expect eq "pass"} {
        case char.resim.$name $command
    } else {
        case char.resim.$name -expect fail -match $match $command
    }
}
resim_case agrees pass {} {}
resim_case time_rel_above fail {CR1=2.101e-10} {FAIL resim tt_025C_1v80 imsac__x cell_rise A->Y negative_unate at \(0.1, 0.003\): table 0.2, bench 0.2101}
resim_case time_rel_below fail {CR1=1.899e-10} {FAIL resim tt_025C_1v80 imsac__x cell_rise A->Y negative_unate at \(0.1, 0.003\): table 0.2, bench 0.1899}
resim_case time_rel_inside_above pass {CR1=2.099e-10} {}
resim_case time_rel_inside_below pass {CR1=1.901e-10} {}
resim_case time_abs_above fail {CF1=2.201e-11} {FAIL resim tt_025C_1v80 imsac__x cell_fall A->Y negative_unate at \(0.1, 0.003\): table 0.02, bench 0.02201}
resim_case time_abs_below fail {CF1=1.799e-11} {FAIL resim tt_025C_1v80 imsac__x cell_fall A->Y negative_unate at \(0.1, 0.003\): table 0.02, bench 0.01799}
resim_case time_abs_inside_above pass {CF1=2.199e-11} {}
resim_case time_abs_inside_below pass {CF1=1.801e-11} {}
resim_case other_rel_above fail {RC=2.101e-15} {FAIL resim tt_025C_1v80 imsac__x rise_capacitance A: table 0.002, bench 0.002101}
resim_case other_rel_below fail {RC=1.899e-15} {FAIL resim tt_025C_1v80 imsac__x rise_capacitance A: table 0.002, bench 0.001899}
resim_case other_rel_inside_above pass {RC=2.099e-15} {}
resim_case other_rel_inside_below pass {RC=1.901e-15} {}
resim_case sense_swapped fail {OLOW=0 OHIGH=1.8} {FAIL resim tt_025C_1v80 imsac__x timing_sense A->Y: table negative_unate, bench positive_unate}
# Each output's function against the bench's static levels, full swing as
# the functional simulation judges it (1 at or above 0.9 x 1.8 = 1.62 V, 0
# at or below 0.18 V): a wrong function, and each level just past and just
# inside.
resim_case function_wrong fail {} \
    {FAIL resim tt_025C_1v80 imsac__x function Y: table "\(A\)" gives 0 at !A, the bench 1.8 V \(1\); 1 at A, the bench 0 V \(0\)} \
    {'FUNCTION=(A)'}
resim_case function_high_below fail {OLOW=1.6199} \
    {FAIL resim tt_025C_1v80 imsac__x function Y: table "\(!A\)" gives 1 at !A, the bench 1.6199 V \(neither\)}
resim_case function_high_inside pass {OLOW=1.62} {}
resim_case function_low_above fail {OHIGH=0.1801} \
    {FAIL resim tt_025C_1v80 imsac__x function Y: table "\(!A\)" gives 0 at A, the bench 0.1801 V \(neither\)}
resim_case function_low_inside pass {OHIGH=0.18} {}
resim_case failed_measure fail {CR2=failed} {FAIL resim tt_025C_1v80 imsac__x: ngspice reported}
# A bench run that stopped early still prints the measurements it took.
case char.resim.aborted_run -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__x: ngspice reported in \S+bench.log:\ndoAnalyses: TRAN:  Timestep too small} \
    "[char_fill resim.lib.in resim/aborted/table.lib] && [char_fill resim.log.in resim/aborted/bench.log] && printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-08\ntran simulation(s) aborted\n' >> $char_scratch/resim/aborted/bench.log && tclsh char/resim.tcl tt_025C_1v80 $char_scratch/resim/aborted/table.lib imsac__x $char_scratch/resim/aborted/bench.log $char_scratch/resim/aborted/bench.log"
case char.resim.missing_log -expect fail -match {FAIL resim tt_025C_1v80 imsac__x: no ngspice log} \
    "[char_fill resim.lib.in resim/nolog/table.lib] && tclsh char/resim.tcl tt_025C_1v80 $char_scratch/resim/nolog/table.lib imsac__x $char_cases/resim.log.in $char_scratch/resim/nolog/none.log"
case char.resim.missing_lib -expect fail -match {FAIL resim tt_025C_1v80 imsac__x: \S+none.lib: no such file} \
    "[char_fill resim.log.in resim/nolib/bench.log] && tclsh char/resim.tcl tt_025C_1v80 $char_scratch/resim/nolib/none.lib imsac__x $char_scratch/resim/nolib/bench.log $char_scratch/resim/nolib/bench.log"

# One corner fails while the other passes, both ways. The ss files carry
# the header and deck read-back of ss_100C_1v60 (ss_lib, ss_log).
set ss_lib {NOM_TEMP=100 NOM_VOLT=1.6 OC_NAME=ss_100C_1v60 OC_TEMP=100 OC_VOLT=1.6 DEFAULT_OC=ss_100C_1v60 VPWR=1.6 VPB=1.6}
set ss_log {DTEMP=1.000000e+02 DSUPPLY=1.600000e+00}
proc resim_corners {name tt_lib tt_values ss_lib ss_values match} {
    set dir resim/$name
    set command "[char_fill resim.lib.in $dir/tt.lib {*}$tt_lib] && [char_fill resim.lib.in $dir/ss.lib {*}$::ss_lib {*}$ss_lib]"
    append command " && [char_fill resim.log.in $dir/tt.log {*}$tt_values] && [char_fill resim.log.in $dir/ss.log {*}$::ss_log {*}$ss_values]"
    set scratch $::char_scratch/$dir
    append command " && tclsh char/resim.tcl tt_025C_1v80 $scratch/tt.lib imsac__x $scratch/tt.log $scratch/tt.log ss_100C_1v60 $scratch/ss.lib imsac__x $scratch/ss.log $scratch/ss.log"
    if {$match eq ""} {
        case char.resim.$name $command
    } else {
        case char.resim.$name -expect fail -match $match $command
    }
}
resim_corners both_agree {} {} {} {} {}
resim_corners tt_fails_ss_passes {} {CR1=3e-10} {} {} {FAIL resim tt_025C_1v80 imsac__x: 1 entries outside tolerance.*PASS resim ss_100C_1v60 imsac__x}
resim_corners ss_fails_tt_passes {} {} {} {CR1=3e-10} {PASS resim tt_025C_1v80 imsac__x.*FAIL resim ss_100C_1v60 imsac__x: 1 entries outside tolerance}

# ---- the Liberty header against the corner's name: one entry off each,
# just past on each side where the entry is a number (every entry must be
# equal); the synthetic header is tt_025C_1v80's ---------------------------
proc resim_header {name lib_values match} {
    resim_case header_$name fail {} $match $lib_values
}
proc header_miss {entry held wanted} {
    return "FAIL resim tt_025C_1v80 header $entry: the Liberty has $held, the corner's name gives $wanted"
}
proc kit_process_miss {entry held} {
    return "FAIL resim tt_025C_1v80 header $entry: the Liberty has $held, the kit's Liberty files write for every corner 1"
}
resim_header nom_process_above {NOM_PROCESS=1.001} [kit_process_miss nom_process 1.001]
resim_header nom_process_below {NOM_PROCESS=0.999} [kit_process_miss nom_process 0.999]
resim_header nom_temperature_above {NOM_TEMP=25.001} [header_miss nom_temperature 25.001 25]
resim_header nom_temperature_below {NOM_TEMP=24.999} [header_miss nom_temperature 24.999 25]
resim_header nom_voltage_above {NOM_VOLT=1.801} [header_miss nom_voltage 1.801 1.8]
resim_header nom_voltage_below {NOM_VOLT=1.799} [header_miss nom_voltage 1.799 1.8]
resim_header conditions_name {OC_NAME=ss_100C_1v60} [header_miss "operating_conditions name" ss_100C_1v60 tt_025C_1v80]
resim_header conditions_process_above {OC_PROCESS=1.001} [kit_process_miss "operating_conditions process" 1.001]
resim_header conditions_process_below {OC_PROCESS=0.999} [kit_process_miss "operating_conditions process" 0.999]
resim_header conditions_temperature_above {OC_TEMP=25.001} [header_miss "operating_conditions temperature" 25.001 25]
resim_header conditions_temperature_below {OC_TEMP=24.999} [header_miss "operating_conditions temperature" 24.999 25]
resim_header conditions_voltage_above {OC_VOLT=1.801} [header_miss "operating_conditions voltage" 1.801 1.8]
resim_header conditions_voltage_below {OC_VOLT=1.799} [header_miss "operating_conditions voltage" 1.799 1.8]
resim_header default_conditions {DEFAULT_OC=ss_100C_1v60} [header_miss default_operating_conditions ss_100C_1v60 tt_025C_1v80]
resim_header voltage_map_power_above {VPWR=1.801} [header_miss "voltage_map VPWR" 1.801 1.8]
resim_header voltage_map_power_below {VPB=1.799} [header_miss "voltage_map VPB" 1.799 1.8]
resim_header voltage_map_ground_above {VGND=0.001} [header_miss "voltage_map VGND" 0.001 0]
resim_header voltage_map_ground_below {VNB=-0.001} [header_miss "voltage_map VNB" -0.001 0]
resim_header garbled {NOM_TEMP=hot} {FAIL resim tt_025C_1v80 imsac__x: header of \S+table.lib: library\(imsac__synthetic\) \(line \d+\): nom_temperature 'hot' is not a number}
case char.resim.header_missing -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__x: header of \S+table.lib: library\(imsac__synthetic\) \(line \d+\) has no nom_temperature} \
    "[char_fill resim.lib.in resim/header_missing/full.lib] && [char_fill resim.log.in resim/header_missing/bench.log] && sed '/nom_temperature/d' $char_scratch/resim/header_missing/full.lib > $char_scratch/resim/header_missing/table.lib && tclsh char/resim.tcl tt_025C_1v80 $char_scratch/resim/header_missing/table.lib imsac__x $char_scratch/resim/header_missing/bench.log $char_scratch/resim/header_missing/bench.log"
# One corner's header off while the other's is right, both ways.
resim_corners header_tt_fails_ss_passes {NOM_TEMP=100} {} {} {} \
    {FAIL resim tt_025C_1v80 header nom_temperature: the Liberty has 100, the corner's name gives 25.*FAIL resim tt_025C_1v80 imsac__x: 1 entries outside tolerance.*PASS resim ss_100C_1v60 imsac__x}
resim_corners header_ss_fails_tt_passes {} {} {NOM_TEMP=25} {} \
    {PASS resim tt_025C_1v80 imsac__x.*FAIL resim ss_100C_1v60 header nom_temperature: the Liberty has 25, the corner's name gives 100.*FAIL resim ss_100C_1v60 imsac__x: 1 entries outside tolerance}

# ---- the corner's name: one that does not parse, one whose model section
# the kit's combined library lacks; in the gate and in the deck writer -----
set char_corner_args "tclsh char/resim.tcl %s $char_scratch/resim/corner/table.lib imsac__x $char_scratch/resim/corner/bench.log $char_scratch/resim/corner/bench.log"
case char.resim.corner_unparsed -expect fail \
    -match {FAIL resim nokit_corner imsac__x: corner name 'nokit_corner' does not parse as the kit names corners} \
    "[char_fill resim.lib.in resim/corner/table.lib] && [char_fill resim.log.in resim/corner/bench.log] && [format $char_corner_args nokit_corner]"
case char.resim.corner_no_section -expect fail \
    -match {FAIL resim nokit_025C_1v80 imsac__x: corner nokit_025C_1v80: model section 'nokit' is not in the kit's combined library} \
    "[char_fill resim.lib.in resim/corner/table.lib] && [char_fill resim.log.in resim/corner/bench.log] && [format $char_corner_args nokit_025C_1v80]"
case char.resim.deck_corner_unparsed -expect fail \
    -match {FAIL resim nokit_corner: corner name 'nokit_corner' does not parse as the kit names corners} \
    {make resim CORNERS=nokit_corner}
case char.resim.deck_corner_no_section -expect fail \
    -match {FAIL resim nokit_025C_1v80: corner nokit_025C_1v80: model section 'nokit' is not in the kit's combined library} \
    {make resim CORNERS=nokit_025C_1v80}

# ---- the temperature and supply ngspice ran the deck at, read back; each
# must equal the name's ------------------------------------------------------
proc deck_miss {entry held wanted} {
    return "FAIL resim tt_025C_1v80 imsac__x deck $entry: ngspice ran at $held, the corner's name gives $wanted"
}
resim_case deck_temperature_above fail {DTEMP=2.500100e+01} [deck_miss temperature 25.001 25]
resim_case deck_temperature_below fail {DTEMP=2.499900e+01} [deck_miss temperature 24.999 25]
resim_case deck_supply_above fail {DSUPPLY=1.801000e+00} [deck_miss supply 1.801 1.8]
resim_case deck_supply_below fail {DSUPPLY=1.799000e+00} [deck_miss supply 1.799 1.8]
case char.resim.deck_missing -expect fail -match {FAIL resim tt_025C_1v80 imsac__x: the bench gave no deck_temperature} \
    "[char_fill resim.lib.in resim/deck_missing/table.lib] && [char_fill resim.log.in resim/deck_missing/full.log] && sed '/^deck_temperature/d' $char_scratch/resim/deck_missing/full.log > $char_scratch/resim/deck_missing/bench.log && tclsh char/resim.tcl tt_025C_1v80 $char_scratch/resim/deck_missing/table.lib imsac__x $char_scratch/resim/deck_missing/bench.log $char_scratch/resim/deck_missing/bench.log"

# ---- a non-unate arc: a synthetic XOR (imsac__x2, Y = A^B), whose A->Y has
# one timing group per sense (positive_unate 0.2 ns, negative_unate 0.3 ns
# cell_rise at point 1); the bench takes each arc's side states ------------
proc xor_case {name expect bench_values match {lib_values {}}} {
    set dir resim/xor_$name
    set command "[char_fill resim_xor.lib.in $dir/table.lib {*}$lib_values] && [char_fill resim_xor.log.in $dir/bench.log {*}$bench_values]"
    append command " && tclsh char/resim.tcl tt_025C_1v80 $::char_scratch/$dir/table.lib imsac__x2 $::char_scratch/$dir/bench.log $::char_scratch/$dir/bench.log"
    if {$expect eq "pass"} {
        case char.resim.xor_$name $command
    } else {
        case char.resim.xor_$name -expect fail -match $match $command
    }
}
proc xor_miss {sense table bench} {
    return "FAIL resim tt_025C_1v80 imsac__x2 cell_rise A->Y $sense at \\(0.1, 0.003\\): table $table, bench $bench"
}
xor_case agrees pass {} {}
# The two senses' tables swapped: each group fails.
xor_case senses_swapped fail {} "[xor_miss positive_unate 0.3 0.2].*[xor_miss negative_unate 0.2 0.3]" \
    {PSENSE=negative_unate NSENSE=positive_unate}
# One sense just past the limit on each side while the other passes, and
# just inside (limits 0.01 ns positive, 0.015 ns negative).
xor_case positive_above fail {P1=2.101e-10} [xor_miss positive_unate 0.2 0.2101]
xor_case positive_below fail {P1=1.899e-10} [xor_miss positive_unate 0.2 0.1899]
xor_case positive_inside_above pass {P1=2.099e-10} {}
xor_case positive_inside_below pass {P1=1.901e-10} {}
xor_case negative_above fail {N1=3.151e-10} [xor_miss negative_unate 0.3 0.3151]
xor_case negative_below fail {N1=2.849e-10} [xor_miss negative_unate 0.3 0.2849]
xor_case negative_inside_above pass {N1=3.149e-10} {}
xor_case negative_inside_below pass {N1=2.851e-10} {}
# A Liberty without a group of the bench's sense.
xor_case sense_missing fail {} {FAIL resim tt_025C_1v80 imsac__x2 timing_sense A->Y: table positive_unate and positive_unate, bench negative_unate} \
    {NSENSE=positive_unate}
# A bench whose side states are not those of its arc's sense (Y stuck low
# with B high: no state inverts A).
xor_case wrong_states fail {Y01=0} \
    {FAIL resim tt_025C_1v80 imsac__x2: the bench's arc 2 \(A->Y\) runs the side states \{B\}; its static instances show positive_unate in \{!B\} and negative_unate in \{\}}

# A function wrong in one input state of four (OR for XOR: A&B).
xor_case function_one_state fail {} \
    {FAIL resim tt_025C_1v80 imsac__x2 function Y: table "\(A\|B\)" gives 1 at A&B, the bench 0 V \(0\)\n} \
    {'FUNCTION=(A|B)'}

# ---- the points an arc names ("; points N, M"; the XOR of above, whose
# arc 2 runs point 1 only and has no values at point 2) --------------------
proc points_case {name expect bench_values match} {
    set dir resim/points_$name
    set command "[char_fill resim_xor.lib.in $dir/table.lib] && [char_fill resim_points.log.in $dir/bench.log {*}$bench_values]"
    append command " && tclsh char/resim.tcl tt_025C_1v80 $::char_scratch/$dir/table.lib imsac__x2 $::char_scratch/$dir/bench.log $::char_scratch/$dir/bench.log"
    if {$expect eq "pass"} {
        case char.resim.points_$name $command
    } else {
        case char.resim.points_$name -expect fail -match $match $command
    }
}
points_case agrees pass {} {}
# The arc run at point 1 only is judged there: just past its limit, while
# arc 1 passes at both points.
points_case point1_above fail {N1=3.151e-10} \
    "[xor_miss negative_unate 0.3 0.3151].*FAIL resim tt_025C_1v80 imsac__x2: 1 entries outside tolerance"
# An arc that names a point without values there, a point the bench does
# not give, a point no arc runs, and a garbled points list.
points_case no_values fail {ARC2_POINTS=1,2} {FAIL resim tt_025C_1v80 imsac__x2: the bench gave no arc2_cell_rise_2}
points_case unknown_point fail {ARC2_POINTS=1,3} \
    {FAIL resim tt_025C_1v80 imsac__x2: the bench's arc 2 \(A->Y\) names point 3, which the bench does not give \(points 1, 2\)}
points_case unused_point fail {ARC1_POINTS=1} {FAIL resim tt_025C_1v80 imsac__x2: the bench gives point 2, which no arc runs}
points_case garbled fail {ARC2_POINTS=one} \
    {FAIL resim tt_025C_1v80 imsac__x2: \S+bench.log: cannot read the arc line '\* arc 2: A -> Y, side states B; points one'}

# The regeneration gate tells the two groups apart (by related pin and sense).
case char.regen.senses_swapped -expect fail \
    -match {FAIL regen-lib tt: .*timing\[related_pin=A,timing_sense=positive_unate\]/cell_rise\(delay_2x2\)/values\[1\]: committed 0.3, regenerated 0.2} \
    "[char_fill resim_xor.lib.in regen/xor/regenerated.lib] && [char_fill resim_xor.lib.in regen/xor/committed.lib PSENSE=negative_unate NSENSE=positive_unate] && tclsh char/regen.tcl tt $char_scratch/regen/xor/committed.lib $char_scratch/regen/xor/regenerated.lib"

# ---- each full adder's (fa_mirror_1, fa_tg_1) timing and internal_power
# groups as the kit's fa_1 has them (SUM one group per sense and related
# pin, COUT positive_unate, no when), in both committed files; per adder, a
# copy with one of its senses changed, one with a when added to one of its
# groups, one without the cell --------------------------------------------
set kit_fa_cells {imsac__fa_mirror_1 imsac__fa_tg_1}
case char.kit_fa_arcs "tclsh $char_cases/kit_fa_arcs.tcl lib/imsac__tt_025C_1v80.lib $kit_fa_cells && tclsh $char_cases/kit_fa_arcs.tcl lib/imsac__ss_100C_1v60.lib $kit_fa_cells"
# (the fa_mirror_1 cases keep their names; the edit is made in the named
# cell's group: from its first line to its first such timing_sense)
foreach {cell suffix} {imsac__fa_mirror_1 {} imsac__fa_tg_1 .fa_tg_1} {
    set dir $char_scratch/kit_fa_arcs
    set cell_line "/cell (\"$cell\")/"
    case char.kit_fa_arcs.one_sense$suffix -expect fail \
        -match "FAIL kit-fa-arcs \\S+one_sense$suffix.lib $cell: SUM timing groups \\{.*\\}, the kit's fa_1 " \
        "mkdir -p $dir && sed '$cell_line,/timing_sense : \"negative_unate\"/s/timing_sense : \"negative_unate\"/timing_sense : \"positive_unate\"/' lib/imsac__tt_025C_1v80.lib > $dir/one_sense$suffix.lib && tclsh $char_cases/kit_fa_arcs.tcl $dir/one_sense$suffix.lib $kit_fa_cells"
    case char.kit_fa_arcs.when$suffix -expect fail \
        -match "FAIL kit-fa-arcs \\S+when$suffix.lib $cell: COUT timing groups \\{.*\\}, the kit's fa_1 " \
        "mkdir -p $dir && sed '$cell_line,/timing_sense : \"positive_unate\";/s/timing_sense : \"positive_unate\";/&\\n                when : \"B\";/' lib/imsac__tt_025C_1v80.lib > $dir/when$suffix.lib && tclsh $char_cases/kit_fa_arcs.tcl $dir/when$suffix.lib $kit_fa_cells"
    case char.kit_fa_arcs.no_cell$suffix -expect fail \
        -match "FAIL kit-fa-arcs \\S+no_cell$suffix.lib $cell: .* has 0 groups cell\\($cell\\)" \
        "mkdir -p $dir && sed 's/cell (\"$cell\")/cell (\"imsac__other\")/' lib/imsac__tt_025C_1v80.lib > $dir/no_cell$suffix.lib && tclsh $char_cases/kit_fa_arcs.tcl $dir/no_cell$suffix.lib $kit_fa_cells"
}

# ---- the worst side state (char::worst_over_states) on unequal tables in
# both orders of the states; min for max planted in the characterizer -------
foreach order {ab ba} {
    case char.worst_over_states.$order "tclsh $char_cases/worst_over_states.tcl $order"
    case char.worst_over_states.best_state_$order -copy -patch char/best_state.patch -expect fail \
        -match "FAIL char worst_over_states: states in order $order give \\{0.1 0.4 0.3 0.7\\}, not the largest entries" \
        "tclsh $char_cases/worst_over_states.tcl $order"
}
# The same bug through the characterizer, caught by the re-simulation gate
# (its bench takes the worst side state itself). Copies that characterize
# do so for the one cell whose figures they judge, to keep CI within its
# hour: make builds that cell's data at each corner (its own targets), the
# Liberty files are merged from them beside the tap (char/merge.tcl, what
# `make char` runs on every library cell) and the gate runs on that cell.
proc char_one_cell {cell} {
    set dir build/tests/char/one_cell
    set command "make"
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        append command " build/char/$corner/$cell/cell.data"
    }
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        append command " && tclsh char/merge.tcl $corner build/char/$corner $dir/imsac__$corner.lib tap $cell"
    }
    return "$command && make resim COMMITTED_LIB=$dir LIBRARY_LOGIC=$cell"
}
case char.resim.best_state -copy -patch char/best_state.patch -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__fa_mirror_1 cell_rise A->SUM positive_unate at \(0.1225, 0.007071\): } \
    [char_one_cell fa_mirror_1]

# ---- planted Liberty faults caught by the re-simulation gate ---------------
case char.resim.halved_delay -copy -patch char/halved_delay.patch -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__inv_1 cell_rise A->Y negative_unate at \(0.1225, 0.007071\): table } \
    {make resim LIBRARY_LOGIC=inv_1}
# The same gate on patched copies of lib/ beside the tree, with the bench
# runs of the tree.
proc resim_fault {name patch match} {
    set dir $::char_scratch/$name
    case char.resim.$name -expect fail -match $match \
        "rm -rf $dir && mkdir -p $dir && cp -r lib $dir/ && patch -d $dir -p1 --forward --silent -i [file normalize $::char_cases/$patch] && make resim COMMITTED_LIB=$dir/lib"
}
resim_fault swapped_edge swapped_edge.patch \
    {FAIL resim ss_100C_1v60 imsac__inv_1 cell_rise A->Y negative_unate at \(0.1225, 0.007071\).*FAIL resim ss_100C_1v60 imsac__inv_1 cell_fall A->Y negative_unate at \(0.1225, 0.007071\)}
resim_fault swapped_sense swapped_sense.patch \
    {FAIL resim tt_025C_1v80 imsac__inv_1 timing_sense A->Y: table positive_unate, bench negative_unate}
resim_fault leakage_max leakage_max.patch \
    {FAIL resim ss_100C_1v60 imsac__inv_1 cell_leakage_power \(mean of the states\): table }
# fa_mirror_1: SUM's two senses swap their tables at tt; a delay halved at ss.
resim_fault fa_swapped_senses fa_swapped_senses.patch \
    {FAIL resim tt_025C_1v80 imsac__fa_mirror_1 cell_rise A->SUM positive_unate at \(0.1225, 0.007071\).*FAIL resim tt_025C_1v80 imsac__fa_mirror_1 cell_rise A->SUM negative_unate at \(0.1225, 0.007071\)}
resim_fault fa_halved_delay fa_halved_delay.patch \
    {FAIL resim ss_100C_1v60 imsac__fa_mirror_1 cell_rise A->SUM negative_unate at \(0.1225, 0.007071\): table }
# fa_tg_1 (related pin CIN, which drives transmission-gate diffusion):
# SUM's two senses swap their tables at tt; COUT's cell_fall halved at ss.
resim_fault fa_tg_swapped_senses fa_tg_swapped_senses.patch \
    {FAIL resim tt_025C_1v80 imsac__fa_tg_1 cell_rise CIN->SUM positive_unate at \(0.1225, 0.007071\).*FAIL resim tt_025C_1v80 imsac__fa_tg_1 cell_rise CIN->SUM negative_unate at \(0.1225, 0.007071\)}
resim_fault fa_tg_halved_delay fa_tg_halved_delay.patch \
    {FAIL resim ss_100C_1v60 imsac__fa_tg_1 cell_fall CIN->COUT positive_unate at \(0.1225, 0.007071\): table }
# fa_mirror_1, related pin B (run at point 1 only): B->COUT's cell_rise
# halved at tt, the one entry that fails while A's arcs, the rest of B's
# and the ss file pass.
resim_fault fa_b_cout_halved fa_b_cout_halved.patch \
    {ok cell_rise A->COUT positive_unate at \(0.1225, 0.007071\).*FAIL resim tt_025C_1v80 imsac__fa_mirror_1 cell_rise B->COUT positive_unate at \(0.1225, 0.007071\): table 0.0956125, bench .*FAIL resim tt_025C_1v80 imsac__fa_mirror_1: 1 entries outside tolerance\n.*PASS resim ss_100C_1v60 imsac__fa_mirror_1: }

# A fault the re-simulation gate could not see while fa_mirror_1's bench ran
# related pin A only: the characterizer's Liberty writer halves
# fa_mirror_1's B->COUT cell_rise at both corners. The copy's Liberty files
# are written from fa_mirror_1's data (char_one_cell) and re-simulated:
# B->COUT's cell_rise is the one entry that fails at each corner.
case char.resim.halved_b_cout -copy -patch char/halved_b_cout.patch -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__fa_mirror_1 cell_rise B->COUT positive_unate at \(0.1225, 0.007071\): table .*FAIL resim tt_025C_1v80 imsac__fa_mirror_1: 1 entries outside tolerance\n.*FAIL resim ss_100C_1v60 imsac__fa_mirror_1 cell_rise B->COUT positive_unate at \(0.1225, 0.007071\): table .*FAIL resim ss_100C_1v60 imsac__fa_mirror_1: 1 entries outside tolerance} \
    [char_one_cell fa_mirror_1]

# ---- the two faults that passed the gate when it shared the characterizer's
# extraction and corner entries: each applied to a copy, characterized
# there, and re-simulated against the result --------------------------------
# (a) the template's ss corner entry set to tt models at 25 C: the header
# check names it; the tt corner still passes.
case char.resim.ss_as_tt -copy -patch char/ss_as_tt.patch -expect fail \
    -match {PASS resim tt_025C_1v80 imsac__inv_1: .*FAIL resim ss_100C_1v60 header nom_temperature: the Liberty has 25, the corner's name gives 100\n.*FAIL resim ss_100C_1v60 header operating_conditions temperature: the Liberty has 25, the corner's name gives 100\n} \
    [char_one_cell inv_1]
# (b) the characterizer's extraction without parasitic capacitance: the
# delays at the small-load end and the input capacitance differ.
case char.resim.pex_no_caps -copy -patch char/pex_no_caps.patch -expect fail \
    -match {FAIL resim tt_025C_1v80 imsac__inv_1 cell_rise A->Y negative_unate at \([0-9.]+, 0.0005\): .*FAIL resim tt_025C_1v80 imsac__inv_1 rise_capacitance A: .*FAIL resim ss_100C_1v60 imsac__inv_1 cell_rise A->Y negative_unate at \([0-9.]+, 0.0005\): .*FAIL resim ss_100C_1v60 imsac__inv_1 rise_capacitance A: } \
    [char_one_cell inv_1]

# ---- the re-simulation's own extraction, read back from Magic's files ------
case gate.char.resim_extract {make resim-extract}
# (make builds the library's logic cells in order: fa_mirror_1 first.)
proc resim_extract_fault {name match} {
    case char.resim.$name -copy -patch char/$name.patch -expect fail -match $match {make resim-extract}
}
resim_extract_fault resim_extract_no_caps \
    {FAIL resim extract imsac__fa_mirror_1: the netlist \S+imsac__fa_mirror_1.spice holds no capacitors}
resim_extract_fault resim_extract_no_coupling \
    {FAIL resim extract imsac__fa_mirror_1: no coupling capacitance was extracted: 0 cap records}
resim_extract_fault resim_extract_no_substrate \
    {FAIL resim extract imsac__fa_mirror_1: no capacitance to substrate was extracted}
resim_extract_fault resim_extract_style \
    {FAIL resim extract imsac__fa_mirror_1: \S+imsac__fa_mirror_1.ext was extracted in style 'ngspice\(lrlc\)', not 'ngspice\(\)'}
# Its input removed and garbled (copies of the tree's extraction).
set extracted build/resim/extract/inv_1.work
case char.resim.extract_missing -expect fail -match {FAIL resim extract imsac__inv_1: \S+/imsac__inv_1.ext is missing} \
    "rm -rf $char_scratch/extract_missing && mkdir -p $char_scratch/extract_missing && tclsh char/resim_extracted.tcl imsac__inv_1 $char_scratch/extract_missing $char_scratch/extract_missing/out.spice"
case char.resim.extract_no_style -expect fail -match {FAIL resim extract imsac__inv_1: \S+imsac__inv_1.ext names no extraction style} \
    "make resim-extract && rm -rf $char_scratch/extract_garbled && mkdir -p $char_scratch/extract_garbled && cp $extracted/imsac__inv_1.spice $char_scratch/extract_garbled/ && sed '/^style /d' $extracted/imsac__inv_1.ext > $char_scratch/extract_garbled/imsac__inv_1.ext && tclsh char/resim_extracted.tcl imsac__inv_1 $char_scratch/extract_garbled $char_scratch/extract_garbled/out.spice"
case char.resim.extract_garbled_node -expect fail -match {FAIL resim extract imsac__inv_1: \S+imsac__inv_1.ext: node Y has capacitance 'garbled', not a number} \
    "make resim-extract && rm -rf $char_scratch/extract_node && mkdir -p $char_scratch/extract_node && cp $extracted/imsac__inv_1.spice $char_scratch/extract_node/ && sed 's/^node \"Y\" \\(\[0-9\]*\\) \[0-9.\]*/node \"Y\" \\1 garbled/' $extracted/imsac__inv_1.ext > $char_scratch/extract_node/imsac__inv_1.ext && tclsh char/resim_extracted.tcl imsac__inv_1 $char_scratch/extract_node $char_scratch/extract_node/out.spice"

# ---- the characterizer's own checks ----------------------------------------
# Its steps, each a make target: char/deck.tcl writes a deck, char/run.tcl
# runs it, char/characterize.tcl reads a cell's runs, char/merge.tcl merges
# the cells' data.
set char_deck "tclsh char/deck.tcl tran tt_025C_1v80"
case char.missing_pex -expect fail -match {FAIL char: no extracted netlist \S+/imsac__fa_mirror_1.pex.spice} \
    "$char_deck fa_mirror_1 A $char_scratch/no_pex $char_scratch/no_pex/A/tran.sp"
case char.port_order -expect fail -match {FAIL char: \S+imsac__inv_1.pex.spice: ports 'VGND A VNB VPB VPWR Y' differ} \
    "make build/pex/imsac__inv_1.pex.spice && mkdir -p $char_scratch/ports && sed 's/^\\.subckt imsac__inv_1 A VGND/.subckt imsac__inv_1 VGND A/' build/pex/imsac__inv_1.pex.spice > $char_scratch/ports/imsac__inv_1.pex.spice && $char_deck inv_1 A $char_scratch/ports $char_scratch/ports/A/tran.sp"
case char.ngspice_error -expect fail -match {FAIL char: tt_025C_1v80: ngspice ended with an error.*\nError: unknown subckt: .*nokit_nfet} \
    "make build/pex/imsac__inv_1.pex.spice && mkdir -p $char_scratch/bad_model && sed 's/sky130_fd_pr__nfet_01v8 /nokit_nfet /' build/pex/imsac__inv_1.pex.spice > $char_scratch/bad_model/imsac__inv_1.pex.spice && $char_deck inv_1 A $char_scratch/bad_model $char_scratch/bad_model/A/tran.sp && tclsh char/run.tcl 'tt_025C_1v80 imsac__inv_1 A' $char_scratch/bad_model/A/tran.sp $char_scratch/bad_model/A/tran.log"
# An ngspice run aborted at its stop time ("Timestep too small") still
# prints the measurements before it; the characterizer refuses its log.
case char.read_log.complete \
    "mkdir -p $char_scratch/read_log && sed '/Timestep too small/d; /aborted/d' $char_cases/aborted_run.txt > $char_scratch/read_log/complete.txt && tclsh $char_cases/read_log.tcl tt_025C_1v80 $char_scratch/read_log/complete.txt"
case char.read_log.aborted -expect fail \
    -match {FAIL char: tt_025C_1v80: ngspice reported \(log \S+aborted_run.txt\):\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\S*\s.*\ntran simulation\(s\) aborted} \
    "tclsh $char_cases/read_log.tcl tt_025C_1v80 $char_cases/aborted_run.txt"
# The study's options: an index of some of the template's points, other cells.
case char.study_index.off_index -expect fail \
    -match {FAIL char: -transitions 0.1 is not a point of the template's char_input_transitions} \
    "tclsh char/deck.tcl -transitions 0.1 -loads 0.0171 tran tt_025C_1v80 inv_1 A $char_scratch/study_index $char_scratch/study_index/A/tran.sp"
case char.study_index.descending -expect fail \
    -match {FAIL char: -loads \(0.0171 0.002924\) must ascend strictly} \
    "tclsh char/deck.tcl -loads '0.0171 0.002924' tran tt_025C_1v80 inv_1 A $char_scratch/study_index $char_scratch/study_index/A/tran.sp"
case char.study_cells.unknown -expect fail -match {FAIL char: cells: no definition \S+/cells/nokit_cell/cell.tcl} \
    "tclsh char/deck.tcl tran tt_025C_1v80 nokit_cell A $char_scratch/study_index $char_scratch/study_index/A/tran.sp"
# One warning of the kit's models is not counted: BSIM4's "Eta0 is
# negative" right after the parameter check of nshort_model.48 (the ss
# section); from any other model, or alone, it counts.
proc read_log_case {name inserted args} {
    set log $::char_scratch/read_log/$name.txt
    case char.read_log.$name {*}$args \
        "mkdir -p $::char_scratch/read_log && sed '/Timestep too small/d; /aborted/d' $::char_cases/aborted_run.txt > $log && printf '$inserted' >> $log && tclsh $::char_cases/read_log.tcl tt_025C_1v80 $log"
}
read_log_case kit_eta0 {\nChecking parameters for BSIM 4.5 model x1.xnc1:nshort_model.48\nWarning: Eta0 = -0.0286127 is negative.\n}
read_log_case eta0_other_model {\nChecking parameters for BSIM 4.5 model x1.xpc1:pshort_model.48\nWarning: Eta0 = -0.0286127 is negative.\n} \
    -expect fail -match {FAIL char: tt_025C_1v80: ngspice reported \(log \S+eta0_other_model.txt\):\nWarning: Eta0 = -0.0286127 is negative.}
read_log_case eta0_alone {\nWarning: Eta0 = -0.0286127 is negative.\n} \
    -expect fail -match {FAIL char: tt_025C_1v80: ngspice reported \(log \S+eta0_alone.txt\):\nWarning: Eta0 = -0.0286127 is negative.}
case char.descending_index -copy -patch char/descending_index.patch -expect fail \
    -match {FAIL char: template char_output_loads must ascend strictly} \
    "$char_deck inv_1 A build/pex build/char/tt_025C_1v80/inv_1/A/tran.sp"

# The settled check on the tree's own runs of inv_1 at tt: one output level
# at the end of a window (index point 0 0, instance 1) set just past
# char_settled_fraction (0.01 of 1.8 V: 0.018 V) from its rail and just
# inside, on each rail (Y falls on the first edge and rises on the second).
proc settled_case {name edge value match} {
    set dir $::char_scratch/settled/$name
    set run build/char/tt_025C_1v80/inv_1
    set command "make build/char/tt_025C_1v80/inv_1/cell.data && rm -rf $dir && mkdir -p $dir && cp -r $run/A $run/leakage $dir/"
    append command " && sed -i 's/^CHAR point 0 0 1 $edge settled Y .*/CHAR point 0 0 1 $edge settled Y $value/' $dir/A/tran.log"
    append command " && grep -qx 'CHAR point 0 0 1 $edge settled Y $value' $dir/A/tran.log"
    append command " && tclsh char/characterize.tcl tt_025C_1v80 inv_1 $dir $dir/cell.data"
    if {$match eq ""} {
        case char.settled.$name $command
    } else {
        case char.settled.$name -expect fail -match $match $command
    }
}
settled_case low_past 1 0.01801 {FAIL char: tt_025C_1v80: imsac__inv_1 Y \(instance 1\) at 0.01801 V, not settled to 0.0 V before the edge window ends \(index 0 0\)}
settled_case low_inside 1 0.01799 {}
settled_case high_past 2 1.78199 {FAIL char: tt_025C_1v80: imsac__inv_1 Y \(instance 1\) at 1.78199 V, not settled to 1.8 V before the edge window ends \(index 0 0\)}
settled_case high_inside 2 1.78201 {}
# A window too short fails through that check: in a copy, the template's
# windows cut to half (each window constant), where each measurement is
# still taken but an output is left short of its rail.
case char.settled.short_window -copy -expect fail \
    -match {FAIL char: tt_025C_1v80: imsac__inv_1 Y \(instance 1\) at \S+ V, not settled to \S+ V before the edge window ends} \
    "tclsh $char_cases/template_value.tcl char_window_time 0.6 && tclsh $char_cases/template_value.tcl char_window_per_ns 0.4 && tclsh $char_cases/template_value.tcl char_window_per_pf 35 && make build/char/tt_025C_1v80/inv_1/cell.data"

# The data step's and the merge's inputs removed or garbled.
case char.data.missing_log -expect fail -match {FAIL char: tt_025C_1v80: no ngspice log \S+/A/tran.log} \
    "rm -rf $char_scratch/data_nolog && mkdir -p $char_scratch/data_nolog && tclsh char/characterize.tcl tt_025C_1v80 inv_1 $char_scratch/data_nolog $char_scratch/data_nolog/cell.data"
case char.data.value_missing -expect fail -match {FAIL char: tt_025C_1v80: ngspice gave no 'point 3 3 1 2 delay Y'} \
    "make build/char/tt_025C_1v80/inv_1/cell.data && rm -rf $char_scratch/data_value && mkdir -p $char_scratch/data_value && cp -r build/char/tt_025C_1v80/inv_1/A build/char/tt_025C_1v80/inv_1/leakage $char_scratch/data_value/ && sed -i '/^CHAR point 3 3 1 2 delay Y /d' $char_scratch/data_value/A/tran.log && tclsh char/characterize.tcl tt_025C_1v80 inv_1 $char_scratch/data_value $char_scratch/data_value/cell.data"
case char.merge.missing_data -expect fail -match {FAIL char: tt_025C_1v80: no data \S+/inv_1/cell.data for imsac__inv_1} \
    "rm -rf $char_scratch/merge_none && tclsh char/merge.tcl tt_025C_1v80 $char_scratch/merge_none $char_scratch/merge_none/x.lib tap inv_1"
case char.merge.garbled_data -expect fail -match {FAIL char: tt_025C_1v80: \S+/inv_1/cell.data holds no data of the index} \
    "rm -rf $char_scratch/merge_garbled && mkdir -p $char_scratch/merge_garbled/inv_1 && echo 'garbled {' > $char_scratch/merge_garbled/inv_1/cell.data && tclsh char/merge.tcl tt_025C_1v80 $char_scratch/merge_garbled $char_scratch/merge_garbled/x.lib tap inv_1"
# Data of the study's index merged into the library's Liberty, and the
# library's into the study's.
case char.merge.other_index -expect fail -match {FAIL char: tt_025C_1v80: \S+/inv_1/cell.data holds no data of the index \{0.01 0.02305 } \
    "rm -rf $char_scratch/merge_index && mkdir -p $char_scratch/merge_index/inv_1 && echo 'index {0.1225 {0.002924 0.0171}}' > $char_scratch/merge_index/inv_1/cell.data && tclsh char/merge.tcl tt_025C_1v80 $char_scratch/merge_index $char_scratch/merge_index/x.lib tap inv_1"
case char.merge.other_index_study -expect fail -match {FAIL char: tt_025C_1v80: \S+/inv_1/cell.data holds no data of the index 0.1225 \{0.002924 0.0171\}} \
    "make build/char/tt_025C_1v80/inv_1/cell.data && rm -rf $char_scratch/merge_study && mkdir -p $char_scratch/merge_study/inv_1 && cp build/char/tt_025C_1v80/inv_1/cell.data $char_scratch/merge_study/inv_1/ && tclsh char/merge.tcl -transitions 0.1225 -loads '0.002924 0.0171' tt_025C_1v80 $char_scratch/merge_study $char_scratch/merge_study/x.lib tap inv_1"

# ---- the characterization index (char/index.tcl): each axis ascends, has at
# least the kit's 7 points, ends exactly at its sign-off limit, is a
# geometric series within 4-digit rounding and holds the Verilog delay point.
# Each fault is written into a copy's template (tests/cases/char/
# template_value.tcl).
case char.index {tclsh char/index.tcl}
proc index_case {name key value match} {
    set command "tclsh $::char_cases/template_value.tcl $key '$value' && tclsh char/index.tcl"
    if {$match eq ""} {
        case char.index.$name -copy $command
    } else {
        case char.index.$name -copy -expect fail -match $match $command
    }
}
set transitions {0.01 0.02305 0.05313 0.1225 0.2823 0.6507 1.5}
set loads {0.0005 0.001209 0.002924 0.007071 0.0171 0.04135 0.1}
index_case transitions_six_points char_input_transitions {0.01 0.02724 0.07421 0.2021 0.5506 1.5} \
    {FAIL index char_input_transitions: template char_input_transitions has 6 points, fewer than the kit's 7}
index_case loads_six_points char_output_loads {0.0005 0.001443 0.004163 0.01201 0.03466 0.1} \
    {FAIL index char_output_loads: template char_output_loads has 6 points, fewer than the kit's 7}
foreach {name key index limit_key past_end inside_end} [list \
        transitions char_input_transitions $transitions max_transition 1.501 1.499 \
        loads char_output_loads $loads max_capacitance 0.1001 0.0999] {
    set limit [lindex $index end]
    foreach side {above below} end [list $past_end $inside_end] {
        index_case ${name}_end_$side $key [lreplace $index end end $end] \
            "FAIL index $key: template $key ends at $end, not at $limit_key $limit"
    }
}
index_case transitions_descending char_input_transitions [lreverse $transitions] \
    {FAIL index char_input_transitions: template char_input_transitions must ascend strictly}
# A point moved off the series by 6e-4 of its value fails; by 4e-4 passes.
index_case loads_off_series char_output_loads [lreplace $loads 4 4 0.01711] \
    {FAIL index char_output_loads: template char_output_loads point 4 is 0.01711, not the geometric series' 0.0170998}
index_case loads_near_series char_output_loads [lreplace $loads 4 4 0.017107] {}
index_case transitions_off_series char_input_transitions [lreplace $transitions 4 4 0.2825] \
    {FAIL index char_input_transitions: template char_input_transitions point 4 is 0.2825, not the geometric series' 0.282311}
index_case delay_transition_off_index verilog_delay_transition 0.1 \
    {FAIL index char_input_transitions: template verilog_delay_transition 0.1 is not a point of char_input_transitions}
index_case delay_load_off_index verilog_delay_load 0.003 \
    {FAIL index char_output_loads: template verilog_delay_load 0.003 is not a point of char_output_loads}

# ---- the header against the kit's (char/kit_header.tcl) --------------------
case char.kit_header.not_listed -copy -patch char/kit_header_not_listed.patch -expect fail \
    -match {FAIL kit-header lib/imsac__tt_025C_1v80.lib: the kit's library attribute revision is neither written nor listed as left out} \
    {make kit-header}
case char.kit_header.listed_but_written -copy -patch char/kit_header_listed_but_written.patch -expect fail \
    -match {FAIL kit-header lib/imsac__tt_025C_1v80.lib: default_max_transition is listed as left out but written} \
    {make kit-header}
case char.kit_header.no_kit -expect fail \
    -match {FAIL kit-header: cannot read the kit's Liberty header: no kit Liberty \S+/nokit/libs.ref/} \
    {make kit-header PDK=nokit}
case char.kit_header.garbled -expect fail \
    -match {FAIL kit-header \S+/imsac__tt_025C_1v80.lib: \S+ line \d+: cannot parse '= line;'} \
    "mkdir -p $char_scratch/kit_header && sed 's/^    delay_model : .*/    garbled = line;/' lib/imsac__tt_025C_1v80.lib > $char_scratch/kit_header/imsac__tt_025C_1v80.lib && grep -q '^    garbled' $char_scratch/kit_header/imsac__tt_025C_1v80.lib && tclsh char/kit_header.tcl $char_scratch/kit_header/imsac__tt_025C_1v80.lib"

# ---- worst arc: the largest cell_rise/cell_fall at the largest index point,
# on unequal inputs in both orders -------------------------------------------
proc worst_case {name values expected} {
    set file $::char_scratch/worst/$name.lib
    case char.worst_arc.$name \
        "[char_fill worst_arc.lib.in worst/$name.lib {*}$values] && tclsh char/worst_arc.tcl $file | grep -Fx 'worst arc imsac__synthetic: $expected ns at input transition 1.5 ns, load 0.1 pF'"
}
worst_case first_cell {A_RISE=0.3 B_RISE=0.2} {imsac__a A->Y negative_unate cell_rise 0.3}
worst_case second_cell {A_RISE=0.2 B_RISE=0.3} {imsac__b B->Z positive_unate cell_rise 0.3}
worst_case rise_over_fall {B_RISE=0.3 B_FALL=0.2} {imsac__b B->Z positive_unate cell_rise 0.3}
worst_case fall_over_rise {B_RISE=0.2 B_FALL=0.3} {imsac__b B->Z positive_unate cell_fall 0.3}
# The two senses of a non-unate output, in both orders of the groups.
worst_case positive_over_negative {B_RISE=0.3 N_RISE=0.2} {imsac__b B->Z positive_unate cell_rise 0.3}
worst_case negative_over_positive {B_RISE=0.2 N_RISE=0.3} {imsac__b B->Z negative_unate cell_rise 0.3}
worst_case negative_fall {B_FALL=0.2 N_FALL=0.3} {imsac__b B->Z negative_unate cell_fall 0.3}
case char.worst_arc.garbled -expect fail -match {FAIL worst-arc: \S+ line 1: cannot parse} \
    "mkdir -p $char_scratch/worst && echo 'library ( \[' > $char_scratch/worst/garbled.lib && tclsh char/worst_arc.tcl $char_scratch/worst/garbled.lib"
