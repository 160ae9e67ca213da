# Test helper: a made-up build folder for the comparison table and its
# check (flow/compare/table.tcl, flow/compare/check.tcl), as make compare
# and make compare-check would leave it, for every row of every table.
# Defaults, at both corners (the corner's temperature and supply read
# back): every delay 0.3 ns at the first load and 0.4 ns at the second,
# 10 fJ per output transition, 2 fF into every input; each netlist a
# subcircuit line in the base's port order, reversed, and the devices of
# its library; each boundary the cell's area (imsac: sites x 0.48 x 3.33,
# the kit: its LEF SIZE).
# usage: tclsh tests/cases/compare/inputs.tcl DIR ?OVERRIDE ...?
#   table:CELL:CORNER:KEY=VALUE   KEY dcell1 dcell2 energy cin (SI units),
#                                 temperature (C)
#   check:CELL:CORNER:GLOB=VALUE  every check measurement matching GLOB
#   boundary:CELL=WIDTH,HEIGHT
#   drop:FILE                     leave out BUILD-relative FILE
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root flow compare check_bench.tcl]
source [file join $root flow compare table.tcl]

lassign $argv dir
set overrides [dict create]
set dropped {}
foreach pair [lrange $argv 1 end] {
    if {[regexp {^drop:(.*)$} $pair -> file]} {
        lappend dropped $file
    } elseif {[regexp {^([^=]+)=(.*)$} $pair -> key value]} {
        dict set overrides $key $value
    } else {
        puts stderr "inputs: cannot read '$pair'"
        exit 1
    }
}

proc write {dir relative text} {
    if {$relative in $::dropped} {
        return
    }
    set path [file join $dir $relative]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc override {key default} {
    return [expr {[dict exists $::overrides $key] ? [dict get $::overrides $key] : $default}]
}

set devices {imsac {nfet_01v8 pfet_01v8} hd {nfet_01v8 pfet_01v8_hvt} hs {nfet_01v8_lvt pfet_01v8}}
foreach base [compare_kit::bases] {
    set ports [lreverse [dict get [cells::read $base] ports]]
    foreach cell [compare_kit::rows $base] {
        set library [expr {[string match imsac__* $cell] ? "imsac" : [compare_kit::library $cell]}]
        set netlist [expr {$library eq "imsac" ? "resim/extract/$cell.spice" : "compare/extract/$cell.spice"}]
        set text ".subckt $cell $ports\n"
        foreach model [dict get $devices $library] {
            append text "X[incr n] a b c d sky130_fd_pr__$model w=1 l=0.15\n"
        }
        write $dir $netlist "$text.ends\n"
        lassign [split [override boundary:$cell ""] ,] width height
        if {$width eq ""} {
            set width [compare_table::area $cell]
            set height 1
        }
        write $dir compare/check/boundary/$cell.txt "boundary $cell $width $height\n"
        foreach corner [template::get corners] {
            set conditions [corner_name::parse $corner]
            set supply [dict get $conditions supply]
            set header "deck_temperature    =  [override table:$cell:$corner:temperature [dict get $conditions temperature]] at= 2.4e-08\ndeck_supply         =  $supply at= 2.4e-08\n"
            set text $header
            append text "DCELL cl1 [override table:$cell:$corner:dcell1 3e-10] of 36 delays\n"
            append text "DCELL cl2 [override table:$cell:$corner:dcell2 4e-10] of 36 delays\n"
            append text "ENERGY [override table:$cell:$corner:energy 1e-14] per output transition over 72\n"
            append text "CIN [override table:$cell:$corner:cin 2e-15] of 24 rising edges\n"
            write $dir compare/$corner/$cell.log $text
            set values [dict create check_temperature [dict get $conditions temperature] check_supply $supply]
            foreach instance [check_bench::instances $base] {
                dict with instance {
                    foreach output [dict keys $switching] {
                        foreach edge {r f} {
                            dict set values d${index}_[string tolower $output]_$edge [expr {$load == 1 ? 3e-10 : 4e-10}]
                        }
                    }
                    dict set values e$index [expr {-1e-14 * 2 * [dict size $switching] / $supply}]
                    dict set values q$index [expr {-2e-15 * $supply}]
                }
            }
            set text ""
            dict for {name value} $values {
                foreach {key override} $overrides {
                    if {[string match check:$cell:$corner:* $key] && [string match [lindex [split $key :] end] $name]} {
                        set value $override
                    }
                }
                append text [format "%-20s=  %s\n" $name $value]
            }
            write $dir compare/check/$corner/$cell.log $text
        }
    }
}
