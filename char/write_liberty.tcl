# Liberty writer of the characterizer: one file per corner, in the layout of
# the kit's sky130_fd_sc_hd Liberty (units, pg_pins, NLDM tables).
#
# liberty_writer::write PATH CORNER DATA NAMES, where NAMES are the cells to
# write and DATA holds per logic cell:
#   leakage {WHEN nW ...}
#   pins    {PIN {rise_capacitance pF fall_capacitance pF
#                 rise_capacitance_when STATE fall_capacitance_when STATE}}
#   timing  {{related_pin R pin P sense S tables {cell_rise {...} ...}} ...}
#           one timing group each, in the order written
#   power   {PIN {RELATED_PIN {rise_power {...} fall_power {...}}}}
# each table a flat list over input transitions (outer) x output loads.
# Cells without transistors are written as physical cells (area, pg_pins,
# dont_use, dont_touch).

namespace eval liberty_writer {
    variable lines {}
    variable depth 0
    # Set when the index is some points of the template's (the study's).
    variable partial_index 0
    # The library attributes of the kit's sky130_fd_sc_hd Liberty (tt) that
    # this writer leaves out, by name, each with the reason; the header
    # comment lists them, and char/kit_header.tcl checks the list against
    # the kit's file and ours.
    variable left_out {
        {define}
            "declares the kit's own attributes (def_sim_opt, sim_opt, ...), none of which is written here"
        {default_arc_mode default_constraint_arc_mode driver_model min_pulse_width_mode switching_power_split_model}
            "attributes the kit declares with define for its own tools; OpenSTA does not read them"
        {bus_naming_style}
            "no cell has a bus pin"
        {revision}
            "the revision is the git commit of the sources"
        {simulation library_features}
            "switches of other tools (report_delay_calculation); OpenSTA does not read them"
        {default_cell_leakage_power default_input_pin_cap default_output_pin_cap default_inout_pin_cap}
            "every logic cell writes its leakage and every input pin its capacitance; no pin is inout; output pin capacitance is not characterized (STA takes 0, the kit's default)"
        {default_fanout_load default_leakage_power_density}
            "no fanout load or leakage density is characterized"
        {wire_load default_wire_load default_wire_load_mode}
            "wire-load models estimate wires before layout; the block is timed with extracted parasitics, and the kit's models are its own (so is operating_conditions' tree_type, left out too)"
        {normalized_driver_waveform}
            "the kit's waveform is a linear ramp, which STA assumes without one; the inputs here are linear ramps too (so is the kit's driver_waveform_template, left out too)"
    }
}

proc liberty_writer::number {value} {
    return [format %.6g $value]
}

proc liberty_writer::line {text} {
    variable lines
    variable depth
    lappend lines "[string repeat {    } $depth]$text"
}

proc liberty_writer::open_group {text} {
    variable depth
    line "$text \{"
    incr depth
}

proc liberty_writer::close_group {} {
    variable depth
    incr depth -1
    line "\}"
}

proc liberty_writer::quoted_list {values} {
    return "\"[join [lmap v $values {number $v}] {, }]\""
}

# Comment text in lines of at most 78 characters: the first starts with
# FIRST, the others with REST.
proc liberty_writer::wrap {first rest text} {
    set prefix $first
    set current ""
    foreach word [split $text " "] {
        if {$current ne "" && [string length "$prefix$current $word"] > 78} {
            line "$prefix$current"
            set prefix " *$rest"
            set current $word
        } elseif {$current eq ""} {
            set current $word
        } else {
            append current " $word"
        }
    }
    line "$prefix$current"
}

# The footprint of a cell: its name less the drive suffix (inv_1 -> inv).
proc liberty_writer::footprint {name} {
    return [regsub {_[0-9]+$} $name {}]
}

