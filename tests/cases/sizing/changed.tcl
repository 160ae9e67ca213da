# Test helper: the devices whose width a sizing netlist changed against the
# netlist it was written from. EXPECTED lists NAME=W for every device that
# must change; any other device must keep its line. A changed device must
# keep its nets and length, its ad/as must scale with W, and its pd/ps keep
# 2 x area / W (along the channel) with the rest scaled with W.
# usage: tclsh changed.tcl BEFORE AFTER EXPECTED
lassign $argv before after expected
proc devices {path} {
    set f [open $path]
    set devices [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
            dict set devices $name $line
        }
    }
    close $f
    return $devices
}
proc param {line key} {
    regexp " $key=(\\S+)" $line -> value
    return $value
}
set old [devices $before]
set new [devices $after]
set wrong {}
if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} {
    lappend wrong "devices [lsort [dict keys $new]], not [lsort [dict keys $old]]"
}
set want [dict create]
foreach pair $expected {
    lassign [split $pair =] name w
    dict set want $name $w
}
foreach name [dict keys $old] {
    set a [dict get $old $name]
    set b [expr {[dict exists $new $name] ? [dict get $new $name] : ""}]
    if {![dict exists $want $name]} {
        if {$a ne $b} { lappend wrong "$name changed: $b" }
        continue
    }
    set w [dict get $want $name]
    if {[lrange $a 0 5] ne [lrange $b 0 5] || [param $a l] ne [param $b l] || abs([param $b w] - $w) > 1e-9} {
        lappend wrong "$name is not at w=$w with its nets and length: $b"
        continue
    }
    set factor [expr {$w / [param $a w]}]
    foreach {area perimeter} {ad pd as ps} {
        set a0 [param $a $area]
        set along [expr {2 * $a0 / [param $a w]}]
        if {abs([param $b $area] - $a0 * $factor) > 1e-5
                || abs([param $b $perimeter] - (([param $a $perimeter] - $along) * $factor + $along)) > 1e-5} {
            lappend wrong "$name: $area/$perimeter [param $b $area]/[param $b $perimeter] from [param $a $area]/[param $a $perimeter]"
        }
    }
}
if {$wrong ne ""} {
    puts "FAIL sizing-test changed: [join $wrong {; }]"
    exit 1
}
puts "sizing-test changed: [dict size $want] devices changed as expected, [expr {[dict size $old] - [dict size $want]}] kept"
