/*
 * imsac standard cells, corner ss_100C_1v60: the kit's model section
 * ss, 100 C, supply 1.6 V.
 * Written by char/characterize.tcl (make char; make library copies it to
 * lib/) from ngspice runs on the Magic-extracted netlists (parasitic
 * capacitance, coupling kept); change the sources, not this file.
 *
 * NLDM index: 7x7, each axis a geometric series (spaced as the kit's
 * sky130_fd_sc_hd Liberty spaces its own) up to the sign-off limits
 * max_transition and max_capacitance: input transitions
 * 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5 ns x output loads
 * 0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1 pF.
 * Thresholds: delays from 50 % of the supply at the input to 50 % at
 * the output; transitions from 20 % to 80 % of the supply, with
 * slew_derate_from_library 1.0. Inputs are linear ramps whose 20-80 % time
 * is the index's input transition; a ramp rises at 1 ns and falls at
 * 10 ns, each output edge settling before the next window ends.
 * Input capacitance: charge drawn from the input source over a whole input
 * edge (from rest to rest) divided by the supply, at the middle index point;
 * rise_ and fall_capacitance for the rising and falling input, capacitance
 * their mean.
 * internal_power: energy drawn from VPWR and VPB over an output edge minus
 * half the load's C*V^2 (the share STA counts as switching energy), in pJ
 * (capacitive_load_unit x voltage_unit^2); so a falling output's value is
 * about minus half C*V^2, and rise plus fall is the energy of a cycle less C*V^2.
 * leakage_power: power drawn from VPWR and VPB at the DC operating point per
 * input state; cell_leakage_power is their mean.
 * Limits: max_transition (default_max_transition, every signal pin) and
 * max_capacitance (every output pin) are the template's sign-off limits, the
 * index's largest points. cell_footprint: the cell's name less its drive
 * suffix (_1, _2, ...), so cells that differ only in drive share one.
 *
 * Library attributes of the kit's sky130_fd_sc_hd Liberty left out here:
 * - define: declares the kit's own attributes (def_sim_opt, sim_opt, ...),
 *   none of which is written here.
 * - default_arc_mode, default_constraint_arc_mode, driver_model,
 *   min_pulse_width_mode, switching_power_split_model: attributes the kit
 *   declares with define for its own tools; OpenSTA does not read them.
 * - bus_naming_style: no cell has a bus pin.
 * - revision: the revision is the git commit of the sources.
 * - simulation, library_features: switches of other tools
 *   (report_delay_calculation); OpenSTA does not read them.
 * - default_cell_leakage_power, default_input_pin_cap,
 *   default_output_pin_cap, default_inout_pin_cap: every logic cell writes
 *   its leakage and every input pin its capacitance; no pin is inout; output
 *   pin capacitance is not characterized (STA takes 0, the kit's default).
 * - default_fanout_load, default_leakage_power_density: no fanout load or
 *   leakage density is characterized.
 * - wire_load, default_wire_load, default_wire_load_mode: wire-load models
 *   estimate wires before layout; the block is timed with extracted
 *   parasitics, and the kit's models are its own (so is operating_conditions'
 *   tree_type, left out too).
 * - normalized_driver_waveform: the kit's waveform is a linear ramp, which
 *   STA assumes without one; the inputs here are linear ramps too (so is the
 *   kit's driver_waveform_template, left out too).
 */
