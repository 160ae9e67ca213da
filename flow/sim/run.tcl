# ngspice on the extracted netlists (with parasitic capacitance) of every
# logic cell, one deck and one ngspice process a corner, run side by side
# with one thread each.
# usage: tclsh flow/sim/run.tcl PEX_DIR OUT
# PEX_DIR holds imsac__<cell>.pex.spice; OUT gets <corner>.spice (the deck)
# and <corner>.log (ngspice's output, read by flow/sim/check.tcl).
#
# Each cell gets its own inputs: vector k (flow/sim/vectors.tcl order) is
# applied at k * sim_vector_period, every input ramping in
# sim_input_transition; each output carries sim_output_load and is read
# sim_settle_time after its vector starts. VPWR and VPB are at the corner's
# supply, VGND and VNB at 0. The deck also holds the read-back elements of
# flow/sim/probe.tcl (ngspice's temperature, the supply, a probe nfet's and
# pfet's current), which the check holds to the corner's reference run.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]
source [file join $here vectors.tcl]
source [file join $here probe.tcl]

# Port names of the .subckt line of NAME in a netlist.
proc subckt_ports {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "$path has no .subckt $name"
}

proc deck {corner pex_dir} {
    set settings [template::get corner_$corner]
    set supply [dict get $settings supply]
    set period [template::get sim_vector_period]
    set settle [template::get sim_settle_time]
    set ramp [template::get sim_input_transition]
    if {!($ramp < $settle && $settle < $period)} {
        error "template: need sim_input_transition < sim_settle_time < sim_vector_period"
    }
    set load [template::get sim_output_load]
    set lines [list "* imsac functional simulation at $corner, written by flow/sim/run.tcl"]
    lappend lines ".lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice [dict get $settings section]"
    lappend lines ".temp [dict get $settings temperature]"
    lappend lines "Vsupply_vpwr vpwr 0 $supply" "Vsupply_vgnd vgnd 0 0" {*}[probe::elements]
    set measures {}
    set stop 0
    foreach name [cells::logic] {
        set cell [cells::read $name]
        set cell_name [dict get $cell name]
        set netlist [file normalize [file join $pex_dir $cell_name.pex.spice]]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist"
        }
        set ports [subckt_ports $netlist $cell_name]
        if {[lsort $ports] ne [lsort [dict get $cell ports]]} {
            error "$netlist: ports {$ports}, the cell has {[dict get $cell ports]}"
        }
        lappend lines ".include $netlist"
        set inputs [dict get $cell inputs]
        set vectors [vectors::all [llength $inputs]]
        set stop [expr {max($stop, [llength $vectors] * $period)}]
        foreach input $inputs position [lsearch -all $inputs *] {
            set points {}
            set level {}
            foreach bits $vectors k [lsearch -all $vectors *] {
                set next [expr {[string index $bits $position] ? $supply : 0}]
                if {$level eq ""} {
                    lappend points 0 $next
                } elseif {$next != $level} {
                    lappend points [format %gn [expr {$k * $period}]] $level \
                        [format %gn [expr {$k * $period + $ramp}]] $next
                }
                set level $next
            }
            lappend lines "V${name}_$input ${name}_$input 0 PWL([join $points { }])"
        }
        set connections {}
        foreach port $ports {
            set supplies [dict get $cell supplies]
            if {[dict exists $supplies $port]} {
                lappend connections [expr {[dict get $supplies $port] in {power nwell} ? "vpwr" : "vgnd"}]
            } else {
                lappend connections ${name}_$port
            }
        }
        lappend lines "X$name [join $connections { }] $cell_name"
        foreach output [dict keys [dict get $cell outputs]] {
            lappend lines "Cload_${name}_$output ${name}_$output 0 ${load}p"
            foreach bits $vectors k [lsearch -all $vectors *] {
                set measure "level_${name}_${output}_$k"
                lappend measures "meas tran $measure find v(${name}_$output) at=[format %gn [expr {$k * $period + $settle}]]"
                lappend measures "echo \"imsac_level $cell_name [vectors::name $bits] $output \$&$measure\""
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "echo \"imsac_corner $corner\""
    lappend lines "tran [template::get sim_time_step]n [format %gn $stop]"
    lappend lines {*}$measures {*}[probe::measures ${settle}n] "echo \"imsac: done\"" ".endc" ".end"
    return [join $lines "\n"]
}

proc shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

proc run {pex_dir out} {
    file mkdir $out
    foreach corner [template::get corners] {
        file delete [file join $out $corner.log]
    }
    set channels {}
    foreach corner [template::get corners] {
        set deck [file join $out $corner.spice]
        set log [file join $out $corner.log]
        set f [open $deck w]
        puts $f [deck $corner $pex_dir]
        close $f
        # timeout only guards against a hung run; it counts as a failure.
        # ngspice runs in OUT: BSIM4 writes bsim4v5.out where it runs.
        set command "cd [shell_quote [file normalize $out]] && OMP_NUM_THREADS=1 exec timeout 600 ngspice -b [shell_quote [file normalize $deck]] > [shell_quote [file normalize $log]] 2>&1"
        lappend channels $corner [open |[list bash -c $command] r]
    }
    set failed {}
    foreach {corner channel} $channels {
        if {[catch {close $channel} message]} {
            lappend failed "$corner ($message)"
        }
    }
    if {[llength $failed] > 0} {
        error "ngspice failed at [join $failed {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/sim/run.tcl PEX_DIR OUT"
        exit 2
    }
    if {[catch {run {*}$argv} message]} {
        puts "FAIL sim: $message"
        exit 1
    }
}
