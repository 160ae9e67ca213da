# Gate block-constraints: what the block was timed with, as OpenSTA holds it
# after loading (not the SDC file, not the template again), equals the
# template's sign-off values:
#   - the constraints, from OpenSTA's write_sdc: the virtual clock and its
#     period, input and output delay, input transition and output load on
#     every port, early and late derates, transition and capacitance limits;
#   - the units OpenSTA reports (the template's ns and pF);
#   - the corner-RC pairs: each corner's wire capacitance of every net, as
#     OpenSTA reports it, must equal that of exactly one SPEF, and the
#     extraction that wrote that SPEF must have read the RC rules file the
#     template gives the corner;
#   - the corner-Liberty pairs, against the corner's name as the kit names
#     corners (char/corner_name.tcl: tt_025C_1v80 is 25 C, 1.80 V), not the
#     template's entries: OpenSTA holds one library named imsac__<corner>
#     and none that is no corner's; its default operating conditions, and
#     nom_voltage and nom_temperature of the file OpenSTA read it from, are
#     the name's (process and nom_process 1, as the kit writes for every
#     corner); and the conditions of every delay calculation read back at
#     the corner (report_dcalc, one instance of each cell) are the name's,
#     which they are only when the corner reads its own library.
# usage: tclsh compare.tcl USED_SDC USED_TXT SPEF RCX_LOG ?SPEF RCX_LOG ...?
source [file join [file dirname [info script]] .. check verdict.tcl]
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] .. .. char corner_name.tcl]
source [file join [file dirname [info script]] .. liberty.tcl]

set used_sdc [lindex $argv 0]
set used_txt [lindex $argv 1]
set extractions [lrange $argv 2 end]
verdict::start "block-constraints"

# Two numbers are equal when they differ by no more than half a unit of the
# last of the 6 decimals that write_sdc was asked for (timing.tcl).
proc same {a b} {
    return [expr {abs($a - $b) <= 5e-7}]
}
proc judge {item used expected} {
    if {[same $used $expected]} {
        verdict::hold $item "$used (template $expected)"
    } else {
        verdict::miss $item "$used, template $expected"
    }
}

foreach path [list $used_sdc $used_txt] {
    if {![file exists $path]} {
        verdict::miss $path "read-back missing"
        verdict::finish
    }
}

# ---- constraints --------------------------------------------------------
set number {(-?[0-9]+(?:\.[0-9]+)?)}
set port {\[get_ports \{(\S+)\}\]}
set found [dict create]
foreach line [split [verdict::slurp $used_sdc] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#" || [regexp {^current_design \S+$} $line]} {
        continue
    }
    if {[regexp "^create_clock -name (\\S+) -period $number\$" $line -> name period]} {
        dict lappend found clock [list $name $period]
    } elseif {[regexp "^set_input_delay $number -clock \\\[get_clocks \\{(\\S+)\\}\\\] -add_delay $port\$" $line -> value clock p]} {
        dict lappend found input_delay [list $p $value $clock]
    } elseif {[regexp "^set_output_delay $number -clock \\\[get_clocks \\{(\\S+)\\}\\\] -add_delay $port\$" $line -> value clock p]} {
        dict lappend found output_delay [list $p $value $clock]
    } elseif {[regexp "^set_load -pin_load $number $port\$" $line -> value p]} {
        dict lappend found output_load [list $p $value]
    } elseif {[regexp "^set_input_transition $number $port\$" $line -> value p]} {
        dict lappend found input_transition [list $p $value]
    } elseif {[regexp "^set_timing_derate -(early|late) $number\$" $line -> kind value]} {
        dict lappend found derate_$kind $value
    } elseif {[regexp "^set_max_(transition|capacitance) $number \\\[current_design\\\]\$" $line -> kind value]} {
        dict lappend found max_$kind $value
    } else {
        verdict::miss $used_sdc "unparsed line: $line"
    }
}

set clock_name [template::get clock_name]
set clocks [expr {[dict exists $found clock] ? [dict get $found clock] : {}}]
if {[llength $clocks] != 1} {
    verdict::miss clock "OpenSTA holds [llength $clocks] clocks, not one virtual clock"
} else {
    lassign [lindex $clocks 0] name period
    if {$name ne $clock_name} {
        verdict::miss clock "named '$name', template '$clock_name'"
    } else {
        verdict::hold clock "virtual clock $name"
    }
    judge clock_period $period [template::get clock_period]
}

