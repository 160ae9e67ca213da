# Test helper: made-up bench logs of the sizing sweep for one cell, every
# point of flow/study/sizing.tcl at every corner of the template, in the
# form the D_cell bench prints (deck_temperature, deck_supply, DCELL,
# ENERGY, CIN), and a cpu.txt beside each. Point i (in the order of
# `points`) has D_cell 0.50 + 0.01 i ns at the larger load (0.8 times that
# at the smaller) and energy 40 fJ at every corner, unless POINT=D/E gives
# its D_cell (ns) and energy (fJ); SKIP=POINT/CORNER writes no log there,
# DROP=POINT/CORNER a log without its DCELL cl2 line.
# usage: tclsh logs.tcl DIR CELL ?POINT=D/E ...? ?SKIP=POINT/CORNER? ?DROP=POINT/CORNER?
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root flow study sizing.tcl]
source [file join $root char corner_name.tcl]
lassign $argv dir cell
set given [dict create]
set skip ""
set drop ""
foreach pair [lrange $argv 2 end] {
    lassign [split $pair =] key value
    if {$key eq "SKIP"} { set skip $value; continue }
    if {$key eq "DROP"} { set drop $value; continue }
    dict set given $key [split $value /]
}
set i 0
foreach point [sizing::points] {
    lassign [expr {[dict exists $given $point] ? [dict get $given $point] : [list [expr {0.50 + 0.01 * $i}] 40]}] dcell energy
    incr i
    foreach corner [template::get corners] {
        if {"$point/$corner" eq $skip} continue
        set conditions [corner_name::parse $corner]
        set folder [file join $dir $cell $point $corner]
        file mkdir $folder
        set f [open [file join $folder imsac__$cell.log] w]
        puts $f "deck_temperature    =  [dict get $conditions temperature] at=  5.000000e-09"
        puts $f "deck_supply         =  [dict get $conditions supply] at=  5.000000e-09"
        puts $f "DCELL cl1 [expr {0.8 * $dcell * 1e-9}] of 36 delays"
        if {"$point/$corner" ne $drop} {
            puts $f "DCELL cl2 [expr {$dcell * 1e-9}] of 36 delays"
        }
        puts $f "ENERGY [expr {$energy * 1e-15}] per output transition over 72"
        puts $f "CIN 8e-15 of 24 rising edges"
        close $f
        set f [open [file join $folder cpu.txt] w]
        puts $f "1.00 0.00"
        close $f
    }
}
