# The Liberty limits as OpenSTA applies them to the committed files in lib/,
# read as a user reads them (tests/cases/liberty/limits.tcl): max_capacitance
# and max_transition must be the template's sign-off limits, and a netlist
# is judged by OpenSTA's report_check_types at each corner.
set liberty_cases tests/cases/liberty
set liberty_scratch build/tests/liberty

proc liberty_template {key} {
    return [exec tclsh tech/template.tcl $key]
}

# A command that runs the script on one Liberty file and netlist.
proc limits_command {liberty netlist slew load} {
    set top [file rootname $netlist]
    return "LIBERTY=$liberty NETLIST=$::liberty_cases/$netlist TOP=$top SLEW=$slew LOAD=$load timeout 300 sta -no_init -no_splash -exit $::liberty_cases/limits.tcl"
}

set max_cap [liberty_template max_capacitance]
set max_slew [liberty_template max_transition]
set slew [liberty_template input_transition]
# Just past and just inside each limit: 0.1 fF and 1 ps.
set cap_past [format %.6g [expr {$max_cap + 0.0001}]]
set cap_inside [format %.6g [expr {$max_cap - 0.0001}]]
set slew_past [format %.6g [expr {$max_slew + 0.001}]]
set slew_inside [format %.6g [expr {$max_slew - 0.001}]]
set six {[0-9]+\.[0-9]{6}}

foreach corner [liberty_template corners] {
    set lib lib/imsac__$corner.lib
    set name imsac__$corner
    # One inv_1 driving five inv_1 inputs (about 0.0126 pF).
    case liberty.limits.fanout5.$corner [limits_command $lib fanout5.v $slew {}]
    case liberty.limits.load_past.$corner -expect fail \
        -match "FAIL liberty-limits $name: 1 max_capacitance violation \\(driver/Y [format %.6f $cap_past] > [format %.6f $max_cap]\\), 0 max_slew violations" \
        [limits_command $lib one_inv.v $slew $cap_past]
    case liberty.limits.load_inside.$corner [limits_command $lib one_inv.v $slew $cap_inside]
    case liberty.limits.slew_past.$corner -expect fail \
        -match "FAIL liberty-limits $name: 0 max_capacitance violations, 1 max_slew violation \\(driver/A [format %.6f $slew_past] > [format %.6f $max_slew]\\)" \
        [limits_command $lib one_inv.v $slew_past {}]
    case liberty.limits.slew_inside.$corner [limits_command $lib one_inv.v $slew_inside {}]
}

# The limits of the former 3x3 index (0.012 pF, 0.5 ns) written in a copy of
# the tt file: five loads are then past max_capacitance.
set old $liberty_scratch/old_limits/imsac__tt_025C_1v80.lib
case liberty.limits.old_limits -expect fail \
    -match "FAIL liberty-limits imsac__tt_025C_1v80: OpenSTA used max_capacitance 0.012000 on driver/Y, the template's is $max_cap\n.*FAIL liberty-limits imsac__tt_025C_1v80: 1 max_capacitance violation \\(driver/Y $six > 0.012000\\)" \
    "mkdir -p [file dirname $old] && sed -e 's/max_capacitance : $max_cap;/max_capacitance : 0.012;/' -e 's/max_transition : $max_slew;/max_transition : 0.5;/' lib/imsac__tt_025C_1v80.lib > $old && grep -q 'max_capacitance : 0.012;' $old && [limits_command $old fanout5.v $slew {}]"

# A missing and a garbled Liberty file.
case liberty.limits.liberty_missing -expect fail \
    -match {FAIL liberty-limits none: OpenSTA could not read \S+none.lib} \
    [limits_command $liberty_scratch/none.lib one_inv.v $slew {}]
set garbled $liberty_scratch/garbled/imsac__tt_025C_1v80.lib
case liberty.limits.liberty_garbled -expect fail \
    -match {FAIL liberty-limits imsac__tt_025C_1v80: OpenSTA could not read \S+: .*line \d+, syntax error} \
    "mkdir -p [file dirname $garbled] && sed 's/^    delay_model : .*/    garbled line (/' lib/imsac__tt_025C_1v80.lib > $garbled && grep -q '^    garbled' $garbled && [limits_command $garbled one_inv.v $slew {}]"
