/* Test input for the Verilog writer's tests, written for them: the numbers
   are made up, not simulated. Format of the kit's Liberty files.
   imsac__fa_mirror_1's tables are imsac__inv_1's times a factor of each
   timing group, 1.1 to 1.9, so that no two groups are equal; SUM has a
   positive_unate and a negative_unate group for each input, as the kit's
   sky130_fd_sc_hd__fa_1. imsac__ha_1's are imsac__fa_mirror_1's groups of A
   and B. imsac__fa_tg_1's are imsac__fa_mirror_1's, of the same pins. */
library ("imsac__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    nom_process : 1.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPB", 1.8000000000);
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
                    values("0.0120, 0.0218, 0.0480", \
                        "0.0200, 0.0363, 0.0799", \
                        "0.0360, 0.0653, 0.1438");
                }
                rise_transition ("del_3_3") {
                    values("0.0156, 0.0283, 0.0623", \
                        "0.0260, 0.0472, 0.1038", \
                        "0.0468, 0.0849, 0.1869");
                }
                cell_fall ("del_3_3") {
                    values("0.0171, 0.0310, 0.0682", \
                        "0.0285, 0.0517, 0.1137", \
                        "0.0512, 0.0931, 0.2047");
                }
                fall_transition ("del_3_3") {
                    values("0.0205, 0.0372, 0.0818", \
                        "0.0341, 0.0620, 0.1365", \
                        "0.0614, 0.1117, 0.2456");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1568");
                }
                rise_transition ("del_3_3") {
                    values("0.0170, 0.0308, 0.0679", \
                        "0.0283, 0.0515, 0.1133", \
                        "0.0510, 0.0926, 0.2039");
                }
                cell_fall ("del_3_3") {
                    values("0.0186, 0.0338, 0.0744", \
                        "0.0311, 0.0564, 0.1241", \
                        "0.0558, 0.1015, 0.2233");
                }
                fall_transition ("del_3_3") {
                    values("0.0223, 0.0406, 0.0893", \
                        "0.0372, 0.0677, 0.1489", \
                        "0.0670, 0.1218, 0.2680");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0142, 0.0257, 0.0567", \
                        "0.0237, 0.0429, 0.0944", \
                        "0.0425, 0.0772, 0.1699");
                }
                rise_transition ("del_3_3") {
                    values("0.0185, 0.0334, 0.0736", \
                        "0.0307, 0.0558, 0.1227", \
                        "0.0553, 0.1004, 0.2209");
                }
                cell_fall ("del_3_3") {
                    values("0.0202, 0.0367, 0.0806", \
                        "0.0337, 0.0611, 0.1344", \
                        "0.0605, 0.1100, 0.2419");
                }
                fall_transition ("del_3_3") {
                    values("0.0242, 0.0439, 0.0967", \
                        "0.0403, 0.0733, 0.1613", \
                        "0.0725, 0.1320, 0.2903");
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
                    values("0.0153, 0.0277, 0.0610", \
                        "0.0255, 0.0462, 0.1016", \
                        "0.0458, 0.0832, 0.1830");
                }
                rise_transition ("del_3_3") {
                    values("0.0199, 0.0360, 0.0792", \
                        "0.0330, 0.0601, 0.1322", \
                        "0.0595, 0.1081, 0.2379");
                }
                cell_fall ("del_3_3") {
                    values("0.0217, 0.0395, 0.0868", \
                        "0.0363, 0.0658, 0.1448", \
                        "0.0651, 0.1184, 0.2605");
                }
                fall_transition ("del_3_3") {
                    values("0.0260, 0.0473, 0.1042", \
                        "0.0434, 0.0790, 0.1737", \
                        "0.0781, 0.1421, 0.3126");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0163, 0.0297, 0.0654", \
                        "0.0273, 0.0495, 0.1089", \
                        "0.0490, 0.0891, 0.1961");
                }
                rise_transition ("del_3_3") {
                    values("0.0213, 0.0386, 0.0849", \
                        "0.0354, 0.0644, 0.1416", \
                        "0.0638, 0.1158, 0.2549");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0423, 0.0930", \
                        "0.0388, 0.0705, 0.1551", \
                        "0.0698, 0.1269, 0.2792");
                }
                fall_transition ("del_3_3") {
                    values("0.0279, 0.0507, 0.1116", \
                        "0.0465, 0.0846, 0.1862", \
                        "0.0837, 0.1522, 0.3349");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0174, 0.0317, 0.0698", \
                        "0.0291, 0.0528, 0.1162", \
                        "0.0523, 0.0950, 0.2091");
                }
                rise_transition ("del_3_3") {
                    values("0.0227, 0.0411, 0.0906", \
                        "0.0378, 0.0686, 0.1510", \
                        "0.0680, 0.1235, 0.2718");
                }
                cell_fall ("del_3_3") {
                    values("0.0248, 0.0451, 0.0992", \
                        "0.0414, 0.0752, 0.1654", \
                        "0.0744, 0.1354, 0.2978");
                }
                fall_transition ("del_3_3") {
                    values("0.0298, 0.0541, 0.1190", \
                        "0.0496, 0.0902, 0.1986", \
                        "0.0893, 0.1624, 0.3573");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0185, 0.0337, 0.0741", \
                        "0.0309, 0.0561, 0.1234", \
                        "0.0556, 0.1010, 0.2222");
                }
                rise_transition ("del_3_3") {
                    values("0.0241, 0.0437, 0.0962", \
                        "0.0401, 0.0729, 0.1605", \
                        "0.0723, 0.1312, 0.2888");
                }
                cell_fall ("del_3_3") {
                    values("0.0263, 0.0479, 0.1054", \
                        "0.0440, 0.0799, 0.1758", \
                        "0.0790, 0.1438, 0.3164");
                }
                fall_transition ("del_3_3") {
                    values("0.0316, 0.0575, 0.1265", \
                        "0.0527, 0.0959, 0.2110", \
                        "0.0949, 0.1726, 0.3796");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0196, 0.0356, 0.0785", \
                        "0.0328, 0.0594, 0.1307", \
                        "0.0589, 0.1069, 0.2353");
                }
                rise_transition ("del_3_3") {
                    values("0.0256, 0.0463, 0.1019", \
                        "0.0425, 0.0772, 0.1699", \
                        "0.0765, 0.1390, 0.3058");
                }
                cell_fall ("del_3_3") {
                    values("0.0279, 0.0508, 0.1116", \
                        "0.0466, 0.0846, 0.1861", \
                        "0.0837, 0.1523, 0.3350");
                }
                fall_transition ("del_3_3") {
                    values("0.0335, 0.0608, 0.1339", \
                        "0.0558, 0.1015, 0.2234", \
                        "0.1004, 0.1827, 0.4019");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0207, 0.0376, 0.0828", \
                        "0.0346, 0.0627, 0.1379", \
                        "0.0621, 0.1129, 0.2483");
                }
                rise_transition ("del_3_3") {
                    values("0.0270, 0.0488, 0.1075", \
                        "0.0448, 0.0815, 0.1794", \
                        "0.0808, 0.1467, 0.3228");
                }
                cell_fall ("del_3_3") {
                    values("0.0294, 0.0536, 0.1178", \
                        "0.0492, 0.0893, 0.1965", \
                        "0.0883, 0.1607, 0.3536");
                }
                fall_transition ("del_3_3") {
                    values("0.0353, 0.0642, 0.1414", \
                        "0.0589, 0.1072, 0.2358", \
                        "0.1060, 0.1928, 0.4243");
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
                    values("0.0120, 0.0218, 0.0480", \
                        "0.0200, 0.0363, 0.0799", \
                        "0.0360, 0.0653, 0.1438");
                }
                rise_transition ("del_3_3") {
                    values("0.0156, 0.0283, 0.0623", \
                        "0.0260, 0.0472, 0.1038", \
                        "0.0468, 0.0849, 0.1869");
                }
                cell_fall ("del_3_3") {
                    values("0.0171, 0.0310, 0.0682", \
                        "0.0285, 0.0517, 0.1137", \
                        "0.0512, 0.0931, 0.2047");
                }
                fall_transition ("del_3_3") {
                    values("0.0205, 0.0372, 0.0818", \
                        "0.0341, 0.0620, 0.1365", \
                        "0.0614, 0.1117, 0.2456");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1568");
                }
                rise_transition ("del_3_3") {
                    values("0.0170, 0.0308, 0.0679", \
                        "0.0283, 0.0515, 0.1133", \
                        "0.0510, 0.0926, 0.2039");
                }
                cell_fall ("del_3_3") {
                    values("0.0186, 0.0338, 0.0744", \
                        "0.0311, 0.0564, 0.1241", \
                        "0.0558, 0.1015, 0.2233");
                }
                fall_transition ("del_3_3") {
                    values("0.0223, 0.0406, 0.0893", \
                        "0.0372, 0.0677, 0.1489", \
                        "0.0670, 0.1218, 0.2680");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0142, 0.0257, 0.0567", \
                        "0.0237, 0.0429, 0.0944", \
                        "0.0425, 0.0772, 0.1699");
                }
                rise_transition ("del_3_3") {
                    values("0.0185, 0.0334, 0.0736", \
                        "0.0307, 0.0558, 0.1227", \
                        "0.0553, 0.1004, 0.2209");
                }
                cell_fall ("del_3_3") {
                    values("0.0202, 0.0367, 0.0806", \
                        "0.0337, 0.0611, 0.1344", \
                        "0.0605, 0.1100, 0.2419");
                }
                fall_transition ("del_3_3") {
                    values("0.0242, 0.0439, 0.0967", \
                        "0.0403, 0.0733, 0.1613", \
                        "0.0725, 0.1320, 0.2903");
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
                    values("0.0153, 0.0277, 0.0610", \
                        "0.0255, 0.0462, 0.1016", \
                        "0.0458, 0.0832, 0.1830");
                }
                rise_transition ("del_3_3") {
                    values("0.0199, 0.0360, 0.0792", \
                        "0.0330, 0.0601, 0.1322", \
                        "0.0595, 0.1081, 0.2379");
                }
                cell_fall ("del_3_3") {
                    values("0.0217, 0.0395, 0.0868", \
                        "0.0363, 0.0658, 0.1448", \
                        "0.0651, 0.1184, 0.2605");
                }
                fall_transition ("del_3_3") {
                    values("0.0260, 0.0473, 0.1042", \
                        "0.0434, 0.0790, 0.1737", \
                        "0.0781, 0.1421, 0.3126");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0163, 0.0297, 0.0654", \
                        "0.0273, 0.0495, 0.1089", \
                        "0.0490, 0.0891, 0.1961");
                }
                rise_transition ("del_3_3") {
                    values("0.0213, 0.0386, 0.0849", \
                        "0.0354, 0.0644, 0.1416", \
                        "0.0638, 0.1158, 0.2549");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0423, 0.0930", \
                        "0.0388, 0.0705, 0.1551", \
                        "0.0698, 0.1269, 0.2792");
                }
                fall_transition ("del_3_3") {
                    values("0.0279, 0.0507, 0.1116", \
                        "0.0465, 0.0846, 0.1862", \
                        "0.0837, 0.1522, 0.3349");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0174, 0.0317, 0.0698", \
                        "0.0291, 0.0528, 0.1162", \
                        "0.0523, 0.0950, 0.2091");
                }
                rise_transition ("del_3_3") {
                    values("0.0227, 0.0411, 0.0906", \
                        "0.0378, 0.0686, 0.1510", \
                        "0.0680, 0.1235, 0.2718");
                }
                cell_fall ("del_3_3") {
                    values("0.0248, 0.0451, 0.0992", \
                        "0.0414, 0.0752, 0.1654", \
                        "0.0744, 0.1354, 0.2978");
                }
                fall_transition ("del_3_3") {
                    values("0.0298, 0.0541, 0.1190", \
                        "0.0496, 0.0902, 0.1986", \
                        "0.0893, 0.1624, 0.3573");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0185, 0.0337, 0.0741", \
                        "0.0309, 0.0561, 0.1234", \
                        "0.0556, 0.1010, 0.2222");
                }
                rise_transition ("del_3_3") {
                    values("0.0241, 0.0437, 0.0962", \
                        "0.0401, 0.0729, 0.1605", \
                        "0.0723, 0.1312, 0.2888");
                }
                cell_fall ("del_3_3") {
                    values("0.0263, 0.0479, 0.1054", \
                        "0.0440, 0.0799, 0.1758", \
                        "0.0790, 0.1438, 0.3164");
                }
                fall_transition ("del_3_3") {
                    values("0.0316, 0.0575, 0.1265", \
                        "0.0527, 0.0959, 0.2110", \
                        "0.0949, 0.1726, 0.3796");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0196, 0.0356, 0.0785", \
                        "0.0328, 0.0594, 0.1307", \
                        "0.0589, 0.1069, 0.2353");
                }
                rise_transition ("del_3_3") {
                    values("0.0256, 0.0463, 0.1019", \
                        "0.0425, 0.0772, 0.1699", \
                        "0.0765, 0.1390, 0.3058");
                }
                cell_fall ("del_3_3") {
                    values("0.0279, 0.0508, 0.1116", \
                        "0.0466, 0.0846, 0.1861", \
                        "0.0837, 0.1523, 0.3350");
                }
                fall_transition ("del_3_3") {
                    values("0.0335, 0.0608, 0.1339", \
                        "0.0558, 0.1015, 0.2234", \
                        "0.1004, 0.1827, 0.4019");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0207, 0.0376, 0.0828", \
                        "0.0346, 0.0627, 0.1379", \
                        "0.0621, 0.1129, 0.2483");
                }
                rise_transition ("del_3_3") {
                    values("0.0270, 0.0488, 0.1075", \
                        "0.0448, 0.0815, 0.1794", \
                        "0.0808, 0.1467, 0.3228");
                }
                cell_fall ("del_3_3") {
                    values("0.0294, 0.0536, 0.1178", \
                        "0.0492, 0.0893, 0.1965", \
                        "0.0883, 0.1607, 0.3536");
                }
                fall_transition ("del_3_3") {
                    values("0.0353, 0.0642, 0.1414", \
                        "0.0589, 0.1072, 0.2358", \
                        "0.1060, 0.1928, 0.4243");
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
                    values("0.0120, 0.0218, 0.0480", \
                        "0.0200, 0.0363, 0.0799", \
                        "0.0360, 0.0653, 0.1438");
                }
                rise_transition ("del_3_3") {
                    values("0.0156, 0.0283, 0.0623", \
                        "0.0260, 0.0472, 0.1038", \
                        "0.0468, 0.0849, 0.1869");
                }
                cell_fall ("del_3_3") {
                    values("0.0171, 0.0310, 0.0682", \
                        "0.0285, 0.0517, 0.1137", \
                        "0.0512, 0.0931, 0.2047");
                }
                fall_transition ("del_3_3") {
                    values("0.0205, 0.0372, 0.0818", \
                        "0.0341, 0.0620, 0.1365", \
                        "0.0614, 0.1117, 0.2456");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1568");
                }
                rise_transition ("del_3_3") {
                    values("0.0170, 0.0308, 0.0679", \
                        "0.0283, 0.0515, 0.1133", \
                        "0.0510, 0.0926, 0.2039");
                }
                cell_fall ("del_3_3") {
                    values("0.0186, 0.0338, 0.0744", \
                        "0.0311, 0.0564, 0.1241", \
                        "0.0558, 0.1015, 0.2233");
                }
                fall_transition ("del_3_3") {
                    values("0.0223, 0.0406, 0.0893", \
                        "0.0372, 0.0677, 0.1489", \
                        "0.0670, 0.1218, 0.2680");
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
                    values("0.0153, 0.0277, 0.0610", \
                        "0.0255, 0.0462, 0.1016", \
                        "0.0458, 0.0832, 0.1830");
                }
                rise_transition ("del_3_3") {
                    values("0.0199, 0.0360, 0.0792", \
                        "0.0330, 0.0601, 0.1322", \
                        "0.0595, 0.1081, 0.2379");
                }
                cell_fall ("del_3_3") {
                    values("0.0217, 0.0395, 0.0868", \
                        "0.0363, 0.0658, 0.1448", \
                        "0.0651, 0.1184, 0.2605");
                }
                fall_transition ("del_3_3") {
                    values("0.0260, 0.0473, 0.1042", \
                        "0.0434, 0.0790, 0.1737", \
                        "0.0781, 0.1421, 0.3126");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0163, 0.0297, 0.0654", \
                        "0.0273, 0.0495, 0.1089", \
                        "0.0490, 0.0891, 0.1961");
                }
                rise_transition ("del_3_3") {
                    values("0.0213, 0.0386, 0.0849", \
                        "0.0354, 0.0644, 0.1416", \
                        "0.0638, 0.1158, 0.2549");
                }
                cell_fall ("del_3_3") {
                    values("0.0232, 0.0423, 0.0930", \
                        "0.0388, 0.0705, 0.1551", \
                        "0.0698, 0.1269, 0.2792");
                }
                fall_transition ("del_3_3") {
                    values("0.0279, 0.0507, 0.1116", \
                        "0.0465, 0.0846, 0.1862", \
                        "0.0837, 0.1522, 0.3349");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0174, 0.0317, 0.0698", \
                        "0.0291, 0.0528, 0.1162", \
                        "0.0523, 0.0950, 0.2091");
                }
                rise_transition ("del_3_3") {
                    values("0.0227, 0.0411, 0.0906", \
                        "0.0378, 0.0686, 0.1510", \
                        "0.0680, 0.1235, 0.2718");
                }
                cell_fall ("del_3_3") {
                    values("0.0248, 0.0451, 0.0992", \
                        "0.0414, 0.0752, 0.1654", \
                        "0.0744, 0.1354, 0.2978");
                }
                fall_transition ("del_3_3") {
                    values("0.0298, 0.0541, 0.1190", \
                        "0.0496, 0.0902, 0.1986", \
                        "0.0893, 0.1624, 0.3573");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0185, 0.0337, 0.0741", \
                        "0.0309, 0.0561, 0.1234", \
                        "0.0556, 0.1010, 0.2222");
                }
                rise_transition ("del_3_3") {
                    values("0.0241, 0.0437, 0.0962", \
                        "0.0401, 0.0729, 0.1605", \
                        "0.0723, 0.1312, 0.2888");
                }
                cell_fall ("del_3_3") {
                    values("0.0263, 0.0479, 0.1054", \
                        "0.0440, 0.0799, 0.1758", \
                        "0.0790, 0.1438, 0.3164");
                }
                fall_transition ("del_3_3") {
                    values("0.0316, 0.0575, 0.1265", \
                        "0.0527, 0.0959, 0.2110", \
                        "0.0949, 0.1726, 0.3796");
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
                    values("0.0109, 0.0198, 0.0436", \
                        "0.0182, 0.0330, 0.0726", \
                        "0.0327, 0.0594, 0.1307");
                }
                rise_transition ("del_3_3") {
                    values("0.0142, 0.0257, 0.0566", \
                        "0.0236, 0.0429, 0.0944", \
                        "0.0425, 0.0772, 0.1699");
                }
                cell_fall ("del_3_3") {
                    values("0.0155, 0.0282, 0.0620", \
                        "0.0259, 0.0470, 0.1034", \
                        "0.0465, 0.0846, 0.1861");
                }
                fall_transition ("del_3_3") {
                    values("0.0186, 0.0338, 0.0744", \
                        "0.0310, 0.0564, 0.1241", \
                        "0.0558, 0.1015, 0.2233");
                }
            }
        }
    }
}
