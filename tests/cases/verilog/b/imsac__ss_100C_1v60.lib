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
                    values("0.0091, 0.0165, 0.0363", \
                        "0.0152, 0.0275, 0.0605", \
                        "0.0273, 0.0495, 0.1089");
                }
                rise_transition ("del_3_3") {
                    values("0.0118, 0.0215, 0.0472", \
                        "0.0197, 0.0358, 0.0786", \
                        "0.0354, 0.0644, 0.1416");
                }
                cell_fall ("del_3_3") {
                    values("0.0106, 0.0191, 0.0421", \
                        "0.0176, 0.0319, 0.0702", \
                        "0.0316, 0.0574, 0.1263");
                }
                fall_transition ("del_3_3") {
                    values("0.0127, 0.0230, 0.0505", \
                        "0.0210, 0.0383, 0.0843", \
                        "0.0380, 0.0689, 0.1516");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0100, 0.0180, 0.0396", \
                        "0.0166, 0.0300, 0.0660", \
                        "0.0298, 0.0540, 0.1188");
                }
                rise_transition ("del_3_3") {
                    values("0.0128, 0.0234, 0.0515", \
                        "0.0215, 0.0390, 0.0858", \
                        "0.0386, 0.0702, 0.1544");
                }
                cell_fall ("del_3_3") {
                    values("0.0115, 0.0209, 0.0460", \
                        "0.0192, 0.0348, 0.0766", \
                        "0.0344, 0.0626, 0.1378");
                }
                fall_transition ("del_3_3") {
                    values("0.0138, 0.0251, 0.0551", \
                        "0.0229, 0.0418, 0.0919", \
                        "0.0414, 0.0751, 0.1654");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0108, 0.0195, 0.0429", \
                        "0.0179, 0.0325, 0.0715", \
                        "0.0322, 0.0585, 0.1287");
                }
                rise_transition ("del_3_3") {
                    values("0.0139, 0.0254, 0.0558", \
                        "0.0233, 0.0423, 0.0929", \
                        "0.0419, 0.0761, 0.1673");
                }
                cell_fall ("del_3_3") {
                    values("0.0125, 0.0226, 0.0498", \
                        "0.0208, 0.0377, 0.0829", \
                        "0.0373, 0.0679, 0.1492");
                }
                fall_transition ("del_3_3") {
                    values("0.0149, 0.0272, 0.0597", \
                        "0.0248, 0.0452, 0.0996", \
                        "0.0449, 0.0814, 0.1791");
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
                    values("0.0116, 0.0210, 0.0462", \
                        "0.0193, 0.0350, 0.0770", \
                        "0.0347, 0.0630, 0.1386");
                }
                rise_transition ("del_3_3") {
                    values("0.0150, 0.0273, 0.0601", \
                        "0.0251, 0.0455, 0.1001", \
                        "0.0451, 0.0819, 0.1802");
                }
                cell_fall ("del_3_3") {
                    values("0.0134, 0.0244, 0.0536", \
                        "0.0224, 0.0406, 0.0893", \
                        "0.0402, 0.0731, 0.1607");
                }
                fall_transition ("del_3_3") {
                    values("0.0161, 0.0293, 0.0643", \
                        "0.0267, 0.0487, 0.1072", \
                        "0.0483, 0.0876, 0.1929");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0124, 0.0225, 0.0495", \
                        "0.0207, 0.0375, 0.0825", \
                        "0.0372, 0.0675, 0.1485");
                }
                rise_transition ("del_3_3") {
                    values("0.0160, 0.0292, 0.0644", \
                        "0.0268, 0.0488, 0.1072", \
                        "0.0483, 0.0878, 0.1930");
                }
                cell_fall ("del_3_3") {
                    values("0.0144, 0.0261, 0.0575", \
                        "0.0240, 0.0435, 0.0957", \
                        "0.0430, 0.0783, 0.1722");
                }
                fall_transition ("del_3_3") {
                    values("0.0173, 0.0313, 0.0689", \
                        "0.0286, 0.0522, 0.1149", \
                        "0.0518, 0.0939, 0.2067");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0133, 0.0240, 0.0528", \
                        "0.0221, 0.0400, 0.0880", \
                        "0.0397, 0.0720, 0.1584");
                }
                rise_transition ("del_3_3") {
                    values("0.0171, 0.0312, 0.0686", \
                        "0.0286, 0.0520, 0.1144", \
                        "0.0515, 0.0936, 0.2059");
                }
                cell_fall ("del_3_3") {
                    values("0.0154, 0.0278, 0.0613", \
                        "0.0256, 0.0464, 0.1021", \
                        "0.0459, 0.0835, 0.1837");
                }
                fall_transition ("del_3_3") {
                    values("0.0184, 0.0334, 0.0734", \
                        "0.0306, 0.0557, 0.1226", \
                        "0.0552, 0.1002, 0.2205");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0141, 0.0255, 0.0561", \
                        "0.0235, 0.0425, 0.0935", \
                        "0.0422, 0.0765, 0.1683");
                }
                rise_transition ("del_3_3") {
                    values("0.0182, 0.0331, 0.0729", \
                        "0.0304, 0.0553, 0.1215", \
                        "0.0547, 0.0994, 0.2188");
                }
                cell_fall ("del_3_3") {
                    values("0.0163, 0.0296, 0.0651", \
                        "0.0272, 0.0493, 0.1085", \
                        "0.0488, 0.0887, 0.1952");
                }
                fall_transition ("del_3_3") {
                    values("0.0195, 0.0355, 0.0780", \
                        "0.0325, 0.0592, 0.1302", \
                        "0.0587, 0.1064, 0.2343");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0149, 0.0270, 0.0594", \
                        "0.0248, 0.0450, 0.0990", \
                        "0.0446, 0.0810, 0.1782");
                }
                rise_transition ("del_3_3") {
                    values("0.0193, 0.0351, 0.0772", \
                        "0.0322, 0.0585, 0.1287", \
                        "0.0580, 0.1053, 0.2317");
                }
                cell_fall ("del_3_3") {
                    values("0.0173, 0.0313, 0.0689", \
                        "0.0288, 0.0522, 0.1148", \
                        "0.0517, 0.0940, 0.2066");
                }
                fall_transition ("del_3_3") {
                    values("0.0207, 0.0376, 0.0826", \
                        "0.0344, 0.0626, 0.1379", \
                        "0.0621, 0.1127, 0.2480");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0158, 0.0285, 0.0627", \
                        "0.0262, 0.0475, 0.1045", \
                        "0.0471, 0.0855, 0.1881");
                }
                rise_transition ("del_3_3") {
                    values("0.0203, 0.0370, 0.0815", \
                        "0.0340, 0.0617, 0.1358", \
                        "0.0612, 0.1111, 0.2445");
                }
                cell_fall ("del_3_3") {
                    values("0.0182, 0.0331, 0.0728", \
                        "0.0304, 0.0551, 0.1212", \
                        "0.0545, 0.0992, 0.2181");
                }
                fall_transition ("del_3_3") {
                    values("0.0218, 0.0397, 0.0872", \
                        "0.0363, 0.0661, 0.1455", \
                        "0.0655, 0.1189, 0.2618");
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
                    values("0.0091, 0.0165, 0.0363", \
                        "0.0152, 0.0275, 0.0605", \
                        "0.0273, 0.0495, 0.1089");
                }
                rise_transition ("del_3_3") {
                    values("0.0118, 0.0215, 0.0472", \
                        "0.0197, 0.0358, 0.0786", \
                        "0.0354, 0.0644, 0.1416");
                }
                cell_fall ("del_3_3") {
                    values("0.0106, 0.0191, 0.0421", \
                        "0.0176, 0.0319, 0.0702", \
                        "0.0316, 0.0574, 0.1263");
                }
                fall_transition ("del_3_3") {
                    values("0.0127, 0.0230, 0.0505", \
                        "0.0210, 0.0383, 0.0843", \
                        "0.0380, 0.0689, 0.1516");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0100, 0.0180, 0.0396", \
                        "0.0166, 0.0300, 0.0660", \
                        "0.0298, 0.0540, 0.1188");
                }
                rise_transition ("del_3_3") {
                    values("0.0128, 0.0234, 0.0515", \
                        "0.0215, 0.0390, 0.0858", \
                        "0.0386, 0.0702, 0.1544");
                }
                cell_fall ("del_3_3") {
                    values("0.0115, 0.0209, 0.0460", \
                        "0.0192, 0.0348, 0.0766", \
                        "0.0344, 0.0626, 0.1378");
                }
                fall_transition ("del_3_3") {
                    values("0.0138, 0.0251, 0.0551", \
                        "0.0229, 0.0418, 0.0919", \
                        "0.0414, 0.0751, 0.1654");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0108, 0.0195, 0.0429", \
                        "0.0179, 0.0325, 0.0715", \
                        "0.0322, 0.0585, 0.1287");
                }
                rise_transition ("del_3_3") {
                    values("0.0139, 0.0254, 0.0558", \
                        "0.0233, 0.0423, 0.0929", \
                        "0.0419, 0.0761, 0.1673");
                }
                cell_fall ("del_3_3") {
                    values("0.0125, 0.0226, 0.0498", \
                        "0.0208, 0.0377, 0.0829", \
                        "0.0373, 0.0679, 0.1492");
                }
                fall_transition ("del_3_3") {
                    values("0.0149, 0.0272, 0.0597", \
                        "0.0248, 0.0452, 0.0996", \
                        "0.0449, 0.0814, 0.1791");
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
                    values("0.0116, 0.0210, 0.0462", \
                        "0.0193, 0.0350, 0.0770", \
                        "0.0347, 0.0630, 0.1386");
                }
                rise_transition ("del_3_3") {
                    values("0.0150, 0.0273, 0.0601", \
                        "0.0251, 0.0455, 0.1001", \
                        "0.0451, 0.0819, 0.1802");
                }
                cell_fall ("del_3_3") {
                    values("0.0134, 0.0244, 0.0536", \
                        "0.0224, 0.0406, 0.0893", \
                        "0.0402, 0.0731, 0.1607");
                }
                fall_transition ("del_3_3") {
                    values("0.0161, 0.0293, 0.0643", \
                        "0.0267, 0.0487, 0.1072", \
                        "0.0483, 0.0876, 0.1929");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0124, 0.0225, 0.0495", \
                        "0.0207, 0.0375, 0.0825", \
                        "0.0372, 0.0675, 0.1485");
                }
                rise_transition ("del_3_3") {
                    values("0.0160, 0.0292, 0.0644", \
                        "0.0268, 0.0488, 0.1072", \
                        "0.0483, 0.0878, 0.1930");
                }
                cell_fall ("del_3_3") {
                    values("0.0144, 0.0261, 0.0575", \
                        "0.0240, 0.0435, 0.0957", \
                        "0.0430, 0.0783, 0.1722");
                }
                fall_transition ("del_3_3") {
                    values("0.0173, 0.0313, 0.0689", \
                        "0.0286, 0.0522, 0.1149", \
                        "0.0518, 0.0939, 0.2067");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0133, 0.0240, 0.0528", \
                        "0.0221, 0.0400, 0.0880", \
                        "0.0397, 0.0720, 0.1584");
                }
                rise_transition ("del_3_3") {
                    values("0.0171, 0.0312, 0.0686", \
                        "0.0286, 0.0520, 0.1144", \
                        "0.0515, 0.0936, 0.2059");
                }
                cell_fall ("del_3_3") {
                    values("0.0154, 0.0278, 0.0613", \
                        "0.0256, 0.0464, 0.1021", \
                        "0.0459, 0.0835, 0.1837");
                }
                fall_transition ("del_3_3") {
                    values("0.0184, 0.0334, 0.0734", \
                        "0.0306, 0.0557, 0.1226", \
                        "0.0552, 0.1002, 0.2205");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0141, 0.0255, 0.0561", \
                        "0.0235, 0.0425, 0.0935", \
                        "0.0422, 0.0765, 0.1683");
                }
                rise_transition ("del_3_3") {
                    values("0.0182, 0.0331, 0.0729", \
                        "0.0304, 0.0553, 0.1215", \
                        "0.0547, 0.0994, 0.2188");
                }
                cell_fall ("del_3_3") {
                    values("0.0163, 0.0296, 0.0651", \
                        "0.0272, 0.0493, 0.1085", \
                        "0.0488, 0.0887, 0.1952");
                }
                fall_transition ("del_3_3") {
                    values("0.0195, 0.0355, 0.0780", \
                        "0.0325, 0.0592, 0.1302", \
                        "0.0587, 0.1064, 0.2343");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0149, 0.0270, 0.0594", \
                        "0.0248, 0.0450, 0.0990", \
                        "0.0446, 0.0810, 0.1782");
                }
                rise_transition ("del_3_3") {
                    values("0.0193, 0.0351, 0.0772", \
                        "0.0322, 0.0585, 0.1287", \
                        "0.0580, 0.1053, 0.2317");
                }
                cell_fall ("del_3_3") {
                    values("0.0173, 0.0313, 0.0689", \
                        "0.0288, 0.0522, 0.1148", \
                        "0.0517, 0.0940, 0.2066");
                }
                fall_transition ("del_3_3") {
                    values("0.0207, 0.0376, 0.0826", \
                        "0.0344, 0.0626, 0.1379", \
                        "0.0621, 0.1127, 0.2480");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0158, 0.0285, 0.0627", \
                        "0.0262, 0.0475, 0.1045", \
                        "0.0471, 0.0855, 0.1881");
                }
                rise_transition ("del_3_3") {
                    values("0.0203, 0.0370, 0.0815", \
                        "0.0340, 0.0617, 0.1358", \
                        "0.0612, 0.1111, 0.2445");
                }
                cell_fall ("del_3_3") {
                    values("0.0182, 0.0331, 0.0728", \
                        "0.0304, 0.0551, 0.1212", \
                        "0.0545, 0.0992, 0.2181");
                }
                fall_transition ("del_3_3") {
                    values("0.0218, 0.0397, 0.0872", \
                        "0.0363, 0.0661, 0.1455", \
                        "0.0655, 0.1189, 0.2618");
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
                    values("0.0091, 0.0165, 0.0363", \
                        "0.0152, 0.0275, 0.0605", \
                        "0.0273, 0.0495, 0.1089");
                }
                rise_transition ("del_3_3") {
                    values("0.0118, 0.0215, 0.0472", \
                        "0.0197, 0.0358, 0.0786", \
                        "0.0354, 0.0644, 0.1416");
                }
                cell_fall ("del_3_3") {
                    values("0.0106, 0.0191, 0.0421", \
                        "0.0176, 0.0319, 0.0702", \
                        "0.0316, 0.0574, 0.1263");
                }
                fall_transition ("del_3_3") {
                    values("0.0127, 0.0230, 0.0505", \
                        "0.0210, 0.0383, 0.0843", \
                        "0.0380, 0.0689, 0.1516");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0100, 0.0180, 0.0396", \
                        "0.0166, 0.0300, 0.0660", \
                        "0.0298, 0.0540, 0.1188");
                }
                rise_transition ("del_3_3") {
                    values("0.0128, 0.0234, 0.0515", \
                        "0.0215, 0.0390, 0.0858", \
                        "0.0386, 0.0702, 0.1544");
                }
                cell_fall ("del_3_3") {
                    values("0.0115, 0.0209, 0.0460", \
                        "0.0192, 0.0348, 0.0766", \
                        "0.0344, 0.0626, 0.1378");
                }
                fall_transition ("del_3_3") {
                    values("0.0138, 0.0251, 0.0551", \
                        "0.0229, 0.0418, 0.0919", \
                        "0.0414, 0.0751, 0.1654");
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
                    values("0.0116, 0.0210, 0.0462", \
                        "0.0193, 0.0350, 0.0770", \
                        "0.0347, 0.0630, 0.1386");
                }
                rise_transition ("del_3_3") {
                    values("0.0150, 0.0273, 0.0601", \
                        "0.0251, 0.0455, 0.1001", \
                        "0.0451, 0.0819, 0.1802");
                }
                cell_fall ("del_3_3") {
                    values("0.0134, 0.0244, 0.0536", \
                        "0.0224, 0.0406, 0.0893", \
                        "0.0402, 0.0731, 0.1607");
                }
                fall_transition ("del_3_3") {
                    values("0.0161, 0.0293, 0.0643", \
                        "0.0267, 0.0487, 0.1072", \
                        "0.0483, 0.0876, 0.1929");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0124, 0.0225, 0.0495", \
                        "0.0207, 0.0375, 0.0825", \
                        "0.0372, 0.0675, 0.1485");
                }
                rise_transition ("del_3_3") {
                    values("0.0160, 0.0292, 0.0644", \
                        "0.0268, 0.0488, 0.1072", \
                        "0.0483, 0.0878, 0.1930");
                }
                cell_fall ("del_3_3") {
                    values("0.0144, 0.0261, 0.0575", \
                        "0.0240, 0.0435, 0.0957", \
                        "0.0430, 0.0783, 0.1722");
                }
                fall_transition ("del_3_3") {
                    values("0.0173, 0.0313, 0.0689", \
                        "0.0286, 0.0522, 0.1149", \
                        "0.0518, 0.0939, 0.2067");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0133, 0.0240, 0.0528", \
                        "0.0221, 0.0400, 0.0880", \
                        "0.0397, 0.0720, 0.1584");
                }
                rise_transition ("del_3_3") {
                    values("0.0171, 0.0312, 0.0686", \
                        "0.0286, 0.0520, 0.1144", \
                        "0.0515, 0.0936, 0.2059");
                }
                cell_fall ("del_3_3") {
                    values("0.0154, 0.0278, 0.0613", \
                        "0.0256, 0.0464, 0.1021", \
                        "0.0459, 0.0835, 0.1837");
                }
                fall_transition ("del_3_3") {
                    values("0.0184, 0.0334, 0.0734", \
                        "0.0306, 0.0557, 0.1226", \
                        "0.0552, 0.1002, 0.2205");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0141, 0.0255, 0.0561", \
                        "0.0235, 0.0425, 0.0935", \
                        "0.0422, 0.0765, 0.1683");
                }
                rise_transition ("del_3_3") {
                    values("0.0182, 0.0331, 0.0729", \
                        "0.0304, 0.0553, 0.1215", \
                        "0.0547, 0.0994, 0.2188");
                }
                cell_fall ("del_3_3") {
                    values("0.0163, 0.0296, 0.0651", \
                        "0.0272, 0.0493, 0.1085", \
                        "0.0488, 0.0887, 0.1952");
                }
                fall_transition ("del_3_3") {
                    values("0.0195, 0.0355, 0.0780", \
                        "0.0325, 0.0592, 0.1302", \
                        "0.0587, 0.1064, 0.2343");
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
                    values("0.0083, 0.0150, 0.0330", \
                        "0.0138, 0.0250, 0.0550", \
                        "0.0248, 0.0450, 0.0990");
                }
                rise_transition ("del_3_3") {
                    values("0.0107, 0.0195, 0.0429", \
                        "0.0179, 0.0325, 0.0715", \
                        "0.0322, 0.0585, 0.1287");
                }
                cell_fall ("del_3_3") {
                    values("0.0096, 0.0174, 0.0383", \
                        "0.0160, 0.0290, 0.0638", \
                        "0.0287, 0.0522, 0.1148");
                }
                fall_transition ("del_3_3") {
                    values("0.0115, 0.0209, 0.0459", \
                        "0.0191, 0.0348, 0.0766", \
                        "0.0345, 0.0626, 0.1378");
                }
            }
        }
    }
}
