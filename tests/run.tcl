# imsac test runner.
# usage: tclsh tests/run.tcl ?-jobs N? ?GLOB?
#
# Every tests/*.test.tcl file declares cases with
#   case NAME ?-expect pass|fail? ?-match REGEXP? ?-copy? ?-patch FILE? ?-miss REASON? COMMAND
# -expect fail   the command must exit non-zero and its output match -match
#                (the named gate's own message), so that a crash elsewhere
#                does not count as a caught fault.
# -copy          run in a fresh copy of the tracked tree that starts from the
#                tree's build folder (make_copy).
# -patch FILE    apply tests/cases/FILE (a deliberate test bug) to that copy.
# -miss REASON   a case known not to hold yet: when it does not hold it is
#                listed as a miss with its reason and does not fail the run.
# Cases in the tree itself run first, one after another, in the order the
# files declare them, each make with every job slot; copies run afterwards,
# side by side, sharing the job slots.
# The run ends by printing UNMET.md and a line "N passed, N failed".

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set jobs [exec nproc]
set pattern *
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-jobs"} {
        set jobs [lindex $argv [incr i]]
    } else {
        set pattern $arg
    }
}

set cases {}
proc case {name args} {
    global cases
    set options [dict create -expect pass -match {} -copy 0 -patch {} -miss {}]
    while {[llength $args] > 1} {
        set option [lindex $args 0]
        switch -- $option {
            -copy { dict set options -copy 1; set args [lrange $args 1 end] }
            -expect - -match - -patch - -miss {
                dict set options $option [lindex $args 1]
                set args [lrange $args 2 end]
            }
            default { break }
        }
    }
    if {[llength $args] != 1} {
        error "case $name: expected one command after the options, got: $args"
    }
    if {[dict get $options -expect] ni {pass fail}} {
        error "case $name: -expect must be pass or fail"
    }
    if {[dict get $options -expect] eq "fail" && [dict get $options -match] eq ""} {
        error "case $name: a case that must fail names the message with -match"
    }
    dict set options command [lindex $args 0]
    dict set options name $name
    lappend cases $options
}

# The build's cases first (tests/build.test.tcl), then the gates' files.
set build_file [file join $root tests build.test.tcl]
foreach file [concat [list $build_file] [lsearch -all -inline -exact -not \
        [lsort [glob -directory [file join $root tests] *.test.tcl]] $build_file]] {
    source $file
}

# Outputs of the cases go to build/tests/<case>.out; copies live under a
# folder of this run's own (other runs may share build/) and are removed
# when their case ends, unless IMSAC_KEEP_COPIES is set.
set scratch [file join $root build tests]
set copies [file join $scratch copies.[pid]]
file mkdir $copies

# A fresh copy of the tracked tree (what a clone holds) with the tree's build
# folder (but its tests folder), every file's time kept, and a patch
# applied: make rebuilds in the copy only what the damage reaches.
proc make_copy {name patch} {
    global root copies
    set dir [file join $copies $name]
    file mkdir $dir
    exec git -C $root ls-files -z | tar -C $root --null -T - -cf - | tar -C $dir -xf -
    if {[file isdirectory [file join $root build]]} {
        exec tar -C $root --exclude=./build/tests -cf - ./build | tar -C $dir -xf -
    }
    if {$patch ne ""} {
        set patch_file [file join $root tests cases $patch]
        if {![file exists $patch_file]} {
            error "patch $patch_file is missing"
        }
        exec patch -d $dir -p1 --forward --silent -i $patch_file
    }
    return $dir
}

set results {}
set outputs [dict create]

proc judge {case status output} {
    global results outputs
    set name [dict get $case name]
    set expect [dict get $case -expect]
    set match [dict get $case -match]
    if {$expect eq "pass"} {
        set held [expr {$status == 0}]
        set why "exit status $status"
    } else {
        set held [expr {$status != 0 && [regexp -- $match $output]}]
        if {$status == 0} {
            set why "passed, but it must fail"
        } else {
            set why "failed without the message /$match/"
        }
    }
    if {$held} {
        set verdict passed
    } elseif {[dict get $case -miss] ne ""} {
        set verdict miss
        set why "[dict get $case -miss] ($why)"
    } else {
        set verdict failed
    }
    lappend results [list $name $verdict $why]
    dict set outputs $name $output
    puts [format "%-7s %s%s" $verdict $name [expr {$verdict eq "passed" ? "" : " -- $why"}]]
    flush stdout
    set log [file join $::scratch $name.out]
    set f [open $log w]
    puts $f $output
    close $f
}

# A case that hangs is stopped and fails (timeout exits 124): a crash guard,
# far above any case's run time, not a measure of it.
proc guard {} {
    return [list timeout --kill-after=30 2400]
}

# A case's command in bash, timed by flow/timed_shell: its output ends with
# the line "imsac-time case NAME wall W cpu C".
proc timed {name dir command} {
    return [list {*}[guard] [file join $::root flow timed_shell] case=$name -c "cd [list $dir] && ( $command ) 2>&1"]
}

