/* Test input for the Verilog writer's tests, written for them: the numbers
   are made up, not simulated. Format of the kit's Liberty files. */
library ("imsac__ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.6000000000;
    nom_temperature : 100.00000000;
    nom_process : 1.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
    }
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1225000000, 1.5000000000");
        index_2("0.0005000000, 0.0029240000, 0.1000000000");
    }
    cell ("imsac__tap") {
        area : 1.5984000000;
        dont_touch : true;
        dont_use : true;
        is_physical_only : true;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    }
    cell ("imsac__inv_1") {
        area : 4.7952000000;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0300, 0.0546, 0.1201", \
                        "0.0501, 0.0910, 0.2002", \
                        "0.0901, 0.1638, 0.3604");
                }
                rise_transition ("del_3_3") {
                    values("0.0390, 0.0710, 0.1562", \
                        "0.0651, 0.1183, 0.2603", \
                        "0.1171, 0.2129, 0.4685");
                }
                cell_fall ("del_3_3") {
                    values("0.0211, 0.0384, 0.0845", \
                        "0.0352, 0.0640, 0.1408", \
                        "0.0634, 0.1152, 0.2534");
                }
                fall_transition ("del_3_3") {
                    values("0.0253, 0.0461, 0.1014", \
                        "0.0422, 0.0768, 0.1690", \
                        "0.0760, 0.1382, 0.3041");
                }
            }
        }
    }
}
