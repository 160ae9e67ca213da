# Gate block-timing: at every corner of the template, the block's worst
# setup (max) and hold (min) slack is not negative, and the worst pin of
# the transition and capacitance limit checks meets its limit. Reads the
# slack and limit lines that timing.tcl wrote back from OpenSTA.
# usage: tclsh timing_check.tcl USED_TXT
source [file join [file dirname [info script]] .. check verdict.tcl]
source [file join [file dirname [info script]] .. .. tech template.tcl]

set path [lindex $argv 0]
verdict::start "block-timing"
if {![file exists $path]} {
    verdict::miss $path "timing read-back missing"
    verdict::finish
}
set slack [dict create]
set limits [dict create]
foreach line [split [string trim [verdict::slurp $path]] \n] {
    if {[regexp {^slack (\S+) (max|min) (-?[0-9.]+(?:[eE][-+]?\d+)?)$} $line -> corner kind value]} {
        dict set slack $corner $kind $value
    } elseif {[regexp {^limits (\S+) met (\d+) violated (\d+)$} $line -> corner met violated]} {
        dict set limits $corner [list $met $violated]
    } elseif {![regexp {^(units|wire_cap|library|pvt) } $line]} {
        verdict::miss $path "unparsed line: $line"
    }
}
foreach corner [template::get corners] {
    foreach kind {max min} {
        set what [expr {$kind eq "max" ? "setup" : "hold"}]
        if {![dict exists $slack $corner $kind]} {
            verdict::miss $corner "no worst $what slack"
        } elseif {[dict get $slack $corner $kind] < 0} {
            verdict::miss $corner "worst $what slack [dict get $slack $corner $kind] ns is negative"
        } else {
            verdict::hold $corner "worst $what slack [dict get $slack $corner $kind] ns"
        }
    }
    if {![dict exists $limits $corner]} {
        verdict::miss $corner "no transition and capacitance limit checks"
        continue
    }
    lassign [dict get $limits $corner] met violated
    if {$violated > 0} {
        verdict::miss $corner "$violated of the transition and capacitance limit checks violated"
    } elseif {$met < 2} {
        verdict::miss $corner "only $met of the 2 limit checks (transition, capacitance) reported"
    } else {
        verdict::hold $corner "transition and capacitance limits met"
    }
}
foreach corner [dict keys $slack] {
    if {$corner ni [template::get corners]} {
        verdict::miss $corner "timed at a corner the template does not have"
    }
}
verdict::finish
