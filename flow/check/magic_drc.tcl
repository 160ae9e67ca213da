# Gate: Magic DRC, full style, zero errors on every report given.
# usage: tclsh magic_drc.tcl REPORT...   (written by flow/magic/drc_report.tcl)
# A report that is missing, cut short, not in the style read back as
# drc(full), or without both counts is a miss. Both of Magic's counts are
# judged: the error tiles (`drc list count total`, the report's "errors") and
# the boxes `drc listall why` lists; either above 0 fails, and so does boxes
# listed with no error tile or error tiles with no box listed.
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
    set cell ""
    set style ""
    set counts [dict create]
    set rules {}
    set unparsed 0
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^cell (\S+)$} $line -> cell]} continue
        if {[regexp {^style (\S+)$} $line -> style]} continue
        if {[regexp {^(errors|boxes)(?: (.*))?$} $line -> kind value]} {
            dict set counts $kind [string trim $value]
            continue
        }
        if {[regexp {^rule } $line]} {
            lappend rules $line
            continue
        }
        verdict::miss $path "unparsed line: $line"
        set unparsed 1
    }
    if {$unparsed} continue
    if {$cell eq ""} {
        verdict::miss $path "no cell line"
        continue
    }
    if {$style ne "drc(full)"} {
        verdict::miss $cell "DRC style read back from Magic is '$style', not drc(full)"
        continue
    }
    set whole 1
    foreach kind {errors boxes} {
        if {![dict exists $counts $kind]} {
            verdict::miss $cell "no $kind count"
            set whole 0
        } elseif {[dict get $counts $kind] eq ""} {
            verdict::miss $cell "Magic gave an empty $kind count"
            set whole 0
        } elseif {![string is digit -strict [dict get $counts $kind]]} {
            verdict::miss $cell "$kind count '[dict get $counts $kind]' is not a number"
            set whole 0
        }
    }
    if {!$whole} continue
    set errors [dict get $counts errors]
    set boxes [dict get $counts boxes]
    if {($errors == 0) != ($boxes == 0)} {
        verdict::miss $cell "Magic's counts disagree: $errors error tiles but $boxes boxes listed"
    } elseif {$errors != 0} {
        verdict::miss $cell "$errors Magic DRC errors (error tiles), $boxes boxes: [join $rules {; }]"
    } else {
        verdict::hold $cell "0 Magic DRC errors (error tiles), 0 boxes"
    }
}
verdict::finish
