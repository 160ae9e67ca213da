# Test helper: the characterizer's worst-over-states rule (char::
# worst_over_states) on two unequal tables, given in the order ORDER (ab or
# ba). Neither table is the larger everywhere, so a rule that takes one
# state's table whole, the first, the last or the smaller entry, gives
# another result in at least one order.
# usage: tclsh tests/cases/char/worst_over_states.tcl ab|ba
source char/characterize.tcl
set tables {a {0.1 0.5 0.3 0.7} b {0.2 0.4 0.3 0.9}}
set largest {0.2 0.5 0.3 0.9}
set order [lindex $argv 0]
if {$order ni {ab ba}} {
    puts stderr "usage: tclsh tests/cases/char/worst_over_states.tcl ab|ba"
    exit 2
}
set given [lmap state [split $order ""] {dict get $tables $state}]
set worst [char::worst_over_states $given]
if {$worst ne $largest} {
    puts "FAIL char worst_over_states: states in order $order give {$worst}, not the largest entries {$largest}"
    exit 1
}
puts "char worst_over_states: states in order $order give the largest entries {$worst}"