# Every input and every output port of the block (netlist.tcl's), once each.
lassign [block::ports] inputs outputs
foreach {key direction template_key} {
    input_delay input io_delay  output_delay output io_delay
    input_transition input input_transition  output_load output output_load
} {
    set entries [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
    set ports [lsort [lmap entry $entries {lindex $entry 0}]]
    set expected_ports [lsort [expr {$direction eq "input" ? $inputs : $outputs}]]
    if {$ports ne $expected_ports} {
        verdict::miss $key "set on ports {$ports}, expected every $direction port {$expected_ports} once"
    }
    foreach entry $entries {
        lassign $entry p value clock
        judge "$key $p" $value [template::get $template_key]
        if {$key in {input_delay output_delay} && $clock ne $clock_name} {
            verdict::miss "$key $p" "relative to clock '$clock', template '$clock_name'"
        }
    }
}

foreach {key template_key} {
    derate_early derate_early  derate_late derate_late
    max_transition max_transition  max_capacitance max_capacitance
} {
    set values [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
    if {[llength $values] != 1} {
        verdict::miss $key "OpenSTA holds [llength $values] values, not one"
        continue
    }
    judge $key [lindex $values 0] [template::get $template_key]
}

# ---- units and corner-RC pairs ------------------------------------------
set caps [dict create]
set units [dict create]
set libraries {}
set pvts [dict create]
foreach line [split [string trim [verdict::slurp $used_txt]] \n] {
    if {[regexp {^units (\S+) (\S+)$} $line -> quantity unit]} {
        dict set units $quantity $unit
    } elseif {[regexp "^wire_cap (\\S+) (\\S+) $number $number\$" $line -> corner net low high]} {
        dict set caps $corner $net [list $low $high]
    } elseif {[regexp "^library (\\S+) (\\S+) (none|$number $number $number)\$" $line -> name file pvt]} {
        lappend libraries [list $name $file $pvt]
    } elseif {[regexp "^pvt (\\S+) (\\S+) $number $number $number\$" $line -> corner cell p v t]} {
        dict set pvts $corner $cell [list $p $v $t]
    } elseif {![regexp {^(slack|limits) } $line]} {
        verdict::miss $used_txt "unparsed line: $line"
    }
}
foreach {quantity unit} {time 1ns capacitance 1pF} {
    set held [expr {[dict exists $units $quantity] ? [dict get $units $quantity] : "none"}]
    if {$held eq $unit} {
        verdict::hold "unit $quantity" $unit
    } else {
        verdict::miss "unit $quantity" "OpenSTA reports '$held', the template's values are in $unit"
    }
}

# Each extraction: the rules file its log names, and its nets' capacitance.
set spefs [dict create]
foreach {spef log} $extractions {
    if {![file exists $spef] || ![file exists $log]} {
        verdict::miss $spef "SPEF or its extraction log missing"
        continue
    }
    set models [regexp -all -inline -line {Reading extraction model file (\S+) \.\.\.$} [verdict::slurp $log]]
    if {[llength $models] != 2} {
        verdict::miss $spef "its extraction log does not name exactly one rules file"
        continue
    }
    set text [verdict::slurp $spef]
    set names [dict create]
    foreach {- index name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $text] {
        dict set names $index $name
    }
    set totals [dict create]
    foreach {- index total} [regexp -all -inline -line {^\*D_NET \*(\d+) (\S+)$} $text] {
        if {![dict exists $names $index]} {
            verdict::miss $spef "D_NET *$index is not in the name map"
            continue
        }
        dict set totals [dict get $names $index] $total
    }
    if {[dict size $totals] == 0} {
        verdict::miss $spef "SPEF has no D_NET"
        continue
    }
    dict set spefs $spef [list [file tail [lindex $models 1]] $totals]
}

set corners [template::get corners]
foreach corner $corners {
    set rc [dict get [template::get corner_$corner] rc]
    set expected [template::get rc_rules_$rc]
    if {![dict exists $caps $corner]} {
        verdict::miss "rc $corner" "OpenSTA reported no wire capacitance at this corner"
        continue
    }
    set held [dict get $caps $corner]
    # A report_net value has 6 decimals (pF); a SPEF total, 6 digits.
    set matches {}
    dict for {spef record} $spefs {
        lassign $record rules totals
        set agree [expr {[dict size $totals] == [dict size $held]}]
        dict for {net range} $held {
            foreach value $range {
                if {![dict exists $totals $net] || abs([dict get $totals $net] - $value) > 1e-6} {
                    set agree 0
                }
            }
        }
        if {$agree} {
            lappend matches $spef $rules
        }
    }
    if {[llength $matches] == 0} {
        verdict::miss "rc $corner" "its wire capacitances match none of the extractions"
    } elseif {[llength $matches] > 2} {
        verdict::miss "rc $corner" "its wire capacitances match several extractions\
            ([join [dict keys $matches] {, }]): undecided"
    } else {
        lassign $matches spef rules
        if {$rules eq $expected} {
            verdict::hold "rc $corner" "timed with $spef, extracted with $rules (template rc $rc)"
        } else {
            verdict::miss "rc $corner" "timed with $spef, extracted with $rules;\
                the template gives rc $rc, $expected"
        }
    }
}
foreach corner [dict keys $caps] {
    if {$corner ni $corners} {
        verdict::miss "rc $corner" "OpenSTA has a corner the template does not have"
    }
}

# ---- corner-Liberty pairs -----------------------------------------------------
# OpenSTA holds a voltage as a float and prints a condition to 4 decimals:
# two conditions are one when they differ by less than half that decimal.
proc same_condition {a b} {
    return [expr {abs($a - $b) < 5e-5}]
}
# The conditions held against the name's, as one reason, or "".
proc conditions_differ {held wanted} {
    set reasons {}
    foreach what {process voltage temperature} value $held expected $wanted {
        if {![same_condition $value $expected]} {
            lappend reasons "$what $value, the corner's name gives $expected"
        }
    }
    return [join $reasons {; }]
}
set kit_process 1
set library_names [lmap library $libraries {lindex $library 0}]
foreach corner $corners {
    set item "liberty $corner"
    if {[catch {corner_name::parse $corner} conditions]} {
        verdict::miss $item $conditions
        continue
    }
    set wanted [list $kit_process [dict get $conditions supply] [dict get $conditions temperature]]
    set own [lsearch -all -inline -index 0 -exact $libraries imsac__$corner]
    if {[llength $own] != 1} {
        verdict::miss $item "OpenSTA holds [llength $own] libraries named imsac__$corner, not one\
            (it holds [join $library_names {, }])"
    } else {
        lassign [lindex $own 0] name file pvt
        if {$pvt eq "none"} {
            verdict::miss $item "library $name has no default operating conditions in OpenSTA"
        } elseif {[set why [conditions_differ $pvt $wanted]] ne ""} {
            verdict::miss $item "library $name's default operating conditions: $why"
        } elseif {[catch {liberty::read $file} library]} {
            verdict::miss $item "cannot read $file, which OpenSTA read $name from: $library"
        } elseif {[set why [conditions_differ [lmap key {nom_process nom_voltage nom_temperature} {
                liberty::attribute $library $key}] $wanted]] ne ""} {
            verdict::miss $item "$file: nom_$why"
        } else {
            verdict::hold $item "library $name from $file, its default operating conditions and nominal\
                values the name's ([join $wanted { }])"
        }
    }
    if {![dict exists $pvts $corner]} {
        verdict::miss "$item dcalc" "no delay calculation read back at this corner"
        continue
    }
    dict for {cell pvt} [dict get $pvts $corner] {
        set why [conditions_differ $pvt $wanted]
        if {$why ne ""} {
            verdict::miss "$item dcalc $cell" "the delay calculation took $why: the corner reads another library"
        } else {
            verdict::hold "$item dcalc $cell" "process, voltage and temperature the name's ([join $pvt { }])"
        }
    }
}
set corner_libraries [lmap corner $corners {string cat imsac__ $corner}]
foreach name $library_names {
    if {$name ni $corner_libraries} {
        verdict::miss "liberty $name" "OpenSTA holds a library that is no corner's"
    }
}
foreach corner [dict keys $pvts] {
    if {$corner ni $corners} {
        verdict::miss "liberty $corner" "OpenSTA has a corner the template does not have"
    }
}
verdict::finish
