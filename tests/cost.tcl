# The cost table of a test run, from the timing lines its cases printed
# (flow/timed_shell: "imsac-time case|target NAME wall W cpu C").
# usage: tclsh tests/cost.tcl SCRATCH TREE_WALL COPIES_WALL PHASE/CASE...
#   SCRATCH holds each case's output as CASE.out (tests/run.tcl); the two
#   walls are the runner's own clock of each phase.
# Prints markdown: the phases, the make steps by cell and corner, the cases
# that took longest. A case output without its case line fails the table.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow cells.tcl]
source [file join $root tech template.tcl]

lassign $argv scratch tree_wall copies_wall
set corners [template::get corners]
set cell_names [cells::names]

# step, cell and corner of a make target (a path under the build folder,
# or a phony target's name).
proc classify {target} {
    global corners cell_names
    set parts [file split [regsub {^.*?build/} $target {}]]
    set cell -
    set corner -
    foreach part $parts {
        set stem [lindex [split $part .] 0]
        if {[regexp {^(imsac__[A-Za-z0-9_]+?|sky130_fd_sc_[a-z]+__[A-Za-z0-9_]+?)(__between_taps|__array|__positional)?(\.|_[a-z]+\.|$)} $part -> name]
                && [string range $name 7 end] ni $corners} {
            set cell $name
        } elseif {$stem in $cell_names} {
            set cell imsac__$stem
        }
        foreach k $corners {
            if {[string first $k $part] >= 0} { set corner $k }
        }
    }
    set step [lindex $parts 0]
    if {[llength $parts] > 2} {
        set second [lindex $parts 1]
        if {$second ni $corners && $second ni $cell_names && ![string match imsac__* $second]} {
            append step /$second
        }
    }
    return [list $step $cell $corner]
}

set cases [dict create]
set steps [dict create]
foreach item [lrange $argv 3 end] {
    lassign [split $item /] phase name
    set path [file join $scratch $name.out]
    if {![file exists $path]} {
        puts stderr "no output $path of case $name"
        exit 1
    }
    set f [open $path]
    set text [read $f]
    close $f
    set seen 0
    foreach {-> kind label wall cpu} [regexp -all -inline {imsac-time (case|target) (\S+) wall ([0-9.]+) cpu ([0-9.]+)} $text] {
        if {$kind eq "case"} {
            if {$label ne $name} continue
            dict set cases $name [list $phase $wall $cpu]
            set seen 1
            continue
        }
        set key [classify $label]
        if {![dict exists $steps $key]} {
            dict set steps $key [dict create lines 0 wall_tree 0 cpu_tree 0 wall_copies 0 cpu_copies 0]
        }
        foreach {field value} [list lines 1 wall_$phase $wall cpu_$phase $cpu] {
            dict set steps $key $field [expr {[dict get $steps $key $field] + $value}]
        }
    }
    if {!$seen} {
        puts stderr "the output of case $name has no timing line"
        exit 1
    }
}

proc total {phase field} {
    global cases
    set sum 0.0
    set count 0
    dict for {name entry} $cases {
        lassign $entry p wall cpu
        if {$p ne $phase} continue
        set sum [expr {$sum + [set $field]}]
        incr count
    }
    return [list $count $sum]
}

puts "## Phases"
puts ""
puts "| phase | cases | wall s (the runner's clock) | wall s, sum over cases | cpu s, sum over cases |"
puts "| --- | ---: | ---: | ---: | ---: |"
foreach phase {tree copies} wall [list $tree_wall $copies_wall] {
    lassign [total $phase wall] count wall_sum
    lassign [total $phase cpu] count cpu_sum
    puts [format "| %s | %d | %.0f | %.0f | %.0f |" $phase $count $wall $wall_sum $cpu_sum]
}
puts ""
puts "## Make steps"
puts ""
puts "The rows below, summed over cells and corners."
puts ""
puts "| step | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |"
puts "| --- | ---: | ---: | ---: | ---: | ---: |"
set totals [dict create]
dict for {key entry} $steps {
    set step [lindex $key 0]
    dict for {field value} $entry {
        dict set totals $step $field [expr {([dict exists $totals $step $field] ? [dict get $totals $step $field] : 0) + $value}]
    }
}
foreach step [lsort [dict keys $totals]] {
    set row [list $step [dict get $totals $step lines]]
    foreach field {wall_tree cpu_tree wall_copies cpu_copies} {
        lappend row [format %.0f [dict get $totals $step $field]]
    }
    puts "| [join $row { | }] |"
}
puts ""
puts "## Make steps by cell and corner"
puts ""
puts "Each shell line that make ran for a target (its recipe lines, and the \$(shell ...) calls of its prerequisites), summed over every case that ran it; recipes run side by side, so wall times overlap."
puts ""
puts "| step | cell | corner | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |"
puts "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |"
foreach key [lsort [dict keys $steps]] {
    set entry [dict get $steps $key]
    set row [list {*}$key [dict get $entry lines]]
    foreach field {wall_tree cpu_tree wall_copies cpu_copies} {
        lappend row [format %.0f [dict get $entry $field]]
    }
    puts "| [join $row { | }] |"
}
puts ""
puts "## The 30 longest cases"
puts ""
puts "| case | phase | wall s | cpu s |"
puts "| --- | --- | ---: | ---: |"
set ranked [lsort -real -decreasing -index 2 [lmap {name entry} $cases {list $name {*}$entry}]]
foreach row [lrange $ranked 0 29] {
    lassign $row name phase wall cpu
    puts [format "| %s | %s | %.0f | %.0f |" $name $phase $wall $cpu]
}