proc run_in {name dir command} {
    set status [catch {exec {*}[timed $name $dir $command] 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

set selected {}
foreach case $cases {
    if {[string match $pattern [dict get $case name]]} {
        lappend selected $case
    }
}

# In the tree, in order, one case at a time: each case's make may use
# every job slot (MAKEFLAGS), as no other case runs beside it.
set ::env(MAKEFLAGS) "-j$jobs"
set phase_start [clock milliseconds]
foreach case $selected {
    if {[dict get $case -copy]} continue
    lassign [run_in [dict get $case name] $root [dict get $case command]] status output
    judge $case $status $output
}
# Copies run side by side and share the job slots through one jobserver
# (a named pipe of tokens, as GNU make's --jobserver-auth=fifo reads it):
# the runner holds one token for each copy it runs (the copy's make's own
# slot), and each copy's make takes more for its recipes while any are free.
set jobserver [file join $copies jobserver.fifo]
exec mkfifo $jobserver
set tokens [open $jobserver {RDWR NONBLOCK}]
fconfigure $tokens -translation binary -blocking 0
puts -nonewline $tokens [string repeat + $jobs]
flush $tokens
set ::env(MAKEFLAGS) "-j --jobserver-auth=fifo:$jobserver"
set phase_wall(tree) [expr {([clock milliseconds] - $phase_start) / 1000.0}]
set phase_start [clock milliseconds]

# Copies, side by side.
set queue {}
foreach case $selected {
    if {[dict get $case -copy]} { lappend queue $case }
}
set running 0
# Start the next copy for each token that can be read.
proc start_next {} {
    global queue running tokens
    while {[llength $queue] > 0 && [read $tokens 1] ne ""} {
        set case [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {make_copy [dict get $case name] [dict get $case -patch]} dir]} {
            judge $case 1 "could not prepare the copy: $dir"
            puts -nonewline $tokens +
            flush $tokens
            continue
        }
        set channel [open "|[timed [dict get $case name] $dir [dict get $case command]] 2>@1" r]
        fconfigure $channel -blocking 0
        set ::buffer($channel) ""
        fileevent $channel readable [list collect $channel $case]
        incr running
    }
    # With no copy running every token is back, unless a killed make kept
    # some: the runner puts one back so that the queue goes on.
    if {$running == 0 && [llength $queue] > 0} {
        puts -nonewline $tokens +
        flush $tokens
        after idle start_next
    }
    if {[llength $queue] == 0} {
        fileevent $tokens readable {}
    }
    if {$running == 0 && [llength $queue] == 0} { set ::done 1 }
}
proc collect {channel case} {
    global running
    append ::buffer($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    judge $case $status $::buffer($channel)
    unset ::buffer($channel)
    if {![info exists ::env(IMSAC_KEEP_COPIES)]} {
        file delete -force [file join $::copies [dict get $case name]]
    }
    incr running -1
    puts -nonewline $::tokens +
    flush $::tokens
    start_next
}
if {[llength $queue] > 0} {
    set done 0
    fileevent $tokens readable start_next
    start_next
    if {!$done} { vwait done }
}
close $tokens
unset ::env(MAKEFLAGS)

if {![info exists ::env(IMSAC_KEEP_COPIES)]} {
    file delete -force $copies
}
set phase_wall(copies) [expr {([clock milliseconds] - $phase_start) / 1000.0}]

# The cost table, read from the timing lines of this run's case outputs.
foreach phase {tree copies} {
    puts [format "imsac-time phase %s wall %.1f" $phase $phase_wall($phase)]
}
set phase_cases {}
foreach case $selected {
    lappend phase_cases [expr {[dict get $case -copy] ? "copies" : "tree"}]/[dict get $case name]
}
if {[catch {exec tclsh [file join $root tests cost.tcl] $scratch $phase_wall(tree) $phase_wall(copies) \
        {*}$phase_cases} table]} {
    puts "FAIL cost table: $table"
    lappend results [list cost.table failed "tests/cost.tcl failed"]
} else {
    puts $table
}

set passed 0
set failed 0
set misses {}
foreach result $results {
    lassign $result name verdict why
    switch $verdict {
        passed { incr passed }
        failed { incr failed }
        miss   { lappend misses "$name: $why" }
    }
}
puts ""
puts "Listed misses (cases that do not hold yet; they do not fail the run):"
if {[llength $misses] == 0} {
    puts "  none"
}
foreach miss $misses {
    puts "  $miss"
}
if {$failed > 0} {
    puts ""
    puts "Failed cases:"
    foreach result $results {
        lassign $result name verdict why
        if {$verdict eq "failed"} { puts "  $name -- $why (output in build/tests/$name.out)" }
    }
}
puts ""
puts "List of unmet figures (UNMET.md):"
if {[file exists [file join $root UNMET.md]]} {
    set f [open [file join $root UNMET.md]]
    puts [read -nonewline $f]
    close $f
} else {
    puts "UNMET.md is missing"
    incr failed
}
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
