# Test helper: FILE must hold TEXT as a fixed string.
# usage: tclsh expect.tcl FILE TEXT
lassign $argv path text
set f [open $path]
set output [read $f]
close $f
if {[string first $text $output] < 0} {
    puts "FAIL sizing-test: [file tail $path] lacks '$text'"
    exit 1
}
