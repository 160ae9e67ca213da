# Gate lvs-tolerance: the W and L tolerance that netgen holds for each of the
# template's transistor models, after the kit's set-up has run, equals the
# template's netgen_wl_tolerance (which the LVS limit cases are built on).
# The values are read back from netgen (`property "-circuitN MODEL"`) after
# an LVS run of a probe netlist that holds one device of each model: the
# set-up sets a device's properties only for models the netlists contain.
# usage: tclsh tolerance.tcl SETUP DIR
source [file join [file dirname [info script]] .. check verdict.tcl]
source [file join [file dirname [info script]] .. .. tech template.tcl]

lassign $argv setup dir
set tolerance [template::get netgen_wl_tolerance]
set models {}
foreach key {nfet_model pfet_model nfet_small_model} {
    lappend models [template::get $key]
}

proc write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

verdict::start "lvs-tolerance"
if {![file exists $setup]} {
    verdict::miss $setup "netgen set-up missing"
    verdict::finish
}
file mkdir $dir
set probe "* One device of each of the template's transistor models.\n.subckt probe d g s b\n"
set n 0
foreach model $models {
    append probe "X[incr n] d g s b $model w=1 l=0.15\n"
}
append probe ".ends\n"
write [file join $dir probe1.spice] $probe
write [file join $dir probe2.spice] $probe
set script "lvs {[file join $dir probe1.spice] probe} {[file join $dir probe2.spice] probe} {$setup} {[file join $dir probe.report]}\n"
foreach circuit {1 2} {
    foreach model $models {
        append script "puts \"readback $circuit $model \[property {-circuit$circuit $model}\]\"\n"
    }
}
write [file join $dir readback.tcl] $script

set log [file join $dir readback.log]
catch {exec timeout 120 netgen -batch source [file join $dir readback.tcl] >$log 2>@1}
# netgen goes on after an error in the set-up file, with the tolerance it
# had before (0), and says so only in its log.
if {[regexp -line {^Warning:\s+There were errors reading the setup file} [verdict::slurp $log] line]} {
    verdict::miss $setup "netgen: '$line' (log $log)"
}
set readback [dict create]
foreach line [split [verdict::slurp $log] \n] {
    if {[regexp {^readback (\d) (\S+) (.*)$} $line -> circuit model properties]} {
        dict set readback $model/circuit$circuit $properties
    }
}

foreach circuit {1 2} {
    foreach model $models {
        set item $model/circuit$circuit
        if {![dict exists $readback $item]} {
            verdict::miss $item "no properties read back from netgen (log $log)"
            continue
        }
        set reasons {}
        foreach {key name} {w W l L} {
            set entry [lsearch -inline -index 0 [dict get $readback $item] $key]
            if {[llength $entry] != 3 || ![string is double -strict [lindex $entry 2]]} {
                lappend reasons "no $name tolerance read back (netgen: [dict get $readback $item])"
            } elseif {[lindex $entry 2] != $tolerance} {
                lappend reasons "$name tolerance [lindex $entry 2] read back from netgen,\
                    template netgen_wl_tolerance $tolerance"
            }
        }
        if {[llength $reasons] > 0} {
            verdict::miss $item [join $reasons "; "]
        } else {
            verdict::hold $item "W and L tolerance $tolerance read back from netgen, as netgen_wl_tolerance"
        }
    }
}
verdict::finish
