# The sensitivity flow against an independent simulation (make
# sensitivity-check). It reads the re-simulation's own extraction
# (char/resim_extract.tcl) and the hand-written D_cell bench of the cell's
# base (cells/<dcell>/dcell.sp) as make compare ran it at the sensitivity
# corner, and runs that bench once more on a copy of the extraction with
# the variant's top pair cut (the `cut` step writes that copy; make runs it
# as make compare runs the bench). For each variant:
# - D_base of the session lies within study_check_abs_time of the bench's
#   D_cell at the sensitivity load, and the session's worst arc is the
#   bench's worst (to the same limit);
# - S of the session's top pair lies within sensitivity_check_abs_ps
#   (ps) of the bench's D_cell less its D_cell with that pair cut, and has
#   its sign;
# - the W score, recomputed from the re-simulation's extraction with the
#   anchor's W table, lies within sensitivity_check_rel_score of the
#   study's, and among the variants of one base the two orders agree;
# - the single-net screen holds on the session's own S(n) (check::screen:
#   no net left out above one kept); its S(n) are not re-simulated here.
#
# usage: tclsh flow/sensitivity/check.tcl cut SCORES NETLIST OUT
#        tclsh flow/sensitivity/check.tcl judge DIR VARIANT BASE_LOG CUT_LOG NETLIST ?VARIANT ...?
#        tclsh flow/sensitivity/check.tcl screen SCORES ?SCORES ...?
#   DIR  the sessions' folder (make sensitivity): <variant>/scores.txt,
#        <variant>/netlist.spice
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow cells.tcl]
source [file join $root flow check ngspice_log.tcl]
source [file join $root char corner_name.tcl]
source [file join $root flow sensitivity weights.tcl]
package require fileutil

namespace eval check {
    variable failed 0
}

proc check::fail {message} {
    variable failed
    puts "FAIL sensitivity-check $message"
    set failed 1
}

# The copy of NETLIST with every capacitor between the top pair's two nets
# scaled by 1 - eta: a line-by-line rewrite of the capacitor lines.
proc check::cut {scores_path netlist out} {
    set scores [weights::read_scores $scores_path]
    set top [lindex [weights::table $scores] 0]
    if {$top eq ""} {
        error "$scores_path has no pair of positive S"
    }
    set pair [lsort [list [dict get $top n] [dict get $top m]]]
    set eta [template::get sensitivity_eta]
    set lines {}
    set cut 0
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp {^([Cc]\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name a b value rest]
                && [lsort [list $a $b]] eq $pair} {
            # Magic writes fF; a value in any other form is not cut unread.
            if {![regexp {^([0-9.eE+-]+)f$} $value -> number] || ![string is double -strict $number]} {
                error "$netlist: cannot read the capacitor line '$line'"
            }
            set line "$name $a $b [format %.10g [expr {$number * (1.0 - $eta)}]]f$rest"
            incr cut
        }
        lappend lines $line
    }
    if {$cut == 0} {
        error "$netlist has no capacitor between [join $pair { and }]"
    }
    set f [open $out w]
    puts -nonewline $f [join $lines \n]
    close $f
    puts "sensitivity-check cut: [join $pair -], $cut capacitors of $netlist"
}

# D_cell at the bench's second load (cl2) from a log: {seconds arc arcs},
# arc the one whose delay is D_cell, arcs a dict from each arc the log
# prints to its largest delay (s).
proc check::bench {path corner} {
    if {![file exists $path]} {
        error "ngspice log $path is missing"
    }
    set text [fileutil::cat $path]
    set problems [ngspice_log::problems $text]
    if {[llength $problems] > 0} {
        error "$path: ngspice reported: [lindex $problems 0]"
    }
    set conditions [corner_name::parse $corner]
    foreach {quantity key} {deck_temperature temperature deck_supply supply} {
        unset -nocomplain value
        if {![regexp -line "^$quantity\\s+=\\s+(\\S+)" $text -> value]
                || abs($value - [dict get $conditions $key]) > 1e-6} {
            error "$path: ngspice ran at $quantity '[expr {[info exists value] ? $value : {}}]', the corner's name gives [dict get $conditions $key]"
        }
    }
    if {![regexp -line {^DCELL cl2 (\S+) of \d+ delays} $text -> dcell] || ![regexp $weights::decimal $dcell]} {
        error "$path has no line 'DCELL cl2 SECONDS of N delays'"
    }
    set worst ""
    set arcs [dict create]
    foreach {line arc value} [regexp -all -inline -line {^ARC cl2 \S+ (\S+ \S+ cell_\S+) (\S+)$} $text] {
        if {![regexp $weights::decimal $value]} {
            error "$path: cannot read the delay of '$line'"
        }
        if {$value == $dcell} { set worst $arc }
        if {![dict exists $arcs $arc] || $value > [dict get $arcs $arc]} {
            dict set arcs $arc $value
        }
    }
    if {$worst eq ""} {
        error "$path names no arc of its D_cell $dcell s"
    }
    return [list $dcell $worst $arcs]
}