library ("imsac__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    in_place_swap_mode : "match_footprint";
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
    }
    cell ("imsac__inv_1") {
        area : 4.7952;
        cell_footprint : "inv";
        cell_leakage_power : 1.30342;
        leakage_power () {
            value : 0.00926325;
            when : "!A";
        }
        leakage_power () {
            value : 2.59757;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00247959;
            rise_capacitance : 0.00247964;
            fall_capacitance : 0.00247954;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.00644762, 0.00743504, 0.0097279, 0.015116, 0.0279992, 0.0590605, 0.134141", \
                            "0.00627496, 0.00726347, 0.00958352, 0.0150235, 0.0279517, 0.059039, 0.134133", \
                            "0.00616242, 0.00712133, 0.00941885, 0.0148797, 0.0278614, 0.0589941, 0.134112", \
                            "0.00618931, 0.00710957, 0.00934435, 0.0147466, 0.0277334, 0.0589136, 0.134072", \
                            "0.00648661, 0.00736514, 0.00951994, 0.0148011, 0.0276744, 0.0588253, 0.134013", \
                            "0.00741904, 0.00823827, 0.0102851, 0.015389, 0.0280163, 0.0589352, 0.134013", \
                            "0.00992707, 0.0106438, 0.0125064, 0.0173242, 0.0295363, 0.0599216, 0.134501");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("-0.00113957, -0.00198096, -0.00409912, -0.00934881, -0.0221541, -0.0531789, -0.128246", \
                            "-0.00133287, -0.00215288, -0.00422535, -0.00942186, -0.0221896, -0.0531951, -0.128253", \
                            "-0.00154306, -0.00236331, -0.00441423, -0.00955331, -0.0222597, -0.0532285, -0.128268", \
                            "-0.00165461, -0.00251394, -0.00460329, -0.00973504, -0.0223835, -0.0532927, -0.128298", \
                            "-0.00152295, -0.0024413, -0.00462567, -0.00985511, -0.0225278, -0.0533922, -0.128349", \
                            "-0.000763509, -0.00178285, -0.00414003, -0.00959893, -0.0224833, -0.0534418, -0.128395", \
                            "0.00160394, 0.000427552, -0.00223506, -0.00817282, -0.021607, -0.0530233, -0.12823");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0253976, 0.0310462, 0.0441708, 0.0749917, 0.148628, 0.326104, 0.755056", \
                            "0.0300671, 0.0356786, 0.0488917, 0.0799402, 0.153792, 0.331398, 0.760413", \
                            "0.0419935, 0.0477029, 0.0606791, 0.0917363, 0.165812, 0.34363, 0.772766", \
                            "0.0596247, 0.0692731, 0.0876221, 0.120094, 0.194017, 0.371993, 0.801302", \
                            "0.0811678, 0.096791, 0.126767, 0.178155, 0.260487, 0.437983, 0.86727", \
                            "0.104641, 0.128308, 0.175164, 0.258096, 0.390466, 0.592317, 1.02039", \
                            "0.126882, 0.160626, 0.228996, 0.355415, 0.567109, 0.891763, 1.3772");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.021806, 0.0294719, 0.0480179, 0.092865, 0.201304, 0.463502, 1.09763", \
                            "0.0218038, 0.02947, 0.0480193, 0.0928652, 0.201304, 0.463502, 1.09763", \
                            "0.0265282, 0.0323823, 0.0486483, 0.0928654, 0.201305, 0.463502, 1.09763", \
                            "0.0439464, 0.0503534, 0.0625147, 0.097782, 0.201304, 0.463501, 1.09763", \
                            "0.072706, 0.0830212, 0.102332, 0.135626, 0.216555, 0.463502, 1.09763", \
                            "0.118511, 0.135694, 0.168258, 0.222425, 0.307301, 0.500939, 1.09763", \
                            "0.195485, 0.221191, 0.272639, 0.363362, 0.503368, 0.710659, 1.18144");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0201287, 0.023937, 0.0328095, 0.0537165, 0.103781, 0.224538, 0.516445", \
                            "0.0250918, 0.0289645, 0.0379826, 0.0590725, 0.10927, 0.230097, 0.522037", \
                            "0.036232, 0.0410054, 0.0503451, 0.07158, 0.121967, 0.24292, 0.534924", \
                            "0.0528962, 0.0605398, 0.0752919, 0.101023, 0.151484, 0.272571, 0.564668", \
                            "0.0767739, 0.0888842, 0.112339, 0.153344, 0.219659, 0.341259, 0.633335", \
                            "0.11031, 0.129214, 0.166023, 0.230854, 0.336123, 0.499034, 0.792357", \
                            "0.156535, 0.185403, 0.242106, 0.343083, 0.508952, 0.766979, 1.15797");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0130846, 0.0177791, 0.0291532, 0.0566852, 0.123284, 0.284327, 0.673822", \
                            "0.0130858, 0.0177744, 0.0291555, 0.0566846, 0.123283, 0.284327, 0.673822", \
                            "0.0181012, 0.02131, 0.0305997, 0.0566861, 0.123284, 0.284327, 0.673822", \
                            "0.0301978, 0.0349531, 0.0443189, 0.0640987, 0.123796, 0.284327, 0.673822", \
                            "0.0518156, 0.0591185, 0.0732122, 0.09829, 0.145231, 0.286307, 0.673822", \
                            "0.0911692, 0.10244, 0.124119, 0.162202, 0.225442, 0.338462, 0.678423", \
                            "0.164906, 0.182339, 0.215918, 0.274599, 0.370879, 0.524789, 0.797647");
                }
            }
        }
    }
    cell ("imsac__tap") {
        area : 1.5984;
        cell_footprint : "tap";
        dont_touch : true;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
}
