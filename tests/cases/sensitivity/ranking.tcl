# The ranking test of the Miller acceptance case (the specification,
# Acceptance): in the W table the flow wrote for the hand-written netlist
# (FULL), the pair PAIR is ranked first, with an S larger than every other
# pair's, and has the highest bucket the template's sensitivity_buckets_ps
# give; in the W table of the same netlist with that capacitor halved
# (HALVED), its S is lower. Reads the W tables as the flow wrote them
# (flow/sensitivity/wtable.tcl).
# usage: tclsh ranking.tcl FULL HALVED PAIR   (PAIR as n-m, either order)
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tech template.tcl]

proc fail {message} {
    puts "FAIL ranking: $message"
    exit 1
}

# The rows of a W table: a list of {rank pair S W}, pair sorted.
proc rows {path} {
    if {![file exists $path]} { fail "W table $path is missing" }
    set f [open $path]
    set text [read $f]
    close $f
    set rows {}
    foreach line [split $text \n] {
        if {![string match {| [0-9]*} $line]} continue
        if {![regexp {^\| (\d+) \| (\S+)-(\S+) \| [0-9.]+ \| (-?[0-9.]+) \| (\d+) \|$} $line -> rank n m s w]} {
            fail "$path: cannot read the row '$line'"
        }
        lappend rows [list $rank [lsort [list $n $m]] $s $w]
    }
    return $rows
}

# The row of PAIR in ROWS, or fail.
proc find {rows pair path} {
    foreach row $rows {
        if {[lindex $row 1] eq $pair} { return $row }
    }
    fail "the pair [join $pair -] is not in the W table $path"
}

lassign $argv full halved pair_name
set pair [lsort [split $pair_name -]]
set full_rows [rows $full]
lassign [find $full_rows $pair $full] rank pair s w
if {$rank != 1} {
    fail "the pair [join $pair -] is ranked $rank, not first"
}
foreach row $full_rows {
    if {[lindex $row 1] ne $pair && [lindex $row 2] >= $s} {
        fail "the pair [join $pair -] (S $s ps) is not above [join [lindex $row 1] -] (S [lindex $row 2] ps)"
    }
}
set highest [expr {[llength [template::get sensitivity_buckets_ps]] + 1}]
if {$w != $highest} {
    fail "the pair [join $pair -] has W $w, not the highest bucket $highest"
}
set halved_s [lindex [find [rows $halved] $pair $halved] 2]
if {$halved_s >= $s} {
    fail "halving the capacitor of [join $pair -] did not lower its S ($s ps, halved $halved_s ps)"
}
puts "PASS ranking: [join $pair -] first (S $s ps, W $w), halved S $halved_s ps"
