/* ---------------------------------------------------------------------------
 * ocftl__tt_025C_1v80.lib  OCFTL cells at tt_025C_1v80
 * ---------------------------------------------------------------------------
 * Written by python/ocftl/liberty_file.py from the results of python/ocftl/char.py
 * (500 ngspice transients on the netlists of signoff extract,
 * models libs.tech/combined section tt). Do not edit; run make lib.
 * Driver: a straight ramp whose 20% to 80% part is the table's slew.
 * Delays 50% to 50%, slews 20% to 80%. Energies are supply energy less the
 * settled power after the edge and half the load's CV2 on either output edge.
 * EE-FTL cells hold a clock-gated function: the output is 0 in reset (CLK
 * high) and the evaluate function while CLK is low. CLK and CLKB are never
 * high together.
 * EE-FTL max_capacitance keeps the window (0.971 ns, window bench) 1.3 times the C-Q rise.
 */
library ("ocftl__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_outputs_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_7") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("ocftl_inv_1") {
        area : 6.256;
        cell_leakage_power : 0.1161018;
        leakage_power () {
            when : "!A&!CLK&CLKB";
            value : 0.009445462;
        }
        leakage_power () {
            when : "!A&CLK&!CLKB";
            value : 0.1219708;
        }
        leakage_power () {
            when : "A&!CLK&CLKB";
            value : 0.2110203;
        }
        leakage_power () {
            when : "A&CLK&!CLKB";
            value : 0.1219708;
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
            capacitance : 0.001039223;
            rise_capacitance : 0.001038483;
            fall_capacitance : 0.001039223;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "CLK&!CLKB";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-4.9203e-05, -4.8637e-05, -4.8818e-05, -4.8793e-05, -4.8810e-05, -4.8828e-05, -4.8847e-05");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("4.9241e-05, 4.8832e-05, 4.8949e-05, 4.8923e-05, 4.8850e-05, 4.8775e-05, 4.8807e-05");
                }
            }
            timing () {
                related_pin : "CLKB";
                timing_type : "setup_rising";
                when : "!CLK";
                sdf_cond : "!CLK";
                fall_constraint ("constraint_3_3") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.01, 0.122474, 1.5");
                    values("0.5964323, 0.5669564, 0.4549479", \
                   "0.5159272, 0.4887966, 0.37331", \
                   "-0.09302083, -0.1234646, -0.3283984");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.002065859;
            rise_capacitance : 0.002065859;
            fall_capacitance : 0.002027435;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "A";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0002328403, 0.0002140115, 0.001348726, 0.004090985, 0.0105233, 0.02545115, 0.06001632");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.0004295666, -0.001061801, -0.004265376, -0.01162339, -0.02980947, -0.07190361, -0.167944");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            capacitance : 0.002222808;
            rise_capacitance : 0.002222808;
            fall_capacitance : 0.001628115;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A&!CLK";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0008754901, -0.0008741375, -0.0008757863, -0.0008767025, -0.000876821, -0.0008767731, -0.0008769644");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0, 0, 0, 0, 0, 0, 0");
                }
            }
            internal_power () {
                when : "A&!CLK";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0003909299, 0.001169013, 0.004641101, 0.0121447, 0.02799353, 0.06187648, 0.1350669");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0, 0, 0, 0, 0, 0, 0");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!CLK&!A)";
            max_capacitance : 0.0335;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.0725402, 0.08227488, 0.1017569, 0.1405993, 0.2183266, 0.3744933, 0.6887263", \
               "0.07967141, 0.08996984, 0.1105149, 0.1515498, 0.2336345, 0.398222, 0.7291174", \
               "0.09132553, 0.101901, 0.123039, 0.1654545, 0.2504099, 0.4207019, 0.7629395", \
               "0.1127566, 0.1231909, 0.1441151, 0.1862334, 0.2710348, 0.4413691, 0.7837589", \
               "0.1448607, 0.1580275, 0.1826424, 0.2272689, 0.3079619, 0.469066, 0.7930913", \
               "0.1973447, 0.214681, 0.2467229, 0.3037684, 0.4022458, 0.5696353, 0.8831295", \
               "0.2937694, 0.3170739, 0.3601273, 0.4363225, 0.5657772, 0.7809905, 1.137788");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.07726272, 0.09168183, 0.1206692, 0.1790119, 0.2964546, 0.5331679, 1.010086", \
               "0.08056037, 0.09563312, 0.1260788, 0.1872114, 0.3105242, 0.5588215, 1.059157", \
               "0.08277859, 0.09836186, 0.1296878, 0.1928123, 0.3200098, 0.5762197, 1.092502", \
               "0.08776537, 0.1020381, 0.131582, 0.1926962, 0.3197152, 0.5758578, 1.091963", \
               "0.1088002, 0.1218472, 0.1467098, 0.1982693, 0.3096004, 0.5464382, 1.036069", \
               "0.1489568, 0.1639701, 0.192898, 0.2470331, 0.3470365, 0.5542873, 1.00562", \
               "0.2176637, 0.2358142, 0.2710036, 0.3368677, 0.4562659, 0.6691891, 1.074998");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.02358442, 0.02641546, 0.0319945, 0.04301633, 0.06483523, 0.1083175, 0.1955029", \
               "0.02781413, 0.03062824, 0.03620539, 0.04722844, 0.06906067, 0.1125598, 0.1997358", \
               "0.03822899, 0.04130857, 0.04691246, 0.05784752, 0.0796568, 0.1231512, 0.210319", \
               "0.05326702, 0.05800029, 0.06664862, 0.08129653, 0.105043, 0.1483427, 0.235424", \
               "0.07103159, 0.0783094, 0.09140077, 0.1138559, 0.1501276, 0.2058052, 0.2942295", \
               "0.08748959, 0.09819453, 0.1175391, 0.1512602, 0.2063007, 0.2914187, 0.4179133", \
               "0.0903871, 0.1054982, 0.133532, 0.1828736, 0.2646237, 0.393022, 0.5859342");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.02214024, 0.02566432, 0.03269869, 0.0466419, 0.07447348, 0.1304155, 0.2432108", \
               "0.02202389, 0.02544248, 0.03246639, 0.04658211, 0.07468302, 0.1305402, 0.2432705", \
               "0.02716097, 0.0298597, 0.03558982, 0.04790918, 0.07459081, 0.1306315, 0.2433458", \
               "0.04313711, 0.04635817, 0.05215117, 0.06179842, 0.08277331, 0.13243, 0.2433417", \
               "0.07049196, 0.07524791, 0.08358017, 0.09759481, 0.1204848, 0.15921, 0.2522845", \
               "0.1181504, 0.1249442, 0.1368698, 0.15735, 0.1911201, 0.2446912, 0.3268641", \
               "0.200209, 0.2104485, 0.2287292, 0.2599153, 0.3108387, 0.3912477, 0.5133513");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.008902734, 0.009750795, 0.01144397, 0.0148275, 0.02159903, 0.03519293, 0.0625288", \
               "0.008698895, 0.009550229, 0.01125067, 0.01464978, 0.02144281, 0.03505836, 0.06240062", \
               "0.008548814, 0.009393409, 0.01108763, 0.01448625, 0.02129245, 0.03493452, 0.06229478", \
               "0.008489795, 0.009328126, 0.01101209, 0.01439282, 0.02118744, 0.03483751, 0.06222616", \
               "0.008613687, 0.009439473, 0.01110312, 0.01445793, 0.02122235, 0.03484057, 0.06223681", \
               "0.009321088, 0.01009773, 0.01168537, 0.01493451, 0.02156857, 0.03505618, 0.06234775", \
               "0.01181993, 0.01249979, 0.01392988, 0.01694629, 0.0232654, 0.03636448, 0.06324863");
                }
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.001279268, 0.0004624953, -0.00119026, -0.004521225, -0.01124226, -0.02479606, -0.05212116", \
               "0.00118424, 0.0003719657, -0.001269647, -0.004595, -0.01130755, -0.02485718, -0.05217906", \
               "0.001075687, 0.0002704426, -0.001360299, -0.004669259, -0.01136752, -0.0249038, -0.05221822", \
               "0.0009930583, 0.0001898163, -0.001434385, -0.004733011, -0.01141361, -0.024935, -0.05223631", \
               "0.001091337, 0.0002695607, -0.001384368, -0.004708037, -0.01140565, -0.02493094, -0.05223168", \
               "0.001932313, 0.001052857, -0.0006953251, -0.004158478, -0.01101489, -0.02467179, -0.05206317", \
               "0.004636716, 0.003681877, 0.001788238, -0.001930986, -0.009180768, -0.02331855, -0.05114992");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!CLK";
                sdf_cond : "!CLK";
                cell_fall ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.01571103, 0.01752518, 0.02115696, 0.02842257, 0.04300018, 0.0723112, 0.1313271", \
               "0.02100344, 0.02276689, 0.02632906, 0.03352825, 0.04806066, 0.07731852, 0.1362965", \
               "0.03126021, 0.03375517, 0.03821219, 0.04581264, 0.06005427, 0.08909648, 0.1478812", \
               "0.04667986, 0.05048183, 0.05733119, 0.06896278, 0.08764005, 0.1171687, 0.1752358", \
               "0.07049638, 0.0761241, 0.08634481, 0.1040268, 0.1325764, 0.1762354, 0.2408687", \
               "0.10986, 0.1177532, 0.1323916, 0.1583094, 0.2012526, 0.267827, 0.3665218", \
               "0.1844942, 0.1950907, 0.2149333, 0.250727, 0.3116921, 0.4095705, 0.558389");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.01464739, 0.01715741, 0.02219178, 0.03221166, 0.05212766, 0.09163865, 0.1692176", \
               "0.01597442, 0.01812779, 0.02265695, 0.03216233, 0.05218225, 0.09174152, 0.1692233", \
               "0.02375989, 0.02528825, 0.02852735, 0.0360452, 0.05355847, 0.09180568, 0.1691564", \
               "0.04045626, 0.04267861, 0.04686111, 0.054199, 0.06709006, 0.09807088, 0.1695646", \
               "0.07255551, 0.075717, 0.08146622, 0.09171959, 0.1086909, 0.1358767, 0.1977274", \
               "0.1330348, 0.1375867, 0.14594, 0.169591, 0.1944924, 0.2341233, 0.2954724", \
               "0.2944971, 0.3005026, 0.3117999, 0.3320305, 0.3662967, 0.4215886, 0.507992");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!CLK&!CLKB";
                sdf_cond : "!CLK&!CLKB";
                cell_rise ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.05557511, 0.0649788, 0.08380722, 0.1213817, 0.1964752, 0.3471939, 0.6503645", \
               "0.05222433, 0.0614847, 0.08008253, 0.1174394, 0.1924148, 0.3430518, 0.6459648", \
               "0.04853319, 0.05734389, 0.07525244, 0.1116553, 0.1856763, 0.3356157, 0.6382136", \
               "0.04178061, 0.05053334, 0.06829916, 0.1043914, 0.1758261, 0.3230442, 0.6231791", \
               "0.03355786, 0.0419475, 0.05854611, 0.09203267, 0.1615657, 0.3044762, 0.5976333", \
               "0.01252838, 0.02246072, 0.041271, 0.07612054, 0.142272, 0.2775682, 0.5612905", \
               "-0.05016529, -0.03760066, -0.01383278, 0.02932068, 0.1055224, 0.2418386, 0.5086987");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.07930835, 0.09420721, 0.1242338, 0.1847268, 0.306615, 0.5521847, 1.04695", \
               "0.07939373, 0.09427731, 0.1242357, 0.1846432, 0.3063757, 0.5517547, 1.046066", \
               "0.0826837, 0.09718293, 0.1263953, 0.1854519, 0.3064157, 0.5517859, 1.04608", \
               "0.0884126, 0.1026188, 0.1307583, 0.1891813, 0.3088729, 0.5520936, 1.046061", \
               "0.1035312, 0.1159856, 0.14233, 0.1987691, 0.3147858, 0.5561007, 1.047511", \
               "0.1590734, 0.1692042, 0.1901462, 0.2363145, 0.3411566, 0.5712217, 1.054099", \
               "0.3005347, 0.3088047, 0.3268486, 0.3660714, 0.4509504, 0.646361, 1.09628");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!CLK";
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.001649362, 0.000963461, -0.0004306085, -0.003270449, -0.009075355, -0.02096634, -0.04533974", \
               "0.001764711, 0.001064736, -0.0003479197, -0.003210873, -0.009041628, -0.02096483, -0.04534435", \
               "0.002223376, 0.001506258, 4.9910e-05, -0.002886575, -0.008822285, -0.02083446, -0.04529152", \
               "0.003218681, 0.002534257, 0.001125681, -0.001793616, -0.007849866, -0.02014665, -0.04489166", \
               "0.005151042, 0.004500978, 0.003153804, 0.0003582777, -0.005499488, -0.01774072, -0.08719502", \
               "0.008931271, 0.008322528, 0.007056144, -0.05824936, -0.06792162, -0.0860151, -0.1200327", \
               "-0.1103101, -0.1118495, -0.1148558, -0.1206826, -0.1316667, -0.152021, -0.1895582");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!CLK&!CLKB";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010077, 0.0020308, 0.0040927, 0.0082481, 0.0166226, 0.0335");
                    values("0.0066683, 0.007448132, 0.009007302, 0.0121186, 0.0183338, 0.03080892, 0.05588442", \
               "0.007311179, 0.008081388, 0.009627743, 0.01272822, 0.01894682, 0.03142916, 0.0565114", \
               "0.009166622, 0.009900973, 0.01139285, 0.01442083, 0.02056169, 0.03298696, 0.05804701", \
               "0.01390887, 0.01459316, 0.01598879, 0.01886873, 0.02480204, 0.03699692, 0.06184661", \
               "0.02532537, 0.02592404, 0.02718186, 0.02984455, 0.03544901, 0.04716002, 0.07142082", \
               "0.05251192, 0.05296666, 0.05396727, 0.05623236, 0.06128505, 0.07223879, 0.09544732", \
               "0.116326, 0.116622, 0.1172898, 0.1189268, 0.1229509, 0.1325198, 0.1540197");
                }
            }
        }
    }
    cell ("ocftl_clkinv_2") {
        area : 5.0048;
        cell_leakage_power : 0.3167306;
        leakage_power () {
            when : "!A";
            value : 0.01033339;
        }
        leakage_power () {
            when : "A";
            value : 0.6231278;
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
            capacitance : 0.005910552;
            rise_capacitance : 0.005909103;
            fall_capacitance : 0.005910552;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.361;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("0.01828958, 0.02143711, 0.03047637, 0.05618998, 0.1306773, 0.3517636, 1.013014", \
               "0.02322562, 0.02620448, 0.03501175, 0.06065363, 0.1354319, 0.3568, 1.018187", \
               "0.03338161, 0.03744187, 0.04702198, 0.07222018, 0.1469157, 0.3686007, 1.030231", \
               "0.04734843, 0.05366348, 0.06897508, 0.1006689, 0.174601, 0.3962352, 1.05813", \
               "0.06794457, 0.07729763, 0.1004656, 0.1497584, 0.2408979, 0.4612675, 1.122981", \
               "0.1026881, 0.1154166, 0.1479597, 0.2213365, 0.3631817, 0.6144548, 1.27391", \
               "0.1679357, 0.1849313, 0.228782, 0.3304031, 0.5416745, 0.926367, 1.626615");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("0.01390773, 0.01803489, 0.0303731, 0.06713608, 0.1774406, 0.5078204, 1.497386", \
               "0.01448752, 0.01814279, 0.03048655, 0.06737935, 0.1775176, 0.5078339, 1.497391", \
               "0.02218146, 0.02462172, 0.03375196, 0.06751045, 0.1775864, 0.5078742, 1.497404", \
               "0.03440499, 0.03926063, 0.05060154, 0.07734961, 0.1777394, 0.5078414, 1.497399", \
               "0.05343993, 0.06102768, 0.07904756, 0.1150778, 0.1972287, 0.5078725, 1.497404", \
               "0.08505503, 0.09542014, 0.1219909, 0.1794117, 0.2831098, 0.5388809, 1.497403", \
               "0.1474804, 0.1602072, 0.1946505, 0.2774449, 0.4423836, 0.72373, 1.534741");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("0.01025396, 0.01146953, 0.01491903, 0.02469368, 0.0535016, 0.1394754, 0.3968849", \
               "0.01395265, 0.01565276, 0.01968452, 0.0295849, 0.05841579, 0.1443888, 0.4018039", \
               "0.01822461, 0.02092109, 0.02740608, 0.04069306, 0.06981079, 0.1558123, 0.4131583", \
               "0.02225003, 0.02643055, 0.03657109, 0.05755391, 0.09625096, 0.1822736, 0.4394813", \
               "0.02319451, 0.02965754, 0.04545228, 0.0780983, 0.1386417, 0.243967, 0.500787", \
               "0.01332802, 0.02319375, 0.04724905, 0.09766158, 0.191843, 0.3558688, 0.642878", \
               "-0.02602557, -0.01152261, 0.0243396, 0.1011184, 0.2461772, 0.5013166, 0.9347725");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("0.00477237, 0.006137315, 0.01037651, 0.02303461, 0.06074372, 0.1737329, 0.5123074", \
               "0.007322557, 0.00843105, 0.01153501, 0.02308473, 0.06098162, 0.1738315, 0.512357", \
               "0.01216764, 0.01387154, 0.01801486, 0.02734556, 0.06113776, 0.1739296, 0.512377", \
               "0.02098135, 0.02360113, 0.02986311, 0.0429682, 0.07082295, 0.1739989, 0.5123977", \
               "0.03749471, 0.04139428, 0.05079027, 0.07045444, 0.1079129, 0.1912831, 0.5123812", \
               "0.06947249, 0.07529726, 0.08934175, 0.118668, 0.174587, 0.2763719, 0.5367071", \
               "0.1333427, 0.1417944, 0.1628206, 0.2073107, 0.2910344, 0.4433779, 0.7157296");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("0.01569122, 0.01755991, 0.02294378, 0.03814528, 0.08205485, 0.2123345, 0.6019794", \
               "0.01532356, 0.0170798, 0.02228076, 0.03747048, 0.08165761, 0.212148, 0.6018917", \
               "0.01536141, 0.0170204, 0.02196361, 0.03686138, 0.08108615, 0.2118406, 0.6017514", \
               "0.01596541, 0.0175623, 0.02237812, 0.03677661, 0.08061181, 0.2113898, 0.6015141", \
               "0.01789952, 0.0193838, 0.02395424, 0.03801081, 0.08097206, 0.2111475, 0.601255", \
               "0.02317888, 0.0244568, 0.02859606, 0.04194109, 0.08383013, 0.2124375, 0.6014725", \
               "0.03671681, 0.03765626, 0.04098875, 0.0529468, 0.0929094, 0.2187373, 0.6045246");
                }
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014976, 0.0044856, 0.013435, 0.0402403, 0.120527, 0.361");
                    values("-0.003333688, -0.004747467, -0.009258292, -0.02346416, -0.06673877, -0.1967464, -0.5862924", \
               "-0.003857345, -0.005266603, -0.009702865, -0.02372058, -0.06684709, -0.1967855, -0.586305", \
               "-0.004260718, -0.005729198, -0.01020238, -0.02412389, -0.067047, -0.1968632, -0.5863339", \
               "-0.00410557, -0.005709834, -0.01043989, -0.02452692, -0.06735162, -0.1969987, -0.5863828", \
               "-0.002474462, -0.004301345, -0.009516643, -0.02428865, -0.06749963, -0.1971362, -0.5864405", \
               "0.002748311, 0.0006304436, -0.005318974, -0.02153381, -0.0663365, -0.1967839, -0.5863174", \
               "0.01637205, 0.01391493, 0.007039553, -0.01137302, -0.05996803, -0.193779, -0.5850146");
                }
            }
        }
    }
}