# The bench must run the session's input transition and, as its second
# load (cl2, whose D_cell this check reads), the session's load.
proc check::bench_points {path} {
    if {![regexp -line {^\.param tr=([0-9.]+)n cl1=[0-9.]+f cl2=([0-9.]+)f\s*$} [fileutil::cat $path] -> tr cl2]} {
        error "$path has no line '.param tr=...n cl1=...f cl2=...f'"
    }
    set transition [template::get sensitivity_input_transition]
    set load [template::get sensitivity_output_load]
    if {abs($tr - $transition) > 1e-9 || abs($cl2 / 1000.0 - $load) > 1e-9} {
        error "bench $path runs transition $tr ns and load cl2 [expr {$cl2 / 1000.0}] pF, the session's are $transition ns and $load pF"
    }
}

# A session's arc ("B fall->SUM rise when !A&CIN") as the bench names it
# ("B->SUM negative_unate cell_rise").
proc check::arc_name {arc} {
    if {![regexp {^(\S+) (rise|fall)->(\S+) (rise|fall)(?: |$)} $arc -> related in pin out]} {
        error "cannot read the session's arc '$arc'"
    }
    return "$related->$pin [expr {$in eq $out ? "positive_unate" : "negative_unate"}] cell_$out"
}

# The single-net screen of a session's scores (weights::read_scores), judged
# apart from weights::screen: the screened nets are sensitivity_screen_nets
# distinct nets (every net of positive S, if fewer have one), each of
# positive S, and no net left out has an S above the least S kept.
proc check::screen {scores where} {
    set count [template::get sensitivity_screen_nets]
    set nets [dict get $scores nets]
    set kept [dict get $scores screened]
    set positive 0
    dict for {n s} $nets {
        if {$s > 0} { incr positive }
    }
    set held 1
    foreach n $kept {
        if {![dict exists $nets $n]} {
            fail "$where screen: the screened net $n has no S(n)"
            return 0
        }
        if {[dict get $nets $n] <= 0} {
            fail [format "%s screen: the screened net %s has S(n) %.4f ps, not positive" $where $n [dict get $nets $n]]
            set held 0
        }
    }
    set wanted [expr {min($count, $positive)}]
    if {[llength [lsort -unique $kept]] != $wanted} {
        fail "$where screen: [llength [lsort -unique $kept]] distinct nets screened ({$kept}), not $wanted (the least of $count and the $positive nets of positive S)"
        set held 0
    }
    set least ""
    foreach n $kept {
        if {$least eq "" || [dict get $nets $n] < [dict get $nets $least]} { set least $n }
    }
    set greatest ""
    dict for {n s} $nets {
        if {$n ni $kept && ($greatest eq "" || $s > [dict get $nets $greatest])} { set greatest $n }
    }
    if {$least ne "" && $greatest ne "" && [dict get $nets $greatest] > [dict get $nets $least]} {
        fail [format "%s screen: the net %s (S %.4f ps) is left out, above the screened net %s (S %.4f ps)" \
            $where $greatest [dict get $nets $greatest] $least [dict get $nets $least]]
        set held 0
    }
    if {$held} {
        puts [format "sensitivity-check %s screen: %d nets, least kept %s" $where [llength $kept] \
            [expr {$least eq "" ? "none" : [format "%s (S %.4f ps)" $least [dict get $nets $least]]}]][expr {
            $greatest eq "" ? "" : [format ", greatest left out %s (S %.4f ps)" $greatest [dict get $nets $greatest]]}]
    }
    return $held
}

