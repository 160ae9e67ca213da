# Gate block-cells: the routed block uses every cell of the library, and
# nothing else. Prints the block's figures: die and core area, the count of
# each cell and the area of the logic cells.
# usage: tclsh cells_check.tcl DEF "FOLDER..."
source [file join [file dirname [info script]] .. check verdict.tcl]
source [file join [file dirname [info script]] .. cells.tcl]
source [file join [file dirname [info script]] .. .. tech template.tcl]

lassign $argv def folders
verdict::start "block-cells"
if {![file exists $def]} {
    verdict::miss $def "routed DEF missing"
    verdict::finish
}
set text [verdict::slurp $def]
if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;$} $text -> dbu]
        || ![regexp -line {^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$} $text -> x1 y1 x2 y2]
        || ![regexp -line -indices {^COMPONENTS (\d+) ;$} $text section declared_at]
        || [set end [string first "\nEND COMPONENTS" $text [lindex $section 1]]] < 0} {
    verdict::miss $def "DEF has no UNITS, DIEAREA or COMPONENTS section"
    verdict::finish
}
# The section's lines, found by index: a non-greedy regexp over the whole
# DEF took Tcl 37 s.
set declared [string range $text {*}$declared_at]
set components [string range $text [lindex $section 1]+1 $end-1]
set count [dict create]
set placed 0
foreach line [split $components \n] {
    if {[regexp {^\s*- (\S+) (\S+)} $line -> instance master]} {
        dict incr count $master
        incr placed
    }
}
if {$placed != $declared} {
    verdict::miss $def "COMPONENTS declares $declared, lists $placed"
}
set die_area [expr {($x2 - $x1) * ($y2 - $y1) / double($dbu) / $dbu}]
set logic_area 0.0
foreach folder $folders {
    set cell [cells::read $folder]
    set name [dict get $cell name]
    set n [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
    if {$n == 0} {
        verdict::miss $name "not used in the routed block"
    } else {
        verdict::hold $name "$n instances"
    }
    if {$folder in [cells::logic]} {
        set logic_area [expr {$logic_area + $n * [dict get $cell sites] \
            * [template::get site_width] * [template::get row_height]}]
    }
    dict unset count $name
}
dict for {master n} $count {
    verdict::miss $master "$n instances of a master that is not a library cell"
}
puts [format "block: die %.2f um2, logic cells %.2f um2, %d instances" $die_area $logic_area $placed]
verdict::finish
