/*
 * imsac standard cells, corner tt_025C_1v80: the kit's model section
 * tt, 25 C, supply 1.8 V.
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
library ("imsac__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.240859;
        leakage_power () {
            value : 0.00343845;
            when : "!A";
        }
        leakage_power () {
            value : 0.47828;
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
            capacitance : 0.00252172;
            rise_capacitance : 0.00252186;
            fall_capacitance : 0.00252158;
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
                    values ("0.00780907, 0.00908213, 0.0120366, 0.0189203, 0.0352744, 0.074612, 0.169648", \
                            "0.0076174, 0.00885577, 0.0117994, 0.0187353, 0.0351675, 0.074561, 0.169627", \
                            "0.00758662, 0.00876904, 0.0116319, 0.0185213, 0.0349947, 0.0744624, 0.16958", \
                            "0.00783846, 0.00896643, 0.0117267, 0.0184696, 0.0348415, 0.0743225, 0.169497", \
                            "0.00872116, 0.00978075, 0.0124131, 0.0189441, 0.0350377, 0.0743083, 0.169429", \
                            "0.0111545, 0.0120943, 0.0145222, 0.0207367, 0.0363631, 0.0750611, 0.169726", \
                            "0.01739, 0.0181314, 0.0201848, 0.0258289, 0.0406786, 0.0783106, 0.171725");
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("-0.00173627, -0.0027888, -0.00544996, -0.0120756, -0.0282711, -0.0675318, -0.162534", \
                            "-0.00198485, -0.00302122, -0.00563261, -0.0121872, -0.0283269, -0.0675573, -0.162546", \
                            "-0.00220362, -0.00326079, -0.00587251, -0.0123706, -0.0284332, -0.0676083, -0.162568", \
                            "-0.00222737, -0.00335141, -0.00604651, -0.0125838, -0.0285981, -0.067701, -0.162612", \
                            "-0.00165401, -0.00292144, -0.0058302, -0.0125859, -0.0287191, -0.0678134, -0.162676", \
                            "0.000553475, -0.000943517, -0.00429454, -0.0116688, -0.0283295, -0.0677167, -0.16267", \
                            "0.00666706, 0.00489265, 0.000936684, -0.00759587, -0.02584, -0.0664498, -0.162084");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0193214, 0.02378, 0.0341552, 0.0583729, 0.115918, 0.25433, 0.588701", \
                            "0.0240889, 0.0283871, 0.0386631, 0.06299, 0.120754, 0.259332, 0.593793", \
                            "0.0342762, 0.0397789, 0.0503131, 0.074351, 0.132161, 0.270935, 0.605545", \
                            "0.0481557, 0.0567836, 0.0733229, 0.102142, 0.159365, 0.298031, 0.632759", \
                            "0.0670109, 0.0799124, 0.105399, 0.150485, 0.223708, 0.361691, 0.695949", \
                            "0.0954112, 0.113311, 0.14977, 0.217692, 0.331972, 0.510691, 0.843651", \
                            "0.142659, 0.166855, 0.21672, 0.312164, 0.482429, 0.760912, 1.18869");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0160925, 0.0220979, 0.0366379, 0.0717755, 0.156739, 0.362172, 0.859018", \
                            "0.0166031, 0.022112, 0.0366379, 0.0717754, 0.156739, 0.362172, 0.859018", \
                            "0.0240231, 0.0278475, 0.0392322, 0.0717838, 0.156739, 0.362172, 0.859018", \
                            "0.0383637, 0.044495, 0.0563824, 0.0814278, 0.157516, 0.362172, 0.859018", \
                            "0.0610667, 0.0708983, 0.0895533, 0.121425, 0.182282, 0.364439, 0.859018", \
                            "0.0989273, 0.113158, 0.142043, 0.19331, 0.274332, 0.42227, 0.863732", \
                            "0.172894, 0.191007, 0.229973, 0.30622, 0.43649, 0.634329, 0.993635");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.0137626, 0.016287, 0.0221548, 0.035931, 0.068854, 0.14822, 0.340051", \
                            "0.0182846, 0.0209105, 0.0268295, 0.0407141, 0.0737314, 0.15315, 0.345007", \
                            "0.0248749, 0.0291216, 0.0372903, 0.0519609, 0.085047, 0.164536, 0.356433", \
                            "0.0325716, 0.0391966, 0.0520206, 0.0744851, 0.111511, 0.190934, 0.382835", \
                            "0.0398845, 0.0499514, 0.0696059, 0.10451, 0.161786, 0.252425, 0.443936", \
                            "0.0420798, 0.057167, 0.0867681, 0.139817, 0.22829, 0.368237, 0.586167", \
                            "0.0267048, 0.0487477, 0.0925797, 0.172064, 0.306137, 0.521838, 0.857048");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values ("0.00810635, 0.0111385, 0.0185132, 0.0363527, 0.0795141, 0.183888, 0.436326", \
                            "0.00949192, 0.011933, 0.0186316, 0.0363535, 0.0795141, 0.183888, 0.436325", \
                            "0.0154802, 0.0182464, 0.0236627, 0.0380583, 0.0795134, 0.183888, 0.436325", \
                            "0.0259342, 0.030122, 0.0382001, 0.0527096, 0.0854289, 0.183888, 0.436326", \
                            "0.0446887, 0.0509289, 0.0631053, 0.0847977, 0.121174, 0.199044, 0.436325", \
                            "0.0805119, 0.089626, 0.107485, 0.139725, 0.19429, 0.282665, 0.470943", \
                            "0.152539, 0.165408, 0.191383, 0.238669, 0.319335, 0.45192, 0.663358");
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
