# Check that each W/L limit patch of the LVS tests lies where its name says,
# one step of its value's last digit from netgen's boundary, with the
# boundary taken from the template's netgen_wl_tolerance t. netgen fails a
# value v against the layout's a when 2|v-a|/(v+a) > t (found by running
# netgen on values either side), so the boundaries are a(2+t)/(2-t) above
# and a(2-t)/(2+t) below. A patch named *_inside_* must lie inside, within
# one step of the boundary; any other must lie past it, within one step.
# usage: tclsh limits.tcl PATCH ...
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root flow check verdict.tcl]
source [file join $root tech template.tcl]

set t [template::get netgen_wl_tolerance]

# Each key=value of a device line.
proc properties {line} {
    set found [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set found $key $value
    }
    return $found
}

verdict::start "lvs-limits"
foreach patch $argv {
    set item [file rootname [file tail $patch]]
    if {![file exists $patch]} {
        verdict::miss $item "patch $patch missing"
        continue
    }
    set removed [regexp -all -inline -line {^-X.*$} [verdict::slurp $patch]]
    set added [regexp -all -inline -line {^\+X.*$} [verdict::slurp $patch]]
    if {[llength $removed] != 1 || [llength $added] != 1} {
        verdict::miss $item "changes [llength $removed] device lines for [llength $added], not one for one"
        continue
    }
    set before [properties [lindex $removed 0]]
    set after [properties [lindex $added 0]]
    set changed {}
    dict for {key value} $after {
        if {![dict exists $before $key] || [dict get $before $key] ne $value} {
            lappend changed $key
        }
    }
    if {[llength $changed] != 1 || [dict size $before] != [dict size $after]} {
        verdict::miss $item "changes the properties {$changed}, not one W or L"
        continue
    }
    set key [lindex $changed 0]
    set a [dict get $before $key]
    set v [dict get $after $key]
    set decimals [string length [lindex [split $v .] 1]]
    set step [expr {10.0 ** -$decimals}]
    if {[string match *above* $item]} {
        set boundary [expr {$a * (2 + $t) / (2 - $t)}]
        set side above
    } else {
        set boundary [expr {$a * (2 - $t) / (2 + $t)}]
        set side below
    }
    set past [expr {2 * abs($v - $a) / ($v + $a) > $t}]
    set distance [expr {abs($v - $boundary)}]
    set where "$key $v against $a, boundary [format %.6g $boundary] (t $t), [format %.3g $distance] away, step $step"
    if {($side eq "above") != ($v > $a)} {
        verdict::miss $item "$where: the value is not $side the base"
    } elseif {[string match *_inside_* $item] && $past} {
        verdict::miss $item "$where: lies past the boundary, not inside"
    } elseif {![string match *_inside_* $item] && !$past} {
        verdict::miss $item "$where: lies inside the boundary, not past"
    } elseif {$distance > $step * (1 + 1e-9)} {
        verdict::miss $item "$where: more than one step from the boundary"
    } else {
        verdict::hold $item "$where: [expr {$past ? "past" : "inside"}], within one step"
    }
}
verdict::finish
