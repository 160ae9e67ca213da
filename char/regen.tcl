# Regeneration gate: each committed Liberty file against the one
# regenerated from the current sources, corner by corner.
#
# usage: tclsh char/regen.tcl LABEL COMMITTED REGENERATED ?LABEL COMMITTED REGENERATED ...?
#
# Every figure of the committed file must lie within the template's
# tolerance of the regenerated one (the specification, Continuous
# integration):
# - times (every value of cell_rise, cell_fall, rise_transition,
#   fall_transition, max_transition and default_max_transition): within
#   max(regen_rel x |regenerated|, regen_abs_time);
# - every other number (capacitance, max_capacitance, leakage, internal
#   energy, area, voltages, temperatures): within regen_rel x |regenerated|;
# - table indexes, names and every other word (cell_footprint): equal.
# The structure must match: a group or attribute found in only one file,
# a different number of values, or a line the reader cannot parse fails.
# Prints one verdict line per label; exits 1 if any label fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow liberty.tcl]

namespace eval regen {
    variable time_tables {cell_rise cell_fall rise_transition fall_transition}
    variable time_attributes {max_transition default_max_transition}
}

# Kind of the numbers at a flattened path: index, time or other.
proc regen::kind {path} {
    variable time_tables
    variable time_attributes
    set last [lindex [split $path /] end]
    if {$last in {index_1 index_2}} {
        return index
    }
    if {$last in $time_attributes} {
        return time
    }
    set group [lindex [split $path /] end-1]
    if {$last eq "values" && [regsub {\(.*$} $group {}] in $time_tables} {
        return time
    }
    return other
}

# Problems found comparing two files: a list of messages (empty: pass),
# and the number of figures compared. An error if a file cannot be read.
proc regen::compare {committed regenerated} {
    set rel [template::get regen_rel]
    set abs_time [template::get regen_abs_time]
    set problems {}
    set figures 0
    foreach role {committed regenerated} file [list $committed $regenerated] {
        if {[catch {liberty::read $file} library] || [catch {liberty::flatten $library} entries]} {
            error "cannot read the $role Liberty: [expr {[info exists entries] ? $entries : $library}]"
        }
        # Paths without the library's name, which is compared as a word.
        set ${role}_entries [dict create library/name [list simple [dict get $library args]]]
        dict for {key value} $entries {
            dict set ${role}_entries [regsub {^library\([^)]*\)} $key library] $value
        }
    }
    foreach key [dict keys $committed_entries] {
        if {![dict exists $regenerated_entries $key]} {
            lappend problems "$key: only in the committed file"
        }
    }
    foreach key [dict keys $regenerated_entries] {
        if {![dict exists $committed_entries $key]} {
            lappend problems "$key: only in the regenerated file"
        }
    }
    dict for {key regenerated_value} $regenerated_entries {
        if {![dict exists $committed_entries $key]} continue
        lassign [dict get $committed_entries $key] committed_form committed_words
        lassign $regenerated_value regenerated_form regenerated_words
        if {$committed_form ne $regenerated_form || [llength $committed_words] != [llength $regenerated_words]} {
            lappend problems "$key: committed '$committed_words', regenerated '$regenerated_words' differ in form"
            continue
        }
        set kind [kind $key]
        set k 0
        foreach c $committed_words r $regenerated_words {
            set where [expr {[llength $regenerated_words] > 1 ? "$key\[$k\]" : $key}]
            incr k
            if {![string is double -strict $c] || ![string is double -strict $r]} {
                if {$c ne $r} {
                    lappend problems "$where: committed '$c', regenerated '$r'"
                }
                continue
            }
            incr figures
            if {$kind eq "index"} {
                if {$c != $r} {
                    lappend problems "$where: index $c in the committed file, $r regenerated"
                }
                continue
            }
            if {$kind eq "time"} {
                set limit [expr {max($rel * abs($r), $abs_time)}]
                set rule "time: max($rel x |regenerated|, $abs_time ns)"
            } else {
                set limit [expr {$rel * abs($r)}]
                set rule "$rel x |regenerated|"
            }
            set difference [expr {abs($c - $r)}]
            if {$difference > $limit} {
                lappend problems [format "%s: committed %s, regenerated %s, difference %.4g > limit %.4g (%s)" \
                    $where $c $r $difference $limit $rule]
            }
        }
    }
    return [list $problems $figures]
}

proc regen::main {argv} {
    if {[llength $argv] == 0 || [llength $argv] % 3 != 0} {
        puts stderr "usage: tclsh char/regen.tcl LABEL COMMITTED REGENERATED ?...?"
        exit 2
    }
    set failed 0
    foreach {label committed regenerated} $argv {
        if {[catch {compare $committed $regenerated} result]} {
            set failed 1
            puts "FAIL regen-lib $label: $result"
            continue
        }
        lassign $result problems figures
        if {[llength $problems] == 0} {
            puts "PASS regen-lib $label: $figures figures of $committed within tolerance of $regenerated"
        } else {
            set failed 1
            puts "FAIL regen-lib $label: $committed differs from $regenerated ([llength $problems] findings)"
            foreach problem $problems {
                puts "  $problem"
            }
        }
    }
    exit $failed
}

regen::main $argv
