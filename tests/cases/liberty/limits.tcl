# Test script for tests/liberty_limits.test.tcl, run by OpenSTA from the
# tree's root (sta -no_init -no_splash -exit): reads one Liberty file and a
# netlist as a user would, sets the input transition and the output load,
# reads back the max_capacitance and max_transition OpenSTA applied (its
# worst pin of each check, report_check_types -verbose) and counts the pins
# past them: those report_check_types -violators lists, and the worst pin if
# -verbose calls it VIOLATED (OpenSTA 3.1 leaves a load less than about
# 1 fF past max_capacitance out of its violator list: 0.10095 pF on a
# 0.1 pF limit gave none, 0.101 pF one, while -verbose called both
# VIOLATED).
# Environment: LIBERTY, NETLIST, TOP, SLEW (ns, on every input), LOAD (pF
# on every output port; empty for none).
# Prints "PASS liberty-limits LIBRARY: ..." or a line "FAIL liberty-limits
# LIBRARY: ..." for each limit other than the template's and for the pins
# past the limits, and then exits 1.
source tech/template.tcl

proc fail {label message} {
    puts "FAIL liberty-limits $label: $message"
    exit 1
}
set failures {}

set label [file rootname [file tail $env(LIBERTY)]]
if {[catch {read_liberty $env(LIBERTY)} message] || [llength [get_libs -quiet *]] != 1} {
    fail $label "OpenSTA could not read $env(LIBERTY): $message"
}
if {[catch {read_verilog $env(NETLIST); link_design $env(TOP)} message]} {
    fail $label "OpenSTA could not read and link $env(NETLIST): $message"
}
set_input_transition $env(SLEW) [all_inputs]
if {$env(LOAD) ne ""} {
    set_load $env(LOAD) [all_outputs]
}
puts "liberty-limits $label: $env(TOP), input transition $env(SLEW) ns, output load [expr {$env(LOAD) eq "" ? "none" : "$env(LOAD) pF"}]"

# The limit of the worst pin of each check, as OpenSTA reports it.
set limits [dict create]
set violations [dict create max_capacitance {} max_slew {}]
foreach check {max_capacitance max_slew} name {{max capacitance} {max slew}} \
        key {max_capacitance max_transition} {
    with_output_to_variable text [list report_check_types -$check -verbose -digits 6]
    puts $text
    if {![regexp -line "^Pin (\\S+) \[\\^v\]\\s*\$" $text -> pin]
            || ![regexp -line "^$name\\s+(\\S+)\\s*\$" $text -> limit]
            || ![regexp -line "^(?:capacitance|slew)\\s+(\\S+)\\s*\$" $text -> value]
            || ![regexp -line {^Slack\s+\S+ \((MET|VIOLATED)\)\s*$} $text -> verdict]} {
        fail $label "no $name check in report_check_types -$check -verbose"
    }
    if {$verdict eq "VIOLATED"} {
        dict lappend violations $check "$pin $value > $limit"
    }
    set expected [template::get $key]
    puts "liberty-limits $label: OpenSTA used $key $limit on $pin (template $expected)"
    if {abs($limit - $expected) > 1e-9 * $expected} {
        lappend failures "OpenSTA used $key $limit on $pin, the template's is $expected"
    }
    dict set limits $check $limit
}

# The pins past a limit: one row "PIN LIMIT VALUE SLACK (VIOLATED)" each.
with_output_to_variable text [list report_check_types -max_capacitance -max_slew -violators -digits 6]
puts $text
set section ""
foreach line [split $text \n] {
    if {$line eq "max capacitance"} {
        set section max_capacitance
    } elseif {$line eq "max slew"} {
        set section max_slew
    } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$} $line -> pin limit value slack]} {
        if {$section eq ""} {
            fail $label "a violation outside a check's section: '$line'"
        }
        # The worst pin is listed once, from -verbose.
        if {[lsearch -glob [dict get $violations $section] "$pin *"] < 0} {
            dict lappend violations $section "$pin $value > $limit"
        }
    } elseif {[string trim $line] ne "" && ![regexp {^(Pin\s|-+$)} $line]} {
        fail $label "cannot read the line '$line' of report_check_types -violators"
    }
}
set counts {}
foreach check {max_capacitance max_slew} {
    set pins [dict get $violations $check]
    set text "[llength $pins] $check violation[expr {[llength $pins] == 1 ? "" : "s"}]"
    if {[llength $pins] > 0} {
        append text " ([join $pins {, }])"
    }
    lappend counts $text
}
if {[llength [dict get $violations max_capacitance]] + [llength [dict get $violations max_slew]] > 0} {
    lappend failures [join $counts ", "]
}
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts "FAIL liberty-limits $label: $failure"
    }
    exit 1
}
puts "PASS liberty-limits $label: [join $counts {, }] (max_capacitance [dict get $limits max_capacitance] pF, max_transition [dict get $limits max_slew] ns)"
