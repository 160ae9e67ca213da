# Gate: Magic DRC, full style, zero errors on every report given.
# usage: tclsh magic_drc.tcl REPORT...   (reports written by flow/magic/rows.tcl)
# A report that is missing, cut short or not in the full style is a miss.
source [file join [file dirname [info script]] verdict.tcl]

verdict::start "drc-magic"
foreach path $argv {
    if {![file exists $path]} {
        verdict::miss $path "report missing"
        continue
    }
    set lines [split [string trim [verdict::slurp $path]] \n]
    if {[lindex $lines end] ne "end"} {
        verdict::miss $path "report cut short (no end line)"
        continue
    }
    set cell ""; set style ""; set errors ""
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^cell (\S+)$} $line -> cell]} continue
        if {[regexp {^style (\S+)$} $line -> style]} continue
        if {[regexp {^errors (\d+)$} $line -> errors]} continue
        if {[regexp {^rule } $line]} continue
        verdict::miss $path "unparsed line: $line"
    }
    if {$style ne "drc(full)"} {
        verdict::miss $path "DRC style is '$style', not drc(full)"
    } elseif {$errors eq ""} {
        verdict::miss $path "no error count"
    } elseif {$errors != 0} {
        verdict::miss $cell "$errors Magic DRC errors: [join [lsearch -all -inline $lines rule*] {; }]"
    } else {
        verdict::hold $cell "0 Magic DRC errors"
    }
}
verdict::finish
