# Gate: netgen LVS. netgen's exit code is always 0, and its "Final result"
# says "Circuits match uniquely." even when W or L differ beyond the set-up's
# tolerance, in the top cell or in any cell below it, or when a cell below
# the top matches only with port errors. netgen reports property errors in
# three places, each judged on its own:
#   - each circuit compared ("Subcircuit summary:") ends in a result line;
#     anything but "Netlists match uniquely." fails, and "... with property
#     errors." names the devices and values that follow it;
#   - "Property errors were found." after the final result (the top cell);
#   - "The following cells had property errors:" and a list of cells.
# A report holds only if every circuit compared matches uniquely, every
# cell pin list is equivalent, every "Final result" says "Circuits match
# uniquely.", no line says "Mismatch" (in any case), and every line after the
# final result is one of the lines above.
# With -circuit, the report must also hold a circuit compared with the
# layout cell LAYOUT on one side and SCHEMATIC on the other: netgen flattens
# a subcell that has no partner of its name, and a variant is compared with
# its base's subcircuit under another name (flow/lvs/schematics.tcl).
# usage: tclsh lvs.tcl ?-circuit LAYOUT SCHEMATIC? ITEM REPORT ...
source [file join [file dirname [info script]] verdict.tcl]

namespace eval lvs {}

# The property-error lines that follow a circuit's result line, up to the
# next blank line, joined into one.
proc lvs::details {lines i} {
    set found {}
    for {incr i} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {$line eq ""} break
        lappend found [regsub -all {\s+} $line " "]
    }
    return [join $found " "]
}

# The reasons a report fails, in the order: property errors, other circuit
# results, pin lists, final results, mismatches, lines not understood.
proc lvs::judge {text} {
    variable pairs {}
    set lines [split $text \n]
    set properties [dict create]    ;# cell -> details ("" when not given)
    set circuits {}
    set results {}
    set pins {}
    set finals {}
    set tail {}
    set circuit ""
    set awaiting 0    ;# a summary was read and its result line not yet
    set after_final 0
    set listing ""    ;# the list after "The following ..." being read
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trimright [lindex $lines $i]]
        if {$listing ne "" && [regexp {^ (\S+)$} $line -> cell]} {
            if {$listing eq "property"} {
                if {![dict exists $properties $cell]} { dict set properties $cell "" }
            } else {
                lappend tail "subcell failed to match: $cell"
            }
            continue
        }
        set listing ""
        if {$line eq "Subcircuit summary:"} {
            if {$awaiting} { lappend results "circuit $circuit: no result line" }
            if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)} [lindex $lines [incr i]] -> circuit other]} {
                set circuit "(unnamed)"
                set other "(unnamed)"
            }
            lappend circuits $circuit
            lappend pairs [list $circuit $other]
            set awaiting 1
            continue
        }
        if {[string match "Netlists *" $line]} {
            # A result line is judged even where no summary came before it.
            set awaiting 0
            if {$line eq "Netlists match uniquely with property errors."} {
                dict set properties $circuit [details $lines $i]
            } elseif {$line ne "Netlists match uniquely."} {
                lappend results "circuit $circuit: $line"
            }
            continue
        }
        if {[regexp {^Cell pin lists (.*)$} $line -> verdict] && $verdict ne "are equivalent."} {
            lappend pins "cell pin lists $verdict"
            continue
        }
        if {[regexp {^Final result:\s*(.*)$} $line -> final]} {
            if {$awaiting} { lappend results "circuit $circuit: no result line"; set awaiting 0 }
            if {$final eq ""} {
                # The log form puts the result on the next line.
                set final [string trim [lindex $lines [incr i]]]
            }
            lappend finals $final
            set after_final 1
            continue
        }
        if {!$after_final || $line eq "" || $line eq "."} continue
        switch -- $line {
            "Property errors were found." {
                set top [expr {[llength $circuits] > 0 ? [lindex $circuits end] : "the top cell"}]
                if {![dict exists $properties $top]} { dict set properties $top "" }
            }
            "The following cells had property errors:" { set listing property }
            "The following subcells failed to match:" { set listing subcell }
            default { lappend tail "unparsed line after the final result: '$line'" }
        }
    }
    if {$awaiting} { lappend results "circuit $circuit: no result line" }

    set reasons {}
    dict for {cell found} $properties {
        lappend reasons "property errors in $cell[expr {$found eq "" ? "" : " ($found)"}]"
    }
    lappend reasons {*}$results {*}$pins
    if {[llength $circuits] == 0} {
        lappend reasons "no circuit was compared (no Subcircuit summary)"
    }
    foreach final $finals {
        if {$final ne "Circuits match uniquely."} {
            lappend reasons "final result: $final"
        }
    }
    if {[regexp -nocase {mismatch} $text]} {
        lappend reasons "Mismatch"
    }
    return [concat $reasons $tail]
}

# netgen's report cuts a circuit's name at this many characters.
set lvs::name_width 32

verdict::start "lvs"
set arguments $argv
while {[llength $arguments] > 0} {
    set circuit {}
    if {[lindex $arguments 0] eq "-circuit"} {
        set arguments [lassign $arguments - layout schematic]
        set circuit [list $layout $schematic]
    }
    set arguments [lassign $arguments item report]
    if {$report eq ""} {
        verdict::miss $item "no report named"
        continue
    }
    if {![file exists $report]} {
        verdict::miss $item "report missing"
        continue
    }
    set text [verdict::slurp $report]
    if {![regexp -line {^Final result:} $text]} {
        verdict::miss $item "report has no Final result line"
        continue
    }
    set reasons [lvs::judge $text]
    if {[llength $circuit] > 0} {
        lassign $circuit layout schematic
        if {max([string length $layout], [string length $schematic]) > $lvs::name_width} {
            lappend reasons "cannot find circuit $layout against $schematic: netgen's report cuts names at $lvs::name_width characters"
        } elseif {$circuit ni $lvs::pairs} {
            lappend reasons "circuit $layout was not compared with $schematic (netgen flattens a subcell it cannot pair)"
        }
    }
    if {[llength $reasons] > 0} {
        verdict::miss $item [join $reasons "; "]
    } else {
        set against [expr {[llength $circuit] > 0 ? ", [lindex $circuit 0] against [lindex $circuit 1]" : ""}]
        verdict::hold $item "every circuit matches uniquely, no property errors, no mismatch$against"
    }
}
verdict::finish
