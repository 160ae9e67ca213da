# One ngspice run of the characterizer (a deck of char/deck.tcl), a make
# target of its own: ngspice runs in the deck's folder (where BSIM4 writes
# its parameter-check file, bsim4v5.out) on one thread (the deck sets it),
# its output goes to LOG.run and, if it ends without an error, to LOG.
# Make runs many side by side, as many as its job slots.
#
# usage: tclsh char/run.tcl LABEL DECK LOG
#   LABEL  "CORNER imsac__CELL PIN" (or leakage), named in messages

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow check ngspice_log.tcl]

# Crash guard only: a run that has not ended by then has hung.
set timeout 900

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/run.tcl LABEL DECK LOG"
    exit 2
}
lassign $argv label deck log
set deck [file normalize $deck]
set partial $log.run
file delete $log
set ::env(OMP_NUM_THREADS) 1
if {[catch {exec sh -c {cd "$1" && exec timeout "$2" ngspice -b "$3"} sh \
        [file dirname $deck] $timeout $deck >$partial 2>@1} message]} {
    set f [open $partial]
    set problems [lrange [ngspice_log::problems [read $f]] 0 9]
    close $f
    puts stderr "FAIL char: [lindex $label 0]: ngspice ended with an error or was stopped by the crash guard (run $label: $message; log $partial):\n[join $problems \n]"
    exit 1
}
file rename -force $partial $log