proc check::judge {dir rows} {
    set corner [template::get sensitivity_corner]
    set time_limit [expr {[template::get study_check_abs_time] * 1e3}]
    set s_limit [template::get sensitivity_check_abs_ps]
    set score_limit [template::get sensitivity_check_rel_score]
    set groups [dict create]
    foreach {variant base_log cut_log netlist} $rows {
        set where "imsac__$variant"
        if {[catch {cells::read $variant} cell] || ![dict exists [cells::definition $variant] variant_of]} {
            fail "$where: not a variant"
            continue
        }
        if {[catch {bench_points [file join $cells::root cells [dict get $cell dcell] dcell.sp]} message]} {
            fail "$where: $message"
            continue
        }
        if {[catch {weights::read_scores [file join $dir $variant scores.txt]} scores]} {
            fail "$where: $scores"
            continue
        }
        if {[dict get $scores cell] ne $where} {
            fail "$where: [file join $dir $variant scores.txt] holds the scores of [dict get $scores cell]"
            continue
        }
        screen $scores $where
        if {[catch {bench $base_log $corner} base]} { fail "$where: $base"; continue }
        if {[catch {bench $cut_log $corner} cut]} { fail "$where: $cut"; continue }
        if {[catch {weights::couplings $netlist $cell} couplings]} { fail "$where: $couplings"; continue }
        set bench_d [expr {[lindex $base 0] * 1e12}]
        set session_d [expr {[dict get $scores base] * 1e3}]
        if {abs($session_d - $bench_d) > $time_limit} {
            fail [format "%s: D_base %.4f ps, the bench's D_cell %.4f ps, difference %.4f > limit %.4f ps" $where $session_d $bench_d [expr {abs($session_d - $bench_d)}] $time_limit]
        }
        # Two arcs closer than the limit are one to the check.
        if {[catch {arc_name [dict get $scores arc]} arc]} {
            fail "$where: $arc"
        } elseif {![dict exists [lindex $base 2] $arc]} {
            fail "$where: the session's worst arc is '$arc', of which the bench printed no delay (its worst is '[lindex $base 1]')"
        } elseif {[set below [expr {([lindex $base 0] - [dict get [lindex $base 2] $arc]) * 1e12}]] > $time_limit} {
            fail [format "%s: the session's worst arc is '%s', whose bench delay is %.4f ps below the bench's worst '%s' (limit %.4f ps)" $where $arc $below [lindex $base 1] $time_limit]
        }
        set top [lindex [weights::table $scores] 0]
        if {$top eq ""} {
            fail "$where: [file join $dir $variant scores.txt] has no pair of positive S"
            continue
        }
        set s_bench [expr {([lindex $base 0] - [lindex $cut 0]) * 1e12}]
        set s [dict get $top S]
        set name "[dict get $top n]-[dict get $top m]"
        if {$s * $s_bench <= 0 || abs($s - $s_bench) > $s_limit} {
            fail [format "%s: S(%s) %.4f ps, the bench's %.4f ps, difference %.4f (limit %.4f ps, one sign)" $where $name $s $s_bench [expr {abs($s - $s_bench)}] $s_limit]
        } else {
            puts [format "sensitivity-check %s: D_base %.4f ps (bench %.4f), S(%s) %.4f ps (bench %.4f)" $where $session_d $bench_d $name $s $s_bench]
        }
        dict lappend groups [dict get [cells::definition $variant] variant_of] [list $variant $couplings]
    }
    # The W scores, each base's variants in the order of their names.
    dict for {base members} $groups {
        set members [lsort -index 0 $members]
        set anchor [lindex $members 0 0]
        if {[catch {weights::read_scores [file join $dir $anchor scores.txt]} scores]} {
            fail "imsac__$anchor: $scores"
            continue
        }
        set table [weights::table $scores]
        set names {}
        set study {}
        set bench {}
        foreach member $members {
            lassign $member variant couplings
            if {[catch {weights::couplings [file join $dir $variant netlist.spice] [cells::read $variant]} own]} {
                fail "imsac__$variant: $own"
                continue
            }
            lappend names imsac__$variant
            lappend study [weights::wscore $table $own]
            lappend bench [weights::wscore $table $couplings]
            set a [lindex $study end]
            set b [lindex $bench end]
            if {abs($a - $b) > $score_limit * abs($b)} {
                fail [format "imsac__%s: W score %.4f from the session's extraction, %.4f from the re-simulation's, more than %.1f %% apart" $variant $a $b [expr {100 * $score_limit}]]
            }
        }
        if {[lsort -real -indices $study] ne [lsort -real -indices $bench]} {
            fail "imsac__$base: the W scores' order differs: [join [lmap v $names a $study {format "%s %.4f" $v $a}] {, }] against [join [lmap b $bench {format %.4f $b}] {, }] from the re-simulation's extraction"
        }
    }
}

proc check::main {argv} {
    variable failed
    switch -- [lindex $argv 0] {
        cut {
            if {[llength $argv] != 4} {
                puts stderr "usage: tclsh flow/sensitivity/check.tcl cut SCORES NETLIST OUT"
                exit 2
            }
            if {[catch {cut {*}[lrange $argv 1 end]} message]} {
                puts "FAIL sensitivity-check cut: $message"
                exit 1
            }
        }
        judge {
            if {[llength $argv] < 6 || ([llength $argv] - 2) % 4 != 0} {
                puts stderr "usage: tclsh flow/sensitivity/check.tcl judge DIR VARIANT BASE_LOG CUT_LOG NETLIST ?...?"
                exit 2
            }
            judge [lindex $argv 1] [lrange $argv 2 end]
            if {$failed} { exit 1 }
            puts "PASS sensitivity-check: [expr {([llength $argv] - 2) / 4}] variants"
        }
        screen {
            if {[llength $argv] < 2} {
                puts stderr "usage: tclsh flow/sensitivity/check.tcl screen SCORES ?SCORES ...?"
                exit 2
            }
            foreach path [lrange $argv 1 end] {
                if {[catch {weights::read_scores $path} scores]} {
                    fail "$path: $scores"
                } else {
                    screen $scores [dict get $scores cell]
                }
            }
            if {$failed} { exit 1 }
            puts "PASS sensitivity-check screen: [expr {[llength $argv] - 1}] sessions"
        }
        default {
            puts stderr "usage: tclsh flow/sensitivity/check.tcl cut|judge|screen ..."
            exit 2
        }
    }
}

check::main $argv
