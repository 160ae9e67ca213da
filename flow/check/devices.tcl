# Gate: every transistor the layout holds is one of the template's devices,
# at the template's length, no narrower than its minimum width.
# usage: tclsh devices.tcl NETLIST...   (Magic's LVS extraction, W/L in um)
source [file join [file dirname [info script]] verdict.tcl]
source [file join [file dirname [info script]] .. .. tech template.tcl]

set min_width [dict create \
    [template::get nfet_model] [template::get nfet_min_width] \
    [template::get nfet_small_model] [template::get nfet_min_width] \
    [template::get pfet_model] [template::get pfet_min_width]]
set length [template::get device_length]

verdict::start "devices"
foreach path $argv {
    if {![file exists $path]} {
        verdict::miss $path "netlist missing"
        continue
    }
    set count 0
    foreach line [split [verdict::slurp $path] \n] {
        # Device lines carry parameters; subcircuit instances do not.
        if {![regexp {^X\S+\s+(.*)$} $line -> rest] || ![string match {*=*} $rest]} continue
        set terminals {}
        set parameters [dict create]
        set unparsed {}
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(.*)$} $token -> key value]} {
                if {![string is double -strict $value]} { lappend unparsed $token }
                dict set parameters $key $value
            } else {
                lappend terminals $token
            }
        }
        set model [lindex $terminals end]
        incr count
        if {[llength $unparsed] > 0 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            verdict::miss $path "no W or L in: $line"
            continue
        }
        if {![dict exists $min_width $model]} {
            verdict::miss $path "device $model is not one of the template's"
            continue
        }
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        if {abs($l - $length) > 1e-6} {
            verdict::miss $path "$model at L $l, not $length"
        } elseif {$w < [dict get $min_width $model] - 1e-6} {
            verdict::miss $path "$model at W $w, below [dict get $min_width $model]"
        } else {
            verdict::hold $path "$model W $w L $l"
        }
    }
    if {$count == 0} {
        verdict::miss $path "no transistor found"
    }
}
verdict::finish
