/*
 * imsac standard cells, corner ss_100C_1v60: the kit's model section
 * ss, 100 C, supply 1.6 V.
 * Written by char/characterize.tcl (make char; make library copies it to
 * lib/) from ngspice runs on the Magic-extracted netlists (parasitic
 * capacitance, coupling kept); change the sources, not this file.
 *
 * NLDM index: 3x3, a small index for now: input transitions
 * 0.02, 0.1, 0.5 ns x output loads 0.0005, 0.003, 0.012 pF.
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
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.1, 0.5");
        index_2 ("0.0005, 0.003, 0.012");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.1, 0.5");
        index_2 ("0.0005, 0.003, 0.012");
    }
    cell ("imsac__inv_1") {
        area : 4.7952;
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
            capacitance : 0.00247969;
            rise_capacitance : 0.00247977;
            fall_capacitance : 0.00247961;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.012;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.00630251, 0.0097125, 0.0214072", \
                            "0.0061657, 0.00944541, 0.0211734", \
                            "0.00701598, 0.0100371, 0.0213422");
                }
                fall_power ("energy_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("-0.00129721, -0.00429299, -0.0156736", \
                            "-0.00164204, -0.00465716, -0.0158863", \
                            "-0.00111377, -0.00448497, -0.0160493");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0289095, 0.0483341, 0.115129", \
                            "0.0549114, 0.0803853, 0.147221", \
                            "0.0971495, 0.160702, 0.292809");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0218048, 0.0488412, 0.146161", \
                            "0.0389909, 0.0575038, 0.146162", \
                            "0.101697, 0.14512, 0.230018");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0238956, 0.0371515, 0.0825202", \
                            "0.0482651, 0.0687596, 0.116288", \
                            "0.0985145, 0.148208, 0.252661");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0130795, 0.0296573, 0.0894164", \
                            "0.0265825, 0.039676, 0.0902069", \
                            "0.0760674, 0.105544, 0.168047");
                }
            }
        }
    }
    cell ("imsac__tap") {
        area : 1.5984;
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
