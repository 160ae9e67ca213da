# Test helper: read an ngspice log as the characterizer reads its own runs'
# (char::read_log), from the tree's root.
# usage: tclsh tests/cases/char/read_log.tcl CORNER LOG
source char/characterize.tcl
lassign $argv corner log
set values [char::read_log $corner $log]
puts "char: read [dict size $values] values from $log"
