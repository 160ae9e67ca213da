/* Test input for the Verilog writer's tests, written for them: the numbers
   are made up, not simulated. Format of the kit's Liberty files.
   imsac__fa_mirror_1's tables are imsac__inv_1's times a factor of each
   timing group, 1.1 to 1.9, so that no two groups are equal; SUM has a
   positive_unate and a negative_unate group for each input, as the kit's
   sky130_fd_sc_hd__fa_1. imsac__ha_1's are imsac__fa_mirror_1's groups of A
   and B. imsac__fa_tg_1's are imsac__fa_mirror_1's, of the same pins. */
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
    cell ("imsac__fa_mirror_1") {
        area : 27.1728000000;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0033000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0027000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0330, 0.0601, 0.1321", \
                        "0.0551, 0.1001, 0.2202", \
                        "0.0991, 0.1802, 0.3964");
                }
                rise_transition ("del_3_3") {
                    values("0.0429, 0.0781, 0.1718", \
                        "0.0716, 0.1301, 0.2863", \
                        "0.1288, 0.2342, 0.5154");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0422, 0.0930", \
                        "0.0387, 0.0704, 0.1549", \
                        "0.0697, 0.1267, 0.2787");
                }
                fall_transition ("del_3_3") {
                    values("0.0278, 0.0507, 0.1115", \
                        "0.0464, 0.0845, 0.1859", \
                        "0.0836, 0.1520, 0.3345");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0360, 0.0655, 0.1441", \
                        "0.0601, 0.1092, 0.2402", \
                        "0.1081, 0.1966, 0.4325");
                }
                rise_transition ("del_3_3") {
                    values("0.0468, 0.0852, 0.1874", \
                        "0.0781, 0.1420, 0.3124", \
                        "0.1405, 0.2555, 0.5622");
                }
                cell_fall ("del_3_3") {
                    values("0.0253, 0.0461, 0.1014", \
                        "0.0422, 0.0768, 0.1690", \
                        "0.0761, 0.1382, 0.3041");
                }
                fall_transition ("del_3_3") {
                    values("0.0304, 0.0553, 0.1217", \
                        "0.0506, 0.0922, 0.2028", \
                        "0.0912, 0.1658, 0.3649");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0390, 0.0710, 0.1561", \
                        "0.0651, 0.1183, 0.2603", \
                        "0.1171, 0.2129, 0.4685");
                }
                rise_transition ("del_3_3") {
                    values("0.0507, 0.0923, 0.2031", \
                        "0.0846, 0.1538, 0.3384", \
                        "0.1522, 0.2768, 0.6091");
                }
                cell_fall ("del_3_3") {
                    values("0.0274, 0.0499, 0.1099", \
                        "0.0458, 0.0832, 0.1830", \
                        "0.0824, 0.1498, 0.3294");
                }
                fall_transition ("del_3_3") {
                    values("0.0329, 0.0599, 0.1318", \
                        "0.0549, 0.0998, 0.2197", \
                        "0.0988, 0.1797, 0.3953");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "A^B^CIN";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0420, 0.0764, 0.1681", \
                        "0.0701, 0.1274, 0.2803", \
                        "0.1261, 0.2293, 0.5046");
                }
                rise_transition ("del_3_3") {
                    values("0.0546, 0.0994, 0.2187", \
                        "0.0911, 0.1656, 0.3644", \
                        "0.1639, 0.2981, 0.6559");
                }
                cell_fall ("del_3_3") {
                    values("0.0295, 0.0538, 0.1183", \
                        "0.0493, 0.0896, 0.1971", \
                        "0.0888, 0.1613, 0.3548");
                }
                fall_transition ("del_3_3") {
                    values("0.0354, 0.0645, 0.1420", \
                        "0.0591, 0.1075, 0.2366", \
                        "0.1064, 0.1935, 0.4257");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0450, 0.0819, 0.1802", \
                        "0.0751, 0.1365, 0.3003", \
                        "0.1351, 0.2457, 0.5406");
                }
                rise_transition ("del_3_3") {
                    values("0.0585, 0.1065, 0.2343", \
                        "0.0977, 0.1774, 0.3904", \
                        "0.1757, 0.3194, 0.7027");
                }
                cell_fall ("del_3_3") {
                    values("0.0316, 0.0576, 0.1268", \
                        "0.0528, 0.0960, 0.2112", \
                        "0.0951, 0.1728, 0.3801");
                }
                fall_transition ("del_3_3") {
                    values("0.0379, 0.0692, 0.1521", \
                        "0.0633, 0.1152, 0.2535", \
                        "0.1140, 0.2073, 0.4561");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0480, 0.0874, 0.1922", \
                        "0.0802, 0.1456, 0.3203", \
                        "0.1442, 0.2621, 0.5766");
                }
                rise_transition ("del_3_3") {
                    values("0.0624, 0.1136, 0.2499", \
                        "0.1042, 0.1893, 0.4165", \
                        "0.1874, 0.3406, 0.7496");
                }
                cell_fall ("del_3_3") {
                    values("0.0338, 0.0614, 0.1352", \
                        "0.0563, 0.1024, 0.2253", \
                        "0.1014, 0.1843, 0.4054");
                }
                fall_transition ("del_3_3") {
                    values("0.0405, 0.0738, 0.1622", \
                        "0.0675, 0.1229, 0.2704", \
                        "0.1216, 0.2211, 0.4866");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0510, 0.0928, 0.2042", \
                        "0.0852, 0.1547, 0.3403", \
                        "0.1532, 0.2785, 0.6127");
                }
                rise_transition ("del_3_3") {
                    values("0.0663, 0.1207, 0.2655", \
                        "0.1107, 0.2011, 0.4425", \
                        "0.1991, 0.3619, 0.7964");
                }
                cell_fall ("del_3_3") {
                    values("0.0359, 0.0653, 0.1436", \
                        "0.0598, 0.1088, 0.2394", \
                        "0.1078, 0.1958, 0.4308");
                }
                fall_transition ("del_3_3") {
                    values("0.0430, 0.0784, 0.1724", \
                        "0.0717, 0.1306, 0.2873", \
                        "0.1292, 0.2349, 0.5170");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0540, 0.0983, 0.2162", \
                        "0.0902, 0.1638, 0.3604", \
                        "0.1622, 0.2948, 0.6487");
                }
                rise_transition ("del_3_3") {
                    values("0.0702, 0.1278, 0.2812", \
                        "0.1172, 0.2129, 0.4685", \
                        "0.2108, 0.3832, 0.8433");
                }
                cell_fall ("del_3_3") {
                    values("0.0380, 0.0691, 0.1521", \
                        "0.0634, 0.1152, 0.2534", \
                        "0.1141, 0.2074, 0.4561");
                }
                fall_transition ("del_3_3") {
                    values("0.0455, 0.0830, 0.1825", \
                        "0.0760, 0.1382, 0.3042", \
                        "0.1368, 0.2488, 0.5474");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0570, 0.1037, 0.2282", \
                        "0.0952, 0.1729, 0.3804", \
                        "0.1712, 0.3112, 0.6848");
                }
                rise_transition ("del_3_3") {
                    values("0.0741, 0.1349, 0.2968", \
                        "0.1237, 0.2248, 0.4946", \
                        "0.2225, 0.4045, 0.8901");
                }
                cell_fall ("del_3_3") {
                    values("0.0401, 0.0730, 0.1605", \
                        "0.0669, 0.1216, 0.2675", \
                        "0.1205, 0.2189, 0.4815");
                }
                fall_transition ("del_3_3") {
                    values("0.0481, 0.0876, 0.1927", \
                        "0.0802, 0.1459, 0.3211", \
                        "0.1444, 0.2626, 0.5778");
                }
            }
        }
    }
    cell ("imsac__fa_tg_1") {
        area : 27.1728000000;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0033000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0027000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0330, 0.0601, 0.1321", \
                        "0.0551, 0.1001, 0.2202", \
                        "0.0991, 0.1802, 0.3964");
                }
                rise_transition ("del_3_3") {
                    values("0.0429, 0.0781, 0.1718", \
                        "0.0716, 0.1301, 0.2863", \
                        "0.1288, 0.2342, 0.5154");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0422, 0.0930", \
                        "0.0387, 0.0704, 0.1549", \
                        "0.0697, 0.1267, 0.2787");
                }
                fall_transition ("del_3_3") {
                    values("0.0278, 0.0507, 0.1115", \
                        "0.0464, 0.0845, 0.1859", \
                        "0.0836, 0.1520, 0.3345");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0360, 0.0655, 0.1441", \
                        "0.0601, 0.1092, 0.2402", \
                        "0.1081, 0.1966, 0.4325");
                }
                rise_transition ("del_3_3") {
                    values("0.0468, 0.0852, 0.1874", \
                        "0.0781, 0.1420, 0.3124", \
                        "0.1405, 0.2555, 0.5622");
                }
                cell_fall ("del_3_3") {
                    values("0.0253, 0.0461, 0.1014", \
                        "0.0422, 0.0768, 0.1690", \
                        "0.0761, 0.1382, 0.3041");
                }
                fall_transition ("del_3_3") {
                    values("0.0304, 0.0553, 0.1217", \
                        "0.0506, 0.0922, 0.2028", \
                        "0.0912, 0.1658, 0.3649");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0390, 0.0710, 0.1561", \
                        "0.0651, 0.1183, 0.2603", \
                        "0.1171, 0.2129, 0.4685");
                }
                rise_transition ("del_3_3") {
                    values("0.0507, 0.0923, 0.2031", \
                        "0.0846, 0.1538, 0.3384", \
                        "0.1522, 0.2768, 0.6091");
                }
                cell_fall ("del_3_3") {
                    values("0.0274, 0.0499, 0.1099", \
                        "0.0458, 0.0832, 0.1830", \
                        "0.0824, 0.1498, 0.3294");
                }
                fall_transition ("del_3_3") {
                    values("0.0329, 0.0599, 0.1318", \
                        "0.0549, 0.0998, 0.2197", \
                        "0.0988, 0.1797, 0.3953");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "A^B^CIN";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0420, 0.0764, 0.1681", \
                        "0.0701, 0.1274, 0.2803", \
                        "0.1261, 0.2293, 0.5046");
                }
                rise_transition ("del_3_3") {
                    values("0.0546, 0.0994, 0.2187", \
                        "0.0911, 0.1656, 0.3644", \
                        "0.1639, 0.2981, 0.6559");
                }
                cell_fall ("del_3_3") {
                    values("0.0295, 0.0538, 0.1183", \
                        "0.0493, 0.0896, 0.1971", \
                        "0.0888, 0.1613, 0.3548");
                }
                fall_transition ("del_3_3") {
                    values("0.0354, 0.0645, 0.1420", \
                        "0.0591, 0.1075, 0.2366", \
                        "0.1064, 0.1935, 0.4257");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0450, 0.0819, 0.1802", \
                        "0.0751, 0.1365, 0.3003", \
                        "0.1351, 0.2457, 0.5406");
                }
                rise_transition ("del_3_3") {
                    values("0.0585, 0.1065, 0.2343", \
                        "0.0977, 0.1774, 0.3904", \
                        "0.1757, 0.3194, 0.7027");
                }
                cell_fall ("del_3_3") {
                    values("0.0316, 0.0576, 0.1268", \
                        "0.0528, 0.0960, 0.2112", \
                        "0.0951, 0.1728, 0.3801");
                }
                fall_transition ("del_3_3") {
                    values("0.0379, 0.0692, 0.1521", \
                        "0.0633, 0.1152, 0.2535", \
                        "0.1140, 0.2073, 0.4561");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0480, 0.0874, 0.1922", \
                        "0.0802, 0.1456, 0.3203", \
                        "0.1442, 0.2621, 0.5766");
                }
                rise_transition ("del_3_3") {
                    values("0.0624, 0.1136, 0.2499", \
                        "0.1042, 0.1893, 0.4165", \
                        "0.1874, 0.3406, 0.7496");
                }
                cell_fall ("del_3_3") {
                    values("0.0338, 0.0614, 0.1352", \
                        "0.0563, 0.1024, 0.2253", \
                        "0.1014, 0.1843, 0.4054");
                }
                fall_transition ("del_3_3") {
                    values("0.0405, 0.0738, 0.1622", \
                        "0.0675, 0.1229, 0.2704", \
                        "0.1216, 0.2211, 0.4866");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0510, 0.0928, 0.2042", \
                        "0.0852, 0.1547, 0.3403", \
                        "0.1532, 0.2785, 0.6127");
                }
                rise_transition ("del_3_3") {
                    values("0.0663, 0.1207, 0.2655", \
                        "0.1107, 0.2011, 0.4425", \
                        "0.1991, 0.3619, 0.7964");
                }
                cell_fall ("del_3_3") {
                    values("0.0359, 0.0653, 0.1436", \
                        "0.0598, 0.1088, 0.2394", \
                        "0.1078, 0.1958, 0.4308");
                }
                fall_transition ("del_3_3") {
                    values("0.0430, 0.0784, 0.1724", \
                        "0.0717, 0.1306, 0.2873", \
                        "0.1292, 0.2349, 0.5170");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0540, 0.0983, 0.2162", \
                        "0.0902, 0.1638, 0.3604", \
                        "0.1622, 0.2948, 0.6487");
                }
                rise_transition ("del_3_3") {
                    values("0.0702, 0.1278, 0.2812", \
                        "0.1172, 0.2129, 0.4685", \
                        "0.2108, 0.3832, 0.8433");
                }
                cell_fall ("del_3_3") {
                    values("0.0380, 0.0691, 0.1521", \
                        "0.0634, 0.1152, 0.2534", \
                        "0.1141, 0.2074, 0.4561");
                }
                fall_transition ("del_3_3") {
                    values("0.0455, 0.0830, 0.1825", \
                        "0.0760, 0.1382, 0.3042", \
                        "0.1368, 0.2488, 0.5474");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0570, 0.1037, 0.2282", \
                        "0.0952, 0.1729, 0.3804", \
                        "0.1712, 0.3112, 0.6848");
                }
                rise_transition ("del_3_3") {
                    values("0.0741, 0.1349, 0.2968", \
                        "0.1237, 0.2248, 0.4946", \
                        "0.2225, 0.4045, 0.8901");
                }
                cell_fall ("del_3_3") {
                    values("0.0401, 0.0730, 0.1605", \
                        "0.0669, 0.1216, 0.2675", \
                        "0.1205, 0.2189, 0.4815");
                }
                fall_transition ("del_3_3") {
                    values("0.0481, 0.0876, 0.1927", \
                        "0.0802, 0.1459, 0.3211", \
                        "0.1444, 0.2626, 0.5778");
                }
            }
        }
    }
    cell ("imsac__ha_1") {
        area : 17.5824000000;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0033000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("COUT") {
            direction : "output";
            function : "A&B";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0330, 0.0601, 0.1321", \
                        "0.0551, 0.1001, 0.2202", \
                        "0.0991, 0.1802, 0.3964");
                }
                rise_transition ("del_3_3") {
                    values("0.0429, 0.0781, 0.1718", \
                        "0.0716, 0.1301, 0.2863", \
                        "0.1288, 0.2342, 0.5154");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0422, 0.0930", \
                        "0.0387, 0.0704, 0.1549", \
                        "0.0697, 0.1267, 0.2787");
                }
                fall_transition ("del_3_3") {
                    values("0.0278, 0.0507, 0.1115", \
                        "0.0464, 0.0845, 0.1859", \
                        "0.0836, 0.1520, 0.3345");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0360, 0.0655, 0.1441", \
                        "0.0601, 0.1092, 0.2402", \
                        "0.1081, 0.1966, 0.4325");
                }
                rise_transition ("del_3_3") {
                    values("0.0468, 0.0852, 0.1874", \
                        "0.0781, 0.1420, 0.3124", \
                        "0.1405, 0.2555, 0.5622");
                }
                cell_fall ("del_3_3") {
                    values("0.0253, 0.0461, 0.1014", \
                        "0.0422, 0.0768, 0.1690", \
                        "0.0761, 0.1382, 0.3041");
                }
                fall_transition ("del_3_3") {
                    values("0.0304, 0.0553, 0.1217", \
                        "0.0506, 0.0922, 0.2028", \
                        "0.0912, 0.1658, 0.3649");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "A^B";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0420, 0.0764, 0.1681", \
                        "0.0701, 0.1274, 0.2803", \
                        "0.1261, 0.2293, 0.5046");
                }
                rise_transition ("del_3_3") {
                    values("0.0546, 0.0994, 0.2187", \
                        "0.0911, 0.1656, 0.3644", \
                        "0.1639, 0.2981, 0.6559");
                }
                cell_fall ("del_3_3") {
                    values("0.0295, 0.0538, 0.1183", \
                        "0.0493, 0.0896, 0.1971", \
                        "0.0888, 0.1613, 0.3548");
                }
                fall_transition ("del_3_3") {
                    values("0.0354, 0.0645, 0.1420", \
                        "0.0591, 0.1075, 0.2366", \
                        "0.1064, 0.1935, 0.4257");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0450, 0.0819, 0.1802", \
                        "0.0751, 0.1365, 0.3003", \
                        "0.1351, 0.2457, 0.5406");
                }
                rise_transition ("del_3_3") {
                    values("0.0585, 0.1065, 0.2343", \
                        "0.0977, 0.1774, 0.3904", \
                        "0.1757, 0.3194, 0.7027");
                }
                cell_fall ("del_3_3") {
                    values("0.0316, 0.0576, 0.1268", \
                        "0.0528, 0.0960, 0.2112", \
                        "0.0951, 0.1728, 0.3801");
                }
                fall_transition ("del_3_3") {
                    values("0.0379, 0.0692, 0.1521", \
                        "0.0633, 0.1152, 0.2535", \
                        "0.1140, 0.2073, 0.4561");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0480, 0.0874, 0.1922", \
                        "0.0802, 0.1456, 0.3203", \
                        "0.1442, 0.2621, 0.5766");
                }
                rise_transition ("del_3_3") {
                    values("0.0624, 0.1136, 0.2499", \
                        "0.1042, 0.1893, 0.4165", \
                        "0.1874, 0.3406, 0.7496");
                }
                cell_fall ("del_3_3") {
                    values("0.0338, 0.0614, 0.1352", \
                        "0.0563, 0.1024, 0.2253", \
                        "0.1014, 0.1843, 0.4054");
                }
                fall_transition ("del_3_3") {
                    values("0.0405, 0.0738, 0.1622", \
                        "0.0675, 0.1229, 0.2704", \
                        "0.1216, 0.2211, 0.4866");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0510, 0.0928, 0.2042", \
                        "0.0852, 0.1547, 0.3403", \
                        "0.1532, 0.2785, 0.6127");
                }
                rise_transition ("del_3_3") {
                    values("0.0663, 0.1207, 0.2655", \
                        "0.1107, 0.2011, 0.4425", \
                        "0.1991, 0.3619, 0.7964");
                }
                cell_fall ("del_3_3") {
                    values("0.0359, 0.0653, 0.1436", \
                        "0.0598, 0.1088, 0.2394", \
                        "0.1078, 0.1958, 0.4308");
                }
                fall_transition ("del_3_3") {
                    values("0.0430, 0.0784, 0.1724", \
                        "0.0717, 0.1306, 0.2873", \
                        "0.1292, 0.2349, 0.5170");
                }
            }
        }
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