proc liberty_writer::table {group template values} {
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    open_group "$group (\"$template\")"
    line "index_1 ([quoted_list $transitions]);"
    line "index_2 ([quoted_list $loads]);"
    set rows {}
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        lappend rows [quoted_list [lrange $values [expr {$i * [llength $loads]}] [expr {($i + 1) * [llength $loads] - 1}]]]
    }
    line "values ([join $rows ", \\\n[string repeat {    } [expr {$liberty_writer::depth + 2}]]"]);"
    close_group
}

# Liberty pg_type of each kind that cells::read gives a supply port.
proc liberty_writer::pg_pins {cell} {
    set supplies [dict get $cell supplies]
    set kinds [dict create power primary_power ground primary_ground nwell nwell pwell pwell]
    set bias_of [dict create]
    dict for {pin kind} $supplies {
        if {$kind eq "nwell"} { dict set bias_of power $pin }
        if {$kind eq "pwell"} { dict set bias_of ground $pin }
    }
    foreach pin [lsort [dict keys $supplies]] {
        set kind [dict get $supplies $pin]
        open_group "pg_pin (\"$pin\")"
        line "pg_type : \"[dict get $kinds $kind]\";"
        if {$kind in {nwell pwell}} {
            line "physical_connection : \"device_layer\";"
        } elseif {[dict exists $bias_of $kind]} {
            line "related_bias_pin : \"[dict get $bias_of $kind]\";"
        }
        line "voltage_name : \"$pin\";"
        close_group
    }
}

proc liberty_writer::supply_pin {cell kind} {
    dict for {pin pin_kind} [dict get $cell supplies] {
        if {$pin_kind eq $kind} { return $pin }
    }
    error "[dict get $cell name] has no $kind supply"
}

