# Gate views-yosys: Yosys reads the library's Verilog views as a block
# designer would, and holds every cell with its ports:
#   read_verilog -lib -specify MODEL            (the models, specify blocks)
#   read_verilog -lib BLACKBOX                  (the blackbox modules)
#   read_slang BLACKBOX                         (Yosys's built-in slang reader)
#   and both readers on BLACKBOX with USE_POWER_PINS defined.
# Each run's modules are read back from Yosys's JSON netlist: every cell of
# flow/cells.tcl, and nothing else, as a blackbox with the cell's ports and
# directions (the signal ports; with USE_POWER_PINS the supply and well pins
# too, as inputs).
# usage: tclsh flow/views/yosys_check.tcl MODEL BLACKBOX OUT_DIR
package require json
set here [file dirname [info script]]
source [file join $here .. check verdict.tcl]
source [file join $here .. cells.tcl]

lassign $argv model blackbox out
verdict::start views-yosys
file mkdir $out

# The ports {name direction ...} Yosys must hold for a cell, sorted by name.
proc expected_ports {cell power} {
    set supplies [dict get $cell supplies]
    set ports {}
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            if {$power} {
                lappend ports $port input
            }
        } elseif {$port in [dict get $cell inputs]} {
            lappend ports $port input
        } else {
            lappend ports $port output
        }
    }
    return [lsort -stride 2 $ports]
}

proc run {tag command path power} {
    global out
    set item "$command $path[expr {$power ? " (USE_POWER_PINS)" : ""}]"
    set json [file join $out $tag.json]
    set log [file join $out $tag.yosys.txt]
    file delete $json $log
    if {![file exists $path]} {
        verdict::miss $item "file missing"
        return
    }
    set define [expr {$power ? "-DUSE_POWER_PINS " : ""}]
    set script "$command $define$path; write_json $json"
    if {[catch {exec yosys -l $log -p $script >/dev/null 2>@1} message]} {
        # The reader's own message: the log's first error line (slang's
        # diagnostics come before Yosys's closing ERROR line).
        set text [expr {[file exists $log] ? [verdict::slurp $log] : $message}]
        if {[regexp -line -nocase {^.*\merror\M.*$} $text first]} {
            set message [string trim $first]
        }
        verdict::miss $item "yosys stopped: $message"
        return
    }
    if {![file exists $json]} {
        verdict::miss $item "yosys wrote no JSON netlist"
        return
    }
    if {[catch {json::json2dict [verdict::slurp $json]} netlist] || ![dict exists $netlist modules]} {
        verdict::miss $item "the JSON netlist does not parse"
        return
    }
    set modules [dict get $netlist modules]
    set missed 0
    set names {}
    foreach name [cells::library] {
        set cell [cells::read $name]
        set module [dict get $cell name]
        lappend names $module
        if {![dict exists $modules $module]} {
            verdict::miss $item "module $module not found"
            incr missed
            continue
        }
        set attributes [dict get $modules $module attributes]
        if {![dict exists $attributes blackbox] || [string trimleft [dict get $attributes blackbox] 0] ne "1"} {
            verdict::miss $item "module $module is not held as a blackbox"
            incr missed
        }
        set ports {}
        dict for {port info} [dict get $modules $module ports] {
            lappend ports $port [dict get $info direction]
        }
        set ports [lsort -stride 2 $ports]
        set wanted [expected_ports $cell $power]
        if {$ports ne $wanted} {
            verdict::miss $item "module $module has ports {$ports}, the cell {$wanted}"
            incr missed
        }
    }
    foreach module [dict keys $modules] {
        if {$module ni $names} {
            verdict::miss $item "module $module is not a cell of the library"
            incr missed
        }
    }
    if {$missed == 0} {
        verdict::hold $item "modules [join $names {, }] found, as blackboxes with the cells' ports"
    }
}

run model_specify "read_verilog -lib -specify" $model 0
run blackbox_verilog "read_verilog -lib" $blackbox 0
run blackbox_slang read_slang $blackbox 0
run blackbox_verilog_power "read_verilog -lib" $blackbox 1
run blackbox_slang_power read_slang $blackbox 1
verdict::finish
