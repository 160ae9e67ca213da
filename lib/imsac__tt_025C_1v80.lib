/*
 * imsac standard cells, corner tt_025C_1v80: the kit's model section
 * tt, 25 C, supply 1.8 V.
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
            capacitance : 0.00252179;
            rise_capacitance : 0.00252192;
            fall_capacitance : 0.00252166;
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
                    values ("0.00764134, 0.0119686, 0.026869", \
                            "0.00773899, 0.0117902, 0.0265252", \
                            "0.0101215, 0.013727, 0.0276613");
                }
                fall_power ("energy_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("-0.00194217, -0.00571508, -0.0200838", \
                            "-0.00225299, -0.00614182, -0.020381", \
                            "-0.000421202, -0.00516457, -0.0202646");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0229081, 0.0380124, 0.0903496", \
                            "0.0444022, 0.0675345, 0.121206", \
                            "0.0849727, 0.135311, 0.248197");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0161806, 0.0372811, 0.113534", \
                            "0.0342382, 0.050585, 0.114766", \
                            "0.0844546, 0.123861, 0.205064");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0172716, 0.0259796, 0.0558441", \
                            "0.0306512, 0.0485714, 0.0861305", \
                            "0.0424699, 0.0828451, 0.170239");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.0005, 0.003, 0.012");
                    values ("0.0089326, 0.0188356, 0.0575662", \
                            "0.022837, 0.0342078, 0.0633655", \
                            "0.0665253, 0.0910779, 0.144884");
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
