/* ---------------------------------------------------------------------------
 * ocftl__ss_100C_1v60.lib  OCFTL cells at ss_100C_1v60
 * ---------------------------------------------------------------------------
 * Written by python/ocftl/liberty_file.py from the results of python/ocftl/char.py
 * (500 ngspice transients on the netlists of signoff extract,
 * models libs.tech/combined section ss). Do not edit; run make lib.
 * Driver: a straight ramp whose 20% to 80% part is the table's slew.
 * Delays 50% to 50%, slews 20% to 80%. Energies are supply energy less the
 * settled power after the edge and half the load's CV2 on either output edge.
 * EE-FTL cells hold a clock-gated function: the output is 0 in reset (CLK
 * high) and the evaluate function while CLK is low. CLK and CLKB are never
 * high together.
 * EE-FTL max_capacitance keeps the window (1.611 ns, window bench) 1.3 times the C-Q rise.
 */
library ("ocftl__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 100;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 0.8790348;
        leakage_power () {
            when : "!A&!CLK&CLKB";
            value : 0.01821869;
        }
        leakage_power () {
            when : "!A&CLK&!CLKB";
            value : 1.014906;
        }
        leakage_power () {
            when : "A&!CLK&CLKB";
            value : 1.468109;
        }
        leakage_power () {
            when : "A&CLK&!CLKB";
            value : 1.014906;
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
            capacitance : 0.001008671;
            rise_capacitance : 0.001008033;
            fall_capacitance : 0.001008671;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "CLK&!CLKB";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-4.0136e-05, -3.9027e-05, -3.8417e-05, -3.8610e-05, -3.8549e-05, -3.8644e-05, -3.8625e-05");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("3.9395e-05, 3.9049e-05, 3.8604e-05, 3.8631e-05, 3.8629e-05, 3.8531e-05, 3.8540e-05");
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
                    values("0.8712467, 0.8388411, 0.5795964", \
                   "0.7955746, 0.755519, 0.5022801", \
                   "0.01556641, -0.02507361, -0.3179687");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.001966327;
            rise_capacitance : 0.001966327;
            fall_capacitance : 0.001939444;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "A";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0002100707, 6.1275e-05, 0.0007500846, 0.002424756, 0.006363039, 0.01549605, 0.03660683");
                }
                fall_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.0005534062, -0.0003693056, -0.002326674, -0.006526655, -0.01613826, -0.03954035, -0.09479037");
                }
            }
        }
        pin ("CLKB") {
            direction : "input";
            capacitance : 0.002314769;
            rise_capacitance : 0.002314769;
            fall_capacitance : 0.001663082;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A&!CLK";
                rise_power ("power_inputs_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.000747922, -0.0007469564, -0.0007478853, -0.0007486603, -0.0007488016, -0.0007491357, -0.0007490619");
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
                    values("-0.000475112, 0.0004843374, 0.002643385, 0.007419574, 0.0175959, 0.03916966, 0.08531494");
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
            max_capacitance : 0.0385;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.09780097, 0.1108702, 0.1376496, 0.192648, 0.3057291, 0.5386568, 1.018771", \
               "0.105784, 0.1194567, 0.1474632, 0.2048628, 0.3226881, 0.5650883, 1.064672", \
               "0.1200058, 0.1343306, 0.1636589, 0.2237705, 0.3470563, 0.6004013, 1.122242", \
               "0.1447938, 0.1594668, 0.1897298, 0.2518887, 0.3794111, 0.6413849, 1.180525", \
               "0.1878034, 0.2051665, 0.2384094, 0.3011622, 0.4297571, 0.6941439, 1.23806", \
               "0.2392784, 0.2630069, 0.3075685, 0.3879405, 0.5282984, 0.7853025, 1.311591", \
               "0.2880794, 0.3240254, 0.3897673, 0.5034562, 0.6925998, 1.003439, 1.528792");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.1045349, 0.1240161, 0.1641321, 0.2468773, 0.4174638, 0.7692889, 1.494784", \
               "0.1080229, 0.1281449, 0.1697987, 0.2556391, 0.4325744, 0.79734, 1.54966", \
               "0.111932, 0.1328791, 0.1762842, 0.2655958, 0.4498389, 0.8296638, 1.612979", \
               "0.1162919, 0.137087, 0.181309, 0.2733664, 0.463327, 0.8549227, 1.662481", \
               "0.1388076, 0.1571274, 0.1965869, 0.2820724, 0.4668534, 0.8611762, 1.674963", \
               "0.1914602, 0.2120458, 0.2521788, 0.3292397, 0.48726, 0.8425068, 1.620747", \
               "0.2965561, 0.3206912, 0.3672058, 0.4541968, 0.6156208, 0.9207304, 1.602567");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.04638797, 0.05206749, 0.06359719, 0.08696783, 0.1345158, 0.2317217, 0.4312707", \
               "0.05156101, 0.05725824, 0.06880888, 0.0922185, 0.1398065, 0.2370367, 0.4365042", \
               "0.06483147, 0.07055529, 0.08217171, 0.1056491, 0.1533203, 0.2505966, 0.4500435", \
               "0.09716088, 0.103048, 0.114507, 0.1380068, 0.1857511, 0.2830771, 0.4825662", \
               "0.1562666, 0.1658185, 0.1831278, 0.2128303, 0.2619304, 0.3592608, 0.5588257", \
               "0.2538217, 0.269096, 0.297137, 0.3450622, 0.4215473, 0.5365175, 0.7357935", \
               "0.4174752, 0.4414299, 0.4856785, 0.5623537, 0.6856204, 0.8712753, 1.138694");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.04563737, 0.0528103, 0.06750083, 0.0976505, 0.1595014, 0.2867812, 0.54932", \
               "0.04544082, 0.05260901, 0.06755186, 0.0978485, 0.1596328, 0.286853, 0.5493494", \
               "0.04502241, 0.0522725, 0.06725049, 0.09788215, 0.1596965, 0.2869166, 0.5493996", \
               "0.05334442, 0.05907364, 0.07146069, 0.09892204, 0.1596379, 0.2869472, 0.5494049", \
               "0.08694055, 0.09283788, 0.1033585, 0.1224242, 0.1705044, 0.2874255, 0.5493887", \
               "0.1485038, 0.1573097, 0.1728823, 0.1991429, 0.2420831, 0.3283097, 0.5559054", \
               "0.2557168, 0.2691773, 0.2932718, 0.3340477, 0.4002914, 0.503906, 0.6756745");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.007380104, 0.008068297, 0.009483525, 0.01238918, 0.01836649, 0.03065097, 0.05568533", \
               "0.007268382, 0.007962826, 0.009386123, 0.01230198, 0.01828849, 0.0305711, 0.05552625", \
               "0.007138223, 0.00783658, 0.009266806, 0.01219439, 0.01819435, 0.03047712, 0.0553313", \
               "0.007032273, 0.007727638, 0.00915734, 0.01209009, 0.01810317, 0.03039542, 0.05517839", \
               "0.00697888, 0.007668628, 0.009091231, 0.01201509, 0.01802631, 0.03033469, 0.05514581", \
               "0.007025427, 0.00770997, 0.009121046, 0.01202914, 0.0180225, 0.03034356, 0.05534811", \
               "0.007412518, 0.008068234, 0.009433954, 0.01228069, 0.01820278, 0.03047367, 0.0556323");
                }
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.001164209, 0.0004877385, -0.0009105542, -0.003797074, -0.009753824, -0.02204801, -0.04741962", \
               "0.001089421, 0.0004141739, -0.000976821, -0.003857341, -0.009809032, -0.02209997, -0.04746931", \
               "0.0009974531, 0.0003294852, -0.00105152, -0.003920616, -0.009860397, -0.02214282, -0.04750659", \
               "0.0008848404, 0.0002250025, -0.001144143, -0.003994167, -0.009914225, -0.02217956, -0.04752757", \
               "0.0007957049, 0.0001365596, -0.001233003, -0.004077585, -0.009979342, -0.02222115, -0.04754423", \
               "0.0008421904, 0.0001635275, -0.001232306, -0.004102864, -0.01002226, -0.02226187, -0.04756579", \
               "0.001314914, 0.0006051032, -0.0008456285, -0.003800996, -0.009825157, -0.02215709, -0.04751736");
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
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.02323267, 0.02618552, 0.03220556, 0.04453339, 0.06983741, 0.1219148, 0.2291568", \
               "0.02896901, 0.03188947, 0.03787027, 0.05019296, 0.07546488, 0.1275025, 0.2347085", \
               "0.04272964, 0.04563822, 0.05144845, 0.06355713, 0.08865272, 0.1405395, 0.2476523", \
               "0.06799863, 0.0725395, 0.08088683, 0.0952482, 0.120036, 0.1712592, 0.2779064", \
               "0.1115553, 0.1184101, 0.1311559, 0.1532654, 0.1892425, 0.2447088, 0.349434", \
               "0.1920247, 0.2019379, 0.2205643, 0.253603, 0.3083332, 0.3936322, 0.5200883", \
               "0.3539852, 0.3675867, 0.3935823, 0.4405718, 0.5206682, 0.6487963, 0.842601");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.02443642, 0.02857962, 0.03704179, 0.05440129, 0.08973497, 0.1607661, 0.3024684", \
               "0.02442559, 0.02848012, 0.03713994, 0.05464188, 0.08985487, 0.1607944, 0.3024932", \
               "0.02886085, 0.03206892, 0.03932116, 0.05518171, 0.0899654, 0.1607971, 0.3024584", \
               "0.04671189, 0.04952234, 0.05472912, 0.06646424, 0.09499863, 0.1611025, 0.3024612", \
               "0.08271436, 0.08665333, 0.09390835, 0.1071524, 0.1292853, 0.1799594, 0.3248879", \
               "0.1516727, 0.1572381, 0.1677443, 0.1861309, 0.2171062, 0.2770087, 0.3807486", \
               "0.3171318, 0.3253589, 0.3408192, 0.3680499, 0.4136224, 0.4869897, 0.6028257");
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
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.07467297, 0.08711712, 0.1125702, 0.1646339, 0.2715094, 0.491381, 0.9443811", \
               "0.07009535, 0.08244296, 0.1078545, 0.1599274, 0.2668063, 0.4866052, 0.9393292", \
               "0.06282422, 0.07479861, 0.09971943, 0.151192, 0.2576911, 0.4772024, 0.9298217", \
               "0.0489339, 0.06096388, 0.0859056, 0.1362071, 0.2402688, 0.4577157, 0.9088147", \
               "0.02553607, 0.03680624, 0.05988496, 0.1081188, 0.2102329, 0.4218325, 0.8668865", \
               "-0.02655013, -0.0137463, 0.0111277, 0.05907968, 0.1549249, 0.3585237, 0.7905626", \
               "-0.1634906, -0.1471274, -0.1158261, -0.05797991, 0.0467744, 0.244125, 0.6548029");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.1075211, 0.1277103, 0.1693048, 0.2550613, 0.4318841, 0.7964554, 1.548195", \
               "0.1074918, 0.1276439, 0.1692703, 0.25497, 0.4316335, 0.7959711, 1.547224", \
               "0.1113027, 0.130777, 0.1710758, 0.2549679, 0.4316695, 0.7959861, 1.547232", \
               "0.1181853, 0.1367518, 0.1763894, 0.2597846, 0.4338889, 0.7959673, 1.547225", \
               "0.1326182, 0.1505918, 0.1887369, 0.270172, 0.4401982, 0.8002678, 1.54753", \
               "0.1887816, 0.2036415, 0.2355884, 0.3064404, 0.4664974, 0.8136159, 1.554699", \
               "0.3332339, 0.3469071, 0.3762298, 0.4381578, 0.5731284, 0.8855766, 1.590368");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!CLK";
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.001635543, 0.001098489, -2.3993e-05, -0.002378642, -0.007338976, -0.01782211, -0.03995755", \
               "0.001659512, 0.001117401, -9.1370e-06, -0.002370861, -0.007344845, -0.01782891, -0.039959", \
               "0.001848608, 0.00128817, 0.0001280326, -0.002274108, -0.007285529, -0.01780654, -0.03994876", \
               "0.002517425, 0.001946571, 0.0007474007, -0.00175408, -0.006921651, -0.01759149, -0.03983281", \
               "0.003898986, 0.003355712, 0.002209074, -0.0002386322, -0.005486196, -0.01652309, -0.07294215", \
               "0.006635225, 0.006128418, 0.005048688, 0.002718609, -0.002322057, -0.06425924, -0.0949266", \
               "-0.07328686, -0.07453852, -0.07704648, -0.08192016, -0.09124431, -0.1088636, -0.142154");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!CLK&!CLKB";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0010313, 0.0021272, 0.0043875, 0.0090496, 0.0186658, 0.0385");
                    values("0.005352455, 0.005976441, 0.007252797, 0.009865069, 0.01522949, 0.02623911, 0.04862124", \
               "0.005670331, 0.006292373, 0.007570471, 0.01018922, 0.01556161, 0.0265795, 0.04897416", \
               "0.00658393, 0.007190398, 0.008447048, 0.01104009, 0.01639683, 0.02740595, 0.04980964", \
               "0.009028027, 0.009595191, 0.01078013, 0.01327879, 0.01851934, 0.02943048, 0.05178846", \
               "0.01505869, 0.01556844, 0.01665523, 0.01898276, 0.02397053, 0.03457424, 0.05667894", \
               "0.02955819, 0.02997322, 0.03089144, 0.03294572, 0.03752618, 0.04754693, 0.0689762", \
               "0.06377633, 0.06407513, 0.06476021, 0.06637588, 0.07026067, 0.07931798, 0.09951588");
                }
            }
        }
    }
    cell ("ocftl_clkinv_2") {
        area : 5.0048;
        cell_leakage_power : 2.20665;
        leakage_power () {
            when : "!A";
            value : 0.0247378;
        }
        leakage_power () {
            when : "A";
            value : 4.388562;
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
            capacitance : 0.005789203;
            rise_capacitance : 0.005785487;
            fall_capacitance : 0.005789203;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2715;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("0.02495486, 0.02887797, 0.03965008, 0.06864325, 0.1490863, 0.3772045, 1.027979", \
               "0.02949887, 0.03334024, 0.0439916, 0.0731908, 0.1540627, 0.3824415, 1.033337", \
               "0.04164323, 0.04564135, 0.05585321, 0.0847971, 0.1658656, 0.3946411, 1.04576", \
               "0.05918063, 0.06600733, 0.0816996, 0.1134788, 0.1940823, 0.4231043, 1.074553", \
               "0.08186879, 0.09272611, 0.1181906, 0.1695236, 0.2614578, 0.4898087, 1.141482", \
               "0.110915, 0.1270466, 0.1660781, 0.2477241, 0.3947135, 0.6461952, 1.296621", \
               "0.1507042, 0.1733821, 0.2290572, 0.350691, 0.583008, 0.9742566, 1.657811");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("0.01958353, 0.02465903, 0.03910049, 0.0803635, 0.198315, 0.5352508, 1.49766", \
               "0.01959413, 0.02472327, 0.03923372, 0.08047709, 0.1983833, 0.5352629, 1.497668", \
               "0.02438486, 0.02816672, 0.04036788, 0.08072673, 0.1984313, 0.5353054, 1.497679", \
               "0.04064501, 0.04537235, 0.05591896, 0.08678556, 0.1984427, 0.5353021, 1.497668", \
               "0.06586808, 0.07364604, 0.09104756, 0.1253187, 0.2128705, 0.5352975, 1.497678", \
               "0.1050234, 0.1171956, 0.1458824, 0.2019848, 0.299553, 0.5599929, 1.497679", \
               "0.1704492, 0.1881528, 0.2314211, 0.3228523, 0.4831529, 0.7437888, 1.529842");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("0.01447086, 0.01614534, 0.02078728, 0.03337179, 0.06872493, 0.1693243, 0.4565366", \
               "0.01963642, 0.02133573, 0.0260528, 0.03882353, 0.0742409, 0.1748734, 0.4620668", \
               "0.02821525, 0.0310789, 0.0377713, 0.05142964, 0.08700343, 0.187708, 0.4748296", \
               "0.0401615, 0.04477386, 0.05552042, 0.07717843, 0.1167586, 0.2174102, 0.5045549", \
               "0.05597421, 0.06332629, 0.08057947, 0.1153927, 0.1773531, 0.2864289, 0.5735435", \
               "0.07448558, 0.08619218, 0.1136216, 0.1692649, 0.2686839, 0.4341792, 0.7328827", \
               "0.09128928, 0.1093644, 0.1521258, 0.2398798, 0.3984591, 0.6630827, 1.090977");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("0.007686458, 0.009698031, 0.01551366, 0.03188835, 0.07879165, 0.2128323, 0.5958022", \
               "0.008502827, 0.01020239, 0.01553751, 0.03212534, 0.07903341, 0.2129083, 0.5958295", \
               "0.01416311, 0.01602179, 0.02026021, 0.03352804, 0.07928873, 0.2129772, 0.5958471", \
               "0.02429859, 0.02707647, 0.0335352, 0.0472893, 0.08337934, 0.2130432, 0.5958541", \
               "0.04319134, 0.04745443, 0.05741334, 0.07758544, 0.1157799, 0.220648, 0.5958665", \
               "0.07862496, 0.08531007, 0.1005997, 0.1314995, 0.1879689, 0.2895057, 0.6052682", \
               "0.1451792, 0.1558762, 0.1804892, 0.2292263, 0.3161357, 0.4667624, 0.7419066");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("0.01305421, 0.01443548, 0.01818636, 0.02825673, 0.05617244, 0.1353465, 0.3612334", \
               "0.01263559, 0.0139661, 0.01767706, 0.02785126, 0.05595854, 0.1352471, 0.3611845", \
               "0.01244188, 0.01369052, 0.01726564, 0.02736296, 0.05560899, 0.1350667, 0.3610979", \
               "0.0125883, 0.013796, 0.01722939, 0.02705195, 0.05518552, 0.1347772, 0.3609488", \
               "0.01326224, 0.01441271, 0.01773845, 0.02732492, 0.05503731, 0.1344745, 0.3607749", \
               "0.01533594, 0.01639449, 0.01951743, 0.028771, 0.05592321, 0.1346702, 0.3606616", \
               "0.02088086, 0.02177762, 0.02455167, 0.033201, 0.05943223, 0.1368623, 0.361523");
                }
                fall_power ("power_outputs_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0014281, 0.0040792, 0.0116512, 0.033279, 0.0950539, 0.2715");
                    values("-0.00227512, -0.003325183, -0.006500196, -0.01600256, -0.04358527, -0.1226171, -0.348455", \
               "-0.002714989, -0.003736449, -0.006826832, -0.0161896, -0.04366632, -0.1226469, -0.348466", \
               "-0.003117746, -0.004165708, -0.007256754, -0.01650205, -0.04382305, -0.1227096, -0.3484887", \
               "-0.003278087, -0.004398773, -0.00760505, -0.01689136, -0.04408467, -0.1228304, -0.3485355", \
               "-0.002829133, -0.004051739, -0.007471448, -0.01705275, -0.04435977, -0.1230046, -0.3486099", \
               "-0.0009014529, -0.00226892, -0.006018693, -0.01617429, -0.04410882, -0.1230317, -0.3486441", \
               "0.004615765, 0.003052578, -0.00117846, -0.01231954, -0.0416899, -0.1219118, -0.3481852");
                }
            }
        }
    }
}