proc liberty_writer::header {corner} {
    set conditions [template::get corner_$corner]
    set supply [dict get $conditions supply]
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    set size "[llength $transitions]x[llength $loads]"
    set delay [template::get char_delay_threshold]
    set low [template::get char_slew_low]
    set high [template::get char_slew_high]
    set window [lmap key {char_window_time char_window_per_ns char_window_per_pf} {template::get $key}]
    line "/*"
    line " * imsac standard cells, corner $corner: the kit's model section"
    line " * [dict get $conditions section], [dict get $conditions temperature] C, supply [number $supply] V."
    line " * Written by char/merge.tcl from each cell's data (char/characterize.tcl;"
    line " * make char; make library copies it to lib/), from ngspice runs on the"
    line " * Magic-extracted netlists (parasitic capacitance, coupling kept); change"
    line " * the sources, not this file."
    line " *"
    variable partial_index
    if {$partial_index} {
        line " * NLDM index: $size, points of the characterization index (the"
        line " * template's char_input_transitions and char_output_loads): input"
        line " * transitions [join $transitions {, }] ns x output loads [join $loads {, }] pF."
    } else {
        line " * NLDM index: $size, each axis a geometric series (spaced as the kit's"
        line " * sky130_fd_sc_hd Liberty spaces its own) up to the sign-off limits"
        line " * max_transition and max_capacitance: input transitions"
        line " * [join $transitions {, }] ns x output loads"
        line " * [join $loads {, }] pF."
    }
    line " * Thresholds: delays from $delay % of the supply at the input to $delay % at"
    line " * the output; transitions from $low % to $high % of the supply, with"
    line " * slew_derate_from_library 1.0. Inputs are linear ramps whose $low-$high % time"
    line " * is the index's input transition."
    wrap " * " " " "Each index point has two runs, the input rising and the input\
        falling, each from the DC operating point of its first state: the ramp starts at\
        [template::get char_lead_time] ns, and the run lasts a window more, [lindex $window 0] ns + [lindex $window 1] x the\
        ramp's full time + [lindex $window 2] ns/pF x the load; each output settles before its\
        window ends. The largest time step is the largest power of two seconds not\
        above [template::get char_step_time] ns + the lesser of [template::get char_step_per_ns] x the input transition and\
        [template::get char_step_per_pf] ns/pF x the load."
    line " * Side states: each related pin is run in every state of the other inputs"
    line " * in which it switches an output, one instance per state measuring every"
    line " * output that switches there, every output loaded with the index point's"
    line " * load. Each timing group (related pin, output, sense) is, entry by entry,"
    line " * the worst (largest) value over the side states that give that sense,"
    line " * separately for cell_rise, cell_fall, rise_transition and fall_transition;"
    line " * an output whose sense depends on the side state (an adder's SUM) has one"
    line " * positive_unate and one negative_unate group per related pin, without"
    line " * when, as the kit's sky130_fd_sc_hd__fa_1."
    line " * Input capacitance: charge drawn from the input source over a whole input"
    line " * edge (from rest to rest) divided by the supply, at the middle index point;"
    line " * rise_ and fall_capacitance for the rising and falling input, each the"
    line " * largest over the side states in which the pin switches an output (named"
    line " * in a comment in the pin group), capacitance their mean."
    line " * internal_power: energy drawn from VPWR and VPB over an output edge minus"
    line " * half of each switching output's load C*V^2 (the share STA counts as"
    line " * switching energy), split evenly among the outputs that switch on that"
    line " * edge, in pJ (capacitive_load_unit x voltage_unit^2); so where one output"
    line " * switches, its falling edge's value is about minus half C*V^2. One group"
    line " * per related pin and output:"
    line " * the mean over the side states in which the pin switches the output (both"
    line " * senses), the energy an edge costs when the states are equally likely."
    line " * leakage_power: power drawn from VPWR and VPB at the DC operating point per"
    line " * input state; cell_leakage_power is their mean."
    line " * Limits: max_transition (default_max_transition, every signal pin) and"
    line " * max_capacitance (every output pin) are the template's sign-off limits, the"
    line " * index's largest points. cell_footprint: the cell's name less its drive"
    line " * suffix (_1, _2, ...), so cells that differ only in drive share one."
    line " *"
    line " * Library attributes of the kit's sky130_fd_sc_hd Liberty left out here:"
    variable left_out
    foreach {names reason} $left_out {
        wrap " * - " "   " "[join $names {, }]: $reason."
    }
    line " */"
    open_group "library (\"imsac__$corner\")"
    line "technology (\"cmos\");"
    line "delay_model : \"table_lookup\";"
    line "time_unit : \"1ns\";"
    line "voltage_unit : \"1V\";"
    line "current_unit : \"1mA\";"
    line "leakage_power_unit : \"1nW\";"
    line "pulling_resistance_unit : \"1kohm\";"
    line "capacitive_load_unit (1, \"pf\");"
    line "nom_process : 1;"
    line "nom_temperature : [number [dict get $conditions temperature]];"
    line "nom_voltage : [number $supply];"
    open_group "operating_conditions (\"$corner\")"
    line "process : 1;"
    line "temperature : [number [dict get $conditions temperature]];"
    line "voltage : [number $supply];"
    close_group
    line "default_operating_conditions : \"$corner\";"
    line "voltage_map (\"VPWR\", [number $supply]);"
    line "voltage_map (\"VPB\", [number $supply]);"
    line "voltage_map (\"VGND\", 0);"
    line "voltage_map (\"VNB\", 0);"
    foreach edge {rise fall} {
        line "input_threshold_pct_$edge : [number $delay];"
        line "output_threshold_pct_$edge : [number $delay];"
        line "slew_lower_threshold_pct_$edge : [number $low];"
        line "slew_upper_threshold_pct_$edge : [number $high];"
    }
    line "slew_derate_from_library : 1;"
    line "default_max_transition : [number [template::get max_transition]];"
    line "in_place_swap_mode : \"match_footprint\";"
    open_group "lu_table_template (\"delay_$size\")"
    line "variable_1 : \"input_net_transition\";"
    line "variable_2 : \"total_output_net_capacitance\";"
    line "index_1 ([quoted_list $transitions]);"
    line "index_2 ([quoted_list $loads]);"
    close_group
    open_group "power_lut_template (\"energy_$size\")"
    line "variable_1 : \"input_transition_time\";"
    line "variable_2 : \"total_output_net_capacitance\";"
    line "index_1 ([quoted_list $transitions]);"
    line "index_2 ([quoted_list $loads]);"
    close_group
    return $size
}

