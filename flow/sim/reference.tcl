# The reference of a corner for the functional simulation's check: ngspice
# on the read-back elements of flow/sim/probe.tcl alone, at the model
# section, temperature and supply that the corner's name gives as the kit
# names corners (char/corner_name.tcl), never the template's corner entries
# that the simulation's decks are written from.
# usage: tclsh flow/sim/reference.tcl CORNER OUT
# OUT.spice is the deck; OUT (a .txt) gets ngspice's output, which begins with
# "imsac_reference CORNER PROCESS TEMPERATURE SUPPLY" and holds one
# "imsac_run QUANTITY VALUE" line for each quantity, then "imsac: done".
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. char corner_name.tcl]
source [file join $here probe.tcl]

proc reference {corner out} {
    set conditions [corner_name::parse $corner]
    dict with conditions {}
    set lines [list "* imsac functional simulation's reference at $corner, written by flow/sim/reference.tcl"]
    lappend lines ".lib [corner_name::models] $process" ".temp $temperature" \
        "Vsupply_vpwr vpwr 0 $supply" "Vsupply_vgnd vgnd 0 0" {*}[probe::elements]
    lappend lines ".control" "set num_threads=1" \
        "echo \"imsac_reference $corner $process $temperature $supply\"" \
        "tran [template::get sim_time_step]n [template::get sim_vector_period]n" \
        {*}[probe::measures [template::get sim_settle_time]n] "echo \"imsac: done\"" ".endc" ".end"
    file mkdir [file dirname $out]
    set f [open $out.spice w]
    puts $f [join $lines \n]
    close $f
    if {[catch {exec timeout 300 ngspice -b $out.spice > $out 2>@1} message]} {
        error "ngspice failed on $out.spice: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/sim/reference.tcl CORNER OUT"
        exit 2
    }
    if {[catch {reference {*}$argv} message]} {
        puts "FAIL sim [lindex $argv 0] reference: $message"
        exit 1
    }
}
