# Static timing of the routed block with OpenSTA in OpenROAD, at every corner
# of the template: the corner's Liberty file, the block's SDC and the SPEF
# extracted with the corner's RC rules. Afterwards it writes back what it
# holds, for the check against the template (compare.tcl):
#   OUT/used.sdc    the constraints as OpenSTA holds them (write_sdc);
#   OUT/used.txt    "units time|capacitance VALUE", per corner and net
#                   "wire_cap CORNER NET LOW_PF HIGH_PF", and per corner
#                   "slack CORNER max|min NS" (worst setup and hold slack)
#                   and "limits CORNER met N violated N" (worst pin of the
#                   transition and capacitance limit checks); each library
#                   OpenSTA holds, "library NAME FILE P V T" (its default
#                   operating conditions: process, voltage, temperature, or
#                   "none"), and per corner and cell "pvt CORNER CELL P V T",
#                   the conditions the delay calculation took at that corner
#                   (report_dcalc on one arc of one instance of the cell),
#                   which are those of the library the corner reads.
# env: TECH_LEF, LIB_LEF, DEF, SDC, OUT, and per corner C:
#      LIB_<C> (Liberty file), SPEF_<C> (parasitics).
source [file join [file dirname [info script]] .. .. tech template.tcl]

set out $env(OUT)
file mkdir $out
read_lef $env(TECH_LEF)
read_lef $env(LIB_LEF)
read_def $env(DEF)
set corners [template::get corners]
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $env(LIB_$corner)
}
read_sdc $env(SDC)
foreach corner $corners {
    read_spef -corner $corner $env(SPEF_$corner)
}

write_sdc -no_timestamp -digits 6 $out/used.sdc
set used [open $out/used.txt w]
with_output_to_variable units { report_units }
foreach quantity {time capacitance} {
    if {![regexp -line "^\\s*$quantity (\\S+)\$" $units -> unit]} {
        error "timing.tcl: report_units gave no $quantity unit"
    }
    puts $used "units $quantity $unit"
}
# The libraries OpenSTA holds, and the conditions each corner's delay
# calculation took, one arc of one instance of each cell with an arc.
set libraries [sta::liberty_library_iterator]
while {[$libraries has_next]} {
    set library [$libraries next]
    set conditions [$library default_operating_conditions]
    set pvt [expr {$conditions eq "NULL" ? "none" :
        [list [$conditions process] [$conditions voltage] [$conditions temperature]]}]
    puts $used [list library [$library name] [sta::liberty_library_property $library filename] {*}$pvt]
}
$libraries finish
set probes {}
foreach inst [get_cells *] {
    set master [get_property $inst ref_name]
    set in [lindex [get_pins -of_objects $inst -filter "direction == input"] 0]
    set out [lindex [get_pins -of_objects $inst -filter "direction == output"] 0]
    if {[dict exists $probes $master] || $in eq "" || $out eq ""} continue
    dict set probes $master [list [get_full_name $in] [get_full_name $out]]
}
foreach corner $corners {
    dict for {master pins} $probes {
        lassign $pins from to
        with_output_to_variable text [list report_dcalc -scene $corner -from $from -to $to -digits 4]
        if {![regexp -line {^P = (\S+) V = (\S+) T = (\S+)$} $text -> p v t]} {
            error "timing.tcl: report_dcalc at $corner from $from to $to gave no P V T line"
        }
        puts $used [list pvt $corner $master $p $v $t]
    }
}

# Signal nets only: the supplies carry no extracted parasitics.
set nets {}
foreach net [get_nets *] {
    if {![$net is_power] && ![$net is_ground]} {
        lappend nets [get_full_name $net]
    }
}
set nets [lsort $nets]
foreach corner $corners {
    puts "== corner $corner"
    report_checks -scenes $corner -path_delay max -digits 4 -format full_clock_expanded
    report_checks -scenes $corner -path_delay min -digits 4
    foreach net $nets {
        # The body runs in another scope: pass it with its values in place.
        with_output_to_variable text [list report_net -scene $corner -digits 6 $net]
        # One value, or a range "low-high" over the delay calculation's cases.
        if {![regexp {Wire capacitance: ([0-9.eE+]+)(?:-([0-9.eE+]+))?\n} $text -> low high]} {
            error "timing.tcl: report_net gave no wire capacitance for $net"
        }
        if {$high eq ""} {
            set high $low
        }
        puts $used "wire_cap $corner $net $low $high"
    }
    foreach kind {max min} {
        with_output_to_variable text \
            [list report_checks -scenes $corner -path_delay $kind -format slack_only -digits 4]
        puts $text
        set clock [template::get clock_name]
        if {![regexp -line "^$clock\\s+(\\S+)\\s*\$" $text -> slack]} {
            error "timing.tcl: no $kind slack of clock $clock at $corner"
        }
        puts $used "slack $corner $kind $slack"
    }
    # The worst pin of each limit check, met or violated.
    with_output_to_variable text \
        [list report_check_types -scenes $corner -max_slew -max_capacitance -verbose]
    puts $text
    puts $used "limits $corner met [regexp -all {\(MET\)} $text] violated [regexp -all {\(VIOLATED\)} $text]"
}
close $used
puts "imsac: timing done"