proc liberty_writer::cell {name size data} {
    set cell [cells::read $name]
    set area [expr {[dict get $cell sites] * [template::get site_width] * [template::get row_height]}]
    open_group "cell (\"[dict get $cell name]\")"
    line "area : [number $area];"
    line "cell_footprint : \"[footprint $name]\";"
    if {[llength [dict get $cell outputs]] == 0} {
        # A physical cell (tap): no timing, never chosen by synthesis nor
        # touched by optimisation.
        line "dont_touch : true;"
        line "dont_use : true;"
        pg_pins $cell
        close_group
        return
    }
    if {![dict exists $data $name]} {
        error "no characterization data for [dict get $cell name]"
    }
    set cell_data [dict get $data $name]
    set leakages [dict get $cell_data leakage]
    set sum 0.0
    dict for {when value} $leakages {
        set sum [expr {$sum + $value}]
    }
    line "cell_leakage_power : [number [expr {$sum / [dict size $leakages]}]];"
    dict for {when value} $leakages {
        open_group "leakage_power ()"
        line "value : [number $value];"
        line "when : \"$when\";"
        close_group
    }
    pg_pins $cell
    set power [supply_pin $cell power]
    set ground [supply_pin $cell ground]
    foreach pin [dict get $cell inputs] {
        set caps [dict get $cell_data pins $pin]
        set rise [dict get $caps rise_capacitance]
        set fall [dict get $caps fall_capacitance]
        open_group "pin (\"$pin\")"
        if {[dict get $caps rise_capacitance_when] ne ""} {
            line "/* rise_capacitance with [dict get $caps rise_capacitance_when], fall_capacitance with [dict get $caps fall_capacitance_when] */"
        }
        line "direction : \"input\";"
        line "capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        line "rise_capacitance : [number $rise];"
        line "fall_capacitance : [number $fall];"
        line "max_transition : [number [template::get max_transition]];"
        line "related_power_pin : \"$power\";"
        line "related_ground_pin : \"$ground\";"
        close_group
    }
    foreach {pin function} [dict get $cell outputs] {
        open_group "pin (\"$pin\")"
        line "direction : \"output\";"
        line "function : \"($function)\";"
        line "max_capacitance : [number [template::get max_capacitance]];"
        line "max_transition : [number [template::get max_transition]];"
        line "power_down_function : \"(!$power + $ground)\";"
        line "related_power_pin : \"$power\";"
        line "related_ground_pin : \"$ground\";"
        foreach related [dict get $cell inputs] {
            if {![dict exists $cell_data power $pin $related]} continue
            set energy [dict get $cell_data power $pin $related]
            open_group "internal_power ()"
            line "related_pin : \"$related\";"
            table rise_power energy_$size [dict get $energy rise_power]
            table fall_power energy_$size [dict get $energy fall_power]
            close_group
            foreach timing [dict get $cell_data timing] {
                if {[dict get $timing pin] ne $pin || [dict get $timing related_pin] ne $related} continue
                set tables [dict get $timing tables]
                open_group "timing ()"
                line "related_pin : \"$related\";"
                line "timing_sense : \"[dict get $timing sense]\";"
                line "timing_type : \"combinational\";"
                foreach group {cell_rise rise_transition cell_fall fall_transition} {
                    table $group delay_$size [dict get $tables $group]
                }
                close_group
            }
        }
        close_group
    }
    close_group
}

# The Liberty file of one corner, holding the cells NAMES.
proc liberty_writer::write {path corner data names} {
    variable lines
    variable depth
    set lines {}
    set depth 0
    set size [header $corner]
    foreach name $names {
        cell $name $size $data
    }
    close_group
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}
