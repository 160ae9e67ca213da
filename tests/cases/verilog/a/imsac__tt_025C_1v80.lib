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
                    values("0.0189, 0.0343, 0.0755", \
                        "0.0315, 0.0572, 0.1258", \
                        "0.0566, 0.1030, 0.2265");
                }
                rise_transition ("del_3_3") {
                    values("0.0245, 0.0447, 0.0981", \
                        "0.0409, 0.0744, 0.1636", \
                        "0.0736, 0.1339, 0.2945");
                }
                cell_fall ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1569");
                }
                fall_transition ("del_3_3") {
                    values("0.0157, 0.0285, 0.0627", \
                        "0.0262, 0.0475, 0.1045", \
                        "0.0471, 0.0856, 0.1882");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0206, 0.0374, 0.0823", \
                        "0.0343, 0.0624, 0.1373", \
                        "0.0618, 0.1123, 0.2471");
                }
                rise_transition ("del_3_3") {
                    values("0.0268, 0.0487, 0.1070", \
                        "0.0446, 0.0811, 0.1784", \
                        "0.0803, 0.1460, 0.3212");
                }
                cell_fall ("del_3_3") {
                    values("0.0143, 0.0259, 0.0570", \
                        "0.0238, 0.0432, 0.0950", \
                        "0.0427, 0.0778, 0.1711");
                }
                fall_transition ("del_3_3") {
                    values("0.0172, 0.0311, 0.0684", \
                        "0.0286, 0.0518, 0.1140", \
                        "0.0514, 0.0934, 0.2053");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0224, 0.0406, 0.0892", \
                        "0.0372, 0.0676, 0.1487", \
                        "0.0669, 0.1217, 0.2677");
                }
                rise_transition ("del_3_3") {
                    values("0.0290, 0.0528, 0.1160", \
                        "0.0484, 0.0879, 0.1933", \
                        "0.0870, 0.1582, 0.3480");
                }
                cell_fall ("del_3_3") {
                    values("0.0155, 0.0281, 0.0618", \
                        "0.0257, 0.0468, 0.1030", \
                        "0.0463, 0.0842, 0.1854");
                }
                fall_transition ("del_3_3") {
                    values("0.0186, 0.0337, 0.0741", \
                        "0.0309, 0.0562, 0.1235", \
                        "0.0556, 0.1011, 0.2224");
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
                    values("0.0241, 0.0437, 0.0960", \
                        "0.0400, 0.0728, 0.1602", \
                        "0.0721, 0.1310, 0.2883");
                }
                rise_transition ("del_3_3") {
                    values("0.0312, 0.0568, 0.1249", \
                        "0.0521, 0.0946, 0.2082", \
                        "0.0937, 0.1704, 0.3748");
                }
                cell_fall ("del_3_3") {
                    values("0.0167, 0.0302, 0.0665", \
                        "0.0277, 0.0504, 0.1109", \
                        "0.0498, 0.0907, 0.1996");
                }
                fall_transition ("del_3_3") {
                    values("0.0200, 0.0363, 0.0798", \
                        "0.0333, 0.0605, 0.1330", \
                        "0.0599, 0.1089, 0.2395");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0258, 0.0468, 0.1029", \
                        "0.0429, 0.0780, 0.1716", \
                        "0.0772, 0.1404, 0.3089");
                }
                rise_transition ("del_3_3") {
                    values("0.0335, 0.0609, 0.1338", \
                        "0.0558, 0.1014, 0.2230", \
                        "0.1003, 0.1825, 0.4015");
                }
                cell_fall ("del_3_3") {
                    values("0.0179, 0.0324, 0.0713", \
                        "0.0297, 0.0540, 0.1188", \
                        "0.0534, 0.0972, 0.2139");
                }
                fall_transition ("del_3_3") {
                    values("0.0215, 0.0388, 0.0855", \
                        "0.0357, 0.0648, 0.1425", \
                        "0.0642, 0.1167, 0.2566");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0275, 0.0499, 0.1098", \
                        "0.0458, 0.0832, 0.1830", \
                        "0.0824, 0.1498, 0.3294");
                }
                rise_transition ("del_3_3") {
                    values("0.0357, 0.0650, 0.1427", \
                        "0.0595, 0.1082, 0.2379", \
                        "0.1070, 0.1947, 0.4283");
                }
                cell_fall ("del_3_3") {
                    values("0.0190, 0.0346, 0.0760", \
                        "0.0317, 0.0576, 0.1267", \
                        "0.0570, 0.1037, 0.2282");
                }
                fall_transition ("del_3_3") {
                    values("0.0229, 0.0414, 0.0912", \
                        "0.0381, 0.0691, 0.1520", \
                        "0.0685, 0.1245, 0.2738");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0292, 0.0530, 0.1166", \
                        "0.0486, 0.0884, 0.1945", \
                        "0.0875, 0.1591, 0.3500");
                }
                rise_transition ("del_3_3") {
                    values("0.0379, 0.0690, 0.1516", \
                        "0.0632, 0.1149, 0.2528", \
                        "0.1137, 0.2069, 0.4551");
                }
                cell_fall ("del_3_3") {
                    values("0.0202, 0.0367, 0.0808", \
                        "0.0337, 0.0612, 0.1346", \
                        "0.0605, 0.1102, 0.2424");
                }
                fall_transition ("del_3_3") {
                    values("0.0243, 0.0440, 0.0969", \
                        "0.0405, 0.0734, 0.1615", \
                        "0.0728, 0.1323, 0.2909");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0310, 0.0562, 0.1235", \
                        "0.0515, 0.0936, 0.2059", \
                        "0.0927, 0.1685, 0.3706");
                }
                rise_transition ("del_3_3") {
                    values("0.0401, 0.0731, 0.1606", \
                        "0.0670, 0.1217, 0.2677", \
                        "0.1204, 0.2191, 0.4819");
                }
                cell_fall ("del_3_3") {
                    values("0.0214, 0.0389, 0.0855", \
                        "0.0356, 0.0648, 0.1426", \
                        "0.0641, 0.1166, 0.2567");
                }
                fall_transition ("del_3_3") {
                    values("0.0257, 0.0466, 0.1026", \
                        "0.0428, 0.0778, 0.1710", \
                        "0.0770, 0.1400, 0.3080");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0327, 0.0593, 0.1303", \
                        "0.0543, 0.0988, 0.2174", \
                        "0.0978, 0.1778, 0.3912");
                }
                rise_transition ("del_3_3") {
                    values("0.0424, 0.0771, 0.1695", \
                        "0.0707, 0.1284, 0.2825", \
                        "0.1271, 0.2312, 0.5086");
                }
                cell_fall ("del_3_3") {
                    values("0.0226, 0.0410, 0.0902", \
                        "0.0376, 0.0684, 0.1505", \
                        "0.0676, 0.1231, 0.2709");
                }
                fall_transition ("del_3_3") {
                    values("0.0272, 0.0492, 0.1083", \
                        "0.0452, 0.0821, 0.1805", \
                        "0.0813, 0.1478, 0.3251");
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
                    values("0.0189, 0.0343, 0.0755", \
                        "0.0315, 0.0572, 0.1258", \
                        "0.0566, 0.1030, 0.2265");
                }
                rise_transition ("del_3_3") {
                    values("0.0245, 0.0447, 0.0981", \
                        "0.0409, 0.0744, 0.1636", \
                        "0.0736, 0.1339, 0.2945");
                }
                cell_fall ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1569");
                }
                fall_transition ("del_3_3") {
                    values("0.0157, 0.0285, 0.0627", \
                        "0.0262, 0.0475, 0.1045", \
                        "0.0471, 0.0856, 0.1882");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0206, 0.0374, 0.0823", \
                        "0.0343, 0.0624, 0.1373", \
                        "0.0618, 0.1123, 0.2471");
                }
                rise_transition ("del_3_3") {
                    values("0.0268, 0.0487, 0.1070", \
                        "0.0446, 0.0811, 0.1784", \
                        "0.0803, 0.1460, 0.3212");
                }
                cell_fall ("del_3_3") {
                    values("0.0143, 0.0259, 0.0570", \
                        "0.0238, 0.0432, 0.0950", \
                        "0.0427, 0.0778, 0.1711");
                }
                fall_transition ("del_3_3") {
                    values("0.0172, 0.0311, 0.0684", \
                        "0.0286, 0.0518, 0.1140", \
                        "0.0514, 0.0934, 0.2053");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0224, 0.0406, 0.0892", \
                        "0.0372, 0.0676, 0.1487", \
                        "0.0669, 0.1217, 0.2677");
                }
                rise_transition ("del_3_3") {
                    values("0.0290, 0.0528, 0.1160", \
                        "0.0484, 0.0879, 0.1933", \
                        "0.0870, 0.1582, 0.3480");
                }
                cell_fall ("del_3_3") {
                    values("0.0155, 0.0281, 0.0618", \
                        "0.0257, 0.0468, 0.1030", \
                        "0.0463, 0.0842, 0.1854");
                }
                fall_transition ("del_3_3") {
                    values("0.0186, 0.0337, 0.0741", \
                        "0.0309, 0.0562, 0.1235", \
                        "0.0556, 0.1011, 0.2224");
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
                    values("0.0241, 0.0437, 0.0960", \
                        "0.0400, 0.0728, 0.1602", \
                        "0.0721, 0.1310, 0.2883");
                }
                rise_transition ("del_3_3") {
                    values("0.0312, 0.0568, 0.1249", \
                        "0.0521, 0.0946, 0.2082", \
                        "0.0937, 0.1704, 0.3748");
                }
                cell_fall ("del_3_3") {
                    values("0.0167, 0.0302, 0.0665", \
                        "0.0277, 0.0504, 0.1109", \
                        "0.0498, 0.0907, 0.1996");
                }
                fall_transition ("del_3_3") {
                    values("0.0200, 0.0363, 0.0798", \
                        "0.0333, 0.0605, 0.1330", \
                        "0.0599, 0.1089, 0.2395");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0258, 0.0468, 0.1029", \
                        "0.0429, 0.0780, 0.1716", \
                        "0.0772, 0.1404, 0.3089");
                }
                rise_transition ("del_3_3") {
                    values("0.0335, 0.0609, 0.1338", \
                        "0.0558, 0.1014, 0.2230", \
                        "0.1003, 0.1825, 0.4015");
                }
                cell_fall ("del_3_3") {
                    values("0.0179, 0.0324, 0.0713", \
                        "0.0297, 0.0540, 0.1188", \
                        "0.0534, 0.0972, 0.2139");
                }
                fall_transition ("del_3_3") {
                    values("0.0215, 0.0388, 0.0855", \
                        "0.0357, 0.0648, 0.1425", \
                        "0.0642, 0.1167, 0.2566");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0275, 0.0499, 0.1098", \
                        "0.0458, 0.0832, 0.1830", \
                        "0.0824, 0.1498, 0.3294");
                }
                rise_transition ("del_3_3") {
                    values("0.0357, 0.0650, 0.1427", \
                        "0.0595, 0.1082, 0.2379", \
                        "0.1070, 0.1947, 0.4283");
                }
                cell_fall ("del_3_3") {
                    values("0.0190, 0.0346, 0.0760", \
                        "0.0317, 0.0576, 0.1267", \
                        "0.0570, 0.1037, 0.2282");
                }
                fall_transition ("del_3_3") {
                    values("0.0229, 0.0414, 0.0912", \
                        "0.0381, 0.0691, 0.1520", \
                        "0.0685, 0.1245, 0.2738");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0292, 0.0530, 0.1166", \
                        "0.0486, 0.0884, 0.1945", \
                        "0.0875, 0.1591, 0.3500");
                }
                rise_transition ("del_3_3") {
                    values("0.0379, 0.0690, 0.1516", \
                        "0.0632, 0.1149, 0.2528", \
                        "0.1137, 0.2069, 0.4551");
                }
                cell_fall ("del_3_3") {
                    values("0.0202, 0.0367, 0.0808", \
                        "0.0337, 0.0612, 0.1346", \
                        "0.0605, 0.1102, 0.2424");
                }
                fall_transition ("del_3_3") {
                    values("0.0243, 0.0440, 0.0969", \
                        "0.0405, 0.0734, 0.1615", \
                        "0.0728, 0.1323, 0.2909");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0310, 0.0562, 0.1235", \
                        "0.0515, 0.0936, 0.2059", \
                        "0.0927, 0.1685, 0.3706");
                }
                rise_transition ("del_3_3") {
                    values("0.0401, 0.0731, 0.1606", \
                        "0.0670, 0.1217, 0.2677", \
                        "0.1204, 0.2191, 0.4819");
                }
                cell_fall ("del_3_3") {
                    values("0.0214, 0.0389, 0.0855", \
                        "0.0356, 0.0648, 0.1426", \
                        "0.0641, 0.1166, 0.2567");
                }
                fall_transition ("del_3_3") {
                    values("0.0257, 0.0466, 0.1026", \
                        "0.0428, 0.0778, 0.1710", \
                        "0.0770, 0.1400, 0.3080");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0327, 0.0593, 0.1303", \
                        "0.0543, 0.0988, 0.2174", \
                        "0.0978, 0.1778, 0.3912");
                }
                rise_transition ("del_3_3") {
                    values("0.0424, 0.0771, 0.1695", \
                        "0.0707, 0.1284, 0.2825", \
                        "0.1271, 0.2312, 0.5086");
                }
                cell_fall ("del_3_3") {
                    values("0.0226, 0.0410, 0.0902", \
                        "0.0376, 0.0684, 0.1505", \
                        "0.0676, 0.1231, 0.2709");
                }
                fall_transition ("del_3_3") {
                    values("0.0272, 0.0492, 0.1083", \
                        "0.0452, 0.0821, 0.1805", \
                        "0.0813, 0.1478, 0.3251");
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
                    values("0.0189, 0.0343, 0.0755", \
                        "0.0315, 0.0572, 0.1258", \
                        "0.0566, 0.1030, 0.2265");
                }
                rise_transition ("del_3_3") {
                    values("0.0245, 0.0447, 0.0981", \
                        "0.0409, 0.0744, 0.1636", \
                        "0.0736, 0.1339, 0.2945");
                }
                cell_fall ("del_3_3") {
                    values("0.0131, 0.0238, 0.0523", \
                        "0.0218, 0.0396, 0.0871", \
                        "0.0392, 0.0713, 0.1569");
                }
                fall_transition ("del_3_3") {
                    values("0.0157, 0.0285, 0.0627", \
                        "0.0262, 0.0475, 0.1045", \
                        "0.0471, 0.0856, 0.1882");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0206, 0.0374, 0.0823", \
                        "0.0343, 0.0624, 0.1373", \
                        "0.0618, 0.1123, 0.2471");
                }
                rise_transition ("del_3_3") {
                    values("0.0268, 0.0487, 0.1070", \
                        "0.0446, 0.0811, 0.1784", \
                        "0.0803, 0.1460, 0.3212");
                }
                cell_fall ("del_3_3") {
                    values("0.0143, 0.0259, 0.0570", \
                        "0.0238, 0.0432, 0.0950", \
                        "0.0427, 0.0778, 0.1711");
                }
                fall_transition ("del_3_3") {
                    values("0.0172, 0.0311, 0.0684", \
                        "0.0286, 0.0518, 0.1140", \
                        "0.0514, 0.0934, 0.2053");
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
                    values("0.0241, 0.0437, 0.0960", \
                        "0.0400, 0.0728, 0.1602", \
                        "0.0721, 0.1310, 0.2883");
                }
                rise_transition ("del_3_3") {
                    values("0.0312, 0.0568, 0.1249", \
                        "0.0521, 0.0946, 0.2082", \
                        "0.0937, 0.1704, 0.3748");
                }
                cell_fall ("del_3_3") {
                    values("0.0167, 0.0302, 0.0665", \
                        "0.0277, 0.0504, 0.1109", \
                        "0.0498, 0.0907, 0.1996");
                }
                fall_transition ("del_3_3") {
                    values("0.0200, 0.0363, 0.0798", \
                        "0.0333, 0.0605, 0.1330", \
                        "0.0599, 0.1089, 0.2395");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0258, 0.0468, 0.1029", \
                        "0.0429, 0.0780, 0.1716", \
                        "0.0772, 0.1404, 0.3089");
                }
                rise_transition ("del_3_3") {
                    values("0.0335, 0.0609, 0.1338", \
                        "0.0558, 0.1014, 0.2230", \
                        "0.1003, 0.1825, 0.4015");
                }
                cell_fall ("del_3_3") {
                    values("0.0179, 0.0324, 0.0713", \
                        "0.0297, 0.0540, 0.1188", \
                        "0.0534, 0.0972, 0.2139");
                }
                fall_transition ("del_3_3") {
                    values("0.0215, 0.0388, 0.0855", \
                        "0.0357, 0.0648, 0.1425", \
                        "0.0642, 0.1167, 0.2566");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0275, 0.0499, 0.1098", \
                        "0.0458, 0.0832, 0.1830", \
                        "0.0824, 0.1498, 0.3294");
                }
                rise_transition ("del_3_3") {
                    values("0.0357, 0.0650, 0.1427", \
                        "0.0595, 0.1082, 0.2379", \
                        "0.1070, 0.1947, 0.4283");
                }
                cell_fall ("del_3_3") {
                    values("0.0190, 0.0346, 0.0760", \
                        "0.0317, 0.0576, 0.1267", \
                        "0.0570, 0.1037, 0.2282");
                }
                fall_transition ("del_3_3") {
                    values("0.0229, 0.0414, 0.0912", \
                        "0.0381, 0.0691, 0.1520", \
                        "0.0685, 0.1245, 0.2738");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    values("0.0292, 0.0530, 0.1166", \
                        "0.0486, 0.0884, 0.1945", \
                        "0.0875, 0.1591, 0.3500");
                }
                rise_transition ("del_3_3") {
                    values("0.0379, 0.0690, 0.1516", \
                        "0.0632, 0.1149, 0.2528", \
                        "0.1137, 0.2069, 0.4551");
                }
                cell_fall ("del_3_3") {
                    values("0.0202, 0.0367, 0.0808", \
                        "0.0337, 0.0612, 0.1346", \
                        "0.0605, 0.1102, 0.2424");
                }
                fall_transition ("del_3_3") {
                    values("0.0243, 0.0440, 0.0969", \
                        "0.0405, 0.0734, 0.1615", \
                        "0.0728, 0.1323, 0.2909");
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
                    values("0.0172, 0.0312, 0.0686", \
                        "0.0286, 0.0520, 0.1144", \
                        "0.0515, 0.0936, 0.2059");
                }
                rise_transition ("del_3_3") {
                    values("0.0223, 0.0406, 0.0892", \
                        "0.0372, 0.0676, 0.1487", \
                        "0.0669, 0.1217, 0.2677");
                }
                cell_fall ("del_3_3") {
                    values("0.0119, 0.0216, 0.0475", \
                        "0.0198, 0.0360, 0.0792", \
                        "0.0356, 0.0648, 0.1426");
                }
                fall_transition ("del_3_3") {
                    values("0.0143, 0.0259, 0.0570", \
                        "0.0238, 0.0432, 0.0950", \
                        "0.0428, 0.0778, 0.1711");
                }
            }
        }
    }
}
