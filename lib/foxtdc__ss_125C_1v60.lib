/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__ss_125C_1v60") {
    technology (cmos);
    define (foxtdc_capture_offset_rise, pin, float);
    define (foxtdc_capture_offset_fall, pin, float);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    default_max_transition : 0.75;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 50;
    slew_upper_threshold_pct_rise : 50;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 125;
    operating_conditions ("ss_125C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 125;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map (VPWR, 1.6);
    voltage_map (VGND, 0);
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_9x8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    power_lut_template ("energy_9x8") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_rise";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.000519679, 0.001343141, 0.002443638, 0.004270157, 0.005930455, 0.007569736, 0.009270157, 0.01112916, 0.01332251, 0.01617692, 0.02104318, 0.02703859, 0.03372564, 0.04240543", \
            "0, 0.00119734, 0.003094597, 0.005630141, 0.009838441, 0.01366377, 0.01744067, 0.02135844, 0.02564157, 0.03069506, 0.03727162, 0.04848348, 0.06229692, 0.07770387, 0.0977021", \
            "0, 0.002760535, 0.007134765, 0.0129806, 0.02268307, 0.03150258, 0.04021044, 0.04924307, 0.05911807, 0.07076916, 0.0859318, 0.1117814, 0.143629, 0.1791506, 0.2252576", \
            "0, 0.006365029, 0.01645079, 0.02992968, 0.05230088, 0.07263621, 0.09271413, 0.1135409, 0.1363099, 0.1631741, 0.1981349, 0.2577369, 0.3311687, 0.4130716, 0.5193817", \
            "0, 0.01466534, 0.03790344, 0.06895946, 0.1205038, 0.1673574, 0.213618, 0.2616038, 0.3140648, 0.3759611, 0.4565127, 0.5938385, 0.7630291, 0.9517376, 1.196681", \
            "0, 0.03382071, 0.08741162, 0.1590319, 0.2779018, 0.385954, 0.4926384, 0.6033018, 0.7242854, 0.8670287, 1.052794, 1.36949, 1.759672, 2.194865, 2.759745", \
            "0, 0.07795185, 0.2014712, 0.3665457, 0.6405235, 0.8895682, 1.13546, 1.390524, 1.669373, 1.998376, 2.426538, 3.156477, 4.055789, 5.058846, 6.360814");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005166052, 0.001372232, 0.002548432, 0.004522601, 0.006275369, 0.007926661, 0.009522601, 0.01109548, 0.0126822, 0.01446264, 0.01710101, 0.01968173, 0.0237131, 0.0390429", \
            "0, 0.001190258, 0.003161624, 0.005871587, 0.01042007, 0.01445845, 0.01826303, 0.02194007, 0.02556399, 0.02921978, 0.03332192, 0.03940074, 0.04534672, 0.05463498, 0.08995483", \
            "0, 0.002744207, 0.007289299, 0.01353727, 0.02402406, 0.03333476, 0.04210642, 0.05058406, 0.05893919, 0.06736782, 0.07682554, 0.09084059, 0.1045494, 0.125964, 0.2073959", \
            "0, 0.00632738, 0.0168071, 0.03121319, 0.05539282, 0.07686072, 0.09708574, 0.1166328, 0.1358974, 0.1553315, 0.1771384, 0.2094532, 0.2410619, 0.290438, 0.4781974", \
            "0, 0.0145786, 0.0387244, 0.07191674, 0.1276278, 0.1770909, 0.2236904, 0.2687278, 0.3131144, 0.3578916, 0.4081357, 0.4825906, 0.5554185, 0.6691837, 1.101791", \
            "0, 0.03362066, 0.08930489, 0.1658519, 0.2943309, 0.408401, 0.5158671, 0.6197309, 0.7220938, 0.8253573, 0.9412285, 1.112934, 1.280887, 1.543249, 2.540912", \
            "0, 0.07749077, 0.2058349, 0.3822648, 0.6783902, 0.9413054, 1.188999, 1.42839, 1.664322, 1.902329, 2.169396, 2.565152, 2.95226, 3.556965, 5.856435");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 8.790841;
        leakage_power () {
            when : "!A";
            value : 9.119859;
        }
        leakage_power () {
            when : "A";
            value : 8.461824;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.003258297;
            rise_capacitance : 0.003258297;
            fall_capacitance : 0.003222349;
            max_transition : 0.75;
        }
        pin (Y) {
            direction : output;
            function : "A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.25;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.07615458, 0.08127371, 0.09458218, 0.10113, 0.1292465, 0.223832, 0.4885422, 1.233573", \
                        "0.08546788, 0.09059331, 0.1038791, 0.1104278, 0.1385684, 0.2332409, 0.49799, 1.243037", \
                        "0.09697686, 0.1021566, 0.1155266, 0.1221017, 0.1503172, 0.2450629, 0.5098833, 1.25495", \
                        "0.1018432, 0.1070458, 0.1204513, 0.1270292, 0.1552779, 0.2500842, 0.514937, 1.260016", \
                        "0.1024326, 0.1076379, 0.1210564, 0.1276461, 0.1558687, 0.2506983, 0.5155501, 1.26063", \
                        "0.1310528, 0.1365012, 0.150267, 0.1569358, 0.1852804, 0.2802794, 0.5453569, 1.2905", \
                        "0.1763295, 0.1823897, 0.1971052, 0.2040296, 0.2328052, 0.3279201, 0.5932451, 1.338585", \
                        "0.2449939, 0.2525704, 0.2699194, 0.2776388, 0.3080508, 0.4036833, 0.6692081, 1.414858", \
                        "0.3463522, 0.3564978, 0.3795011, 0.3894175, 0.4254369, 0.5249661, 0.7920607, 1.538556");
                }
                rise_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01257416, 0.01495442, 0.02166944, 0.0251925, 0.04135592, 0.09943645, 0.2646488, 0.730192", \
                        "0.01276548, 0.01512857, 0.02178814, 0.02529002, 0.04138734, 0.09943767, 0.2646475, 0.7301921", \
                        "0.01323861, 0.01558711, 0.02217754, 0.02563749, 0.04161725, 0.099469, 0.2646486, 0.7301921", \
                        "0.01345268, 0.01578856, 0.02234317, 0.02579581, 0.04171248, 0.09951146, 0.2646488, 0.7301921", \
                        "0.01348049, 0.01581344, 0.02237226, 0.02582731, 0.04171153, 0.09952233, 0.2646489, 0.7301919", \
                        "0.01524958, 0.01748486, 0.0237481, 0.02706447, 0.04242248, 0.09976262, 0.2647798, 0.7301921", \
                        "0.01912468, 0.02116924, 0.02690424, 0.02991564, 0.04427012, 0.1002651, 0.2650499, 0.7303347", \
                        "0.02627255, 0.02862694, 0.03423788, 0.03687607, 0.04931942, 0.1018674, 0.2656514, 0.730724", \
                        "0.03686106, 0.04042111, 0.04802339, 0.05115564, 0.06296295, 0.1084585, 0.2683969, 0.7320171");
                }
                cell_fall ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.08469074, 0.08930248, 0.1005566, 0.1057835, 0.1267696, 0.1916828, 0.3689361, 0.8665955", \
                        "0.09055977, 0.0951703, 0.1064343, 0.11167, 0.1326815, 0.1976249, 0.3749137, 0.8726314", \
                        "0.09884897, 0.1034861, 0.114824, 0.1200972, 0.1412107, 0.2062648, 0.3836215, 0.8814348", \
                        "0.1027125, 0.1073596, 0.1187178, 0.1239959, 0.1451653, 0.2102927, 0.3876844, 0.8855377", \
                        "0.1031936, 0.1078392, 0.1191963, 0.1244842, 0.1456542, 0.2107937, 0.388188, 0.8860485", \
                        "0.1280527, 0.1328423, 0.1445344, 0.1499506, 0.1715323, 0.2371069, 0.414789, 0.9129348", \
                        "0.1675488, 0.172862, 0.1855708, 0.1914089, 0.2142177, 0.2812491, 0.4594558, 0.9581275", \
                        "0.219493, 0.2259028, 0.2408458, 0.247499, 0.2727706, 0.3429461, 0.5223323, 1.021672", \
                        "0.275239, 0.2834577, 0.3024163, 0.3106858, 0.3409044, 0.4176659, 0.5994142, 1.099483");
                }
                fall_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01187609, 0.01376194, 0.01869912, 0.02115496, 0.03161358, 0.06776056, 0.1747522, 0.4801554", \
                        "0.01192288, 0.01380119, 0.0187463, 0.0211896, 0.03162249, 0.067765, 0.1747522, 0.4801554", \
                        "0.0121018, 0.01400327, 0.01894586, 0.02138906, 0.03180159, 0.06783819, 0.1747554, 0.4801554", \
                        "0.0121678, 0.01407784, 0.01902835, 0.02145691, 0.03188877, 0.06790587, 0.1747596, 0.4801554", \
                        "0.01216998, 0.01408375, 0.01902638, 0.02146002, 0.03188817, 0.06791572, 0.17476, 0.4801553", \
                        "0.01317332, 0.01506251, 0.01997043, 0.02238266, 0.03269521, 0.06833609, 0.1749429, 0.4801565", \
                        "0.01577941, 0.01778955, 0.0227575, 0.02518454, 0.03535087, 0.07013622, 0.1754742, 0.4803421", \
                        "0.02147897, 0.02364184, 0.02874766, 0.03113785, 0.04096196, 0.07431658, 0.1771191, 0.4810448", \
                        "0.03042741, 0.03316667, 0.0392658, 0.04195657, 0.05209829, 0.08329616, 0.1806231, 0.4826255");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.007990315, 0.008079993, 0.008269715, 0.008340548, 0.008537488, 0.008685915, 0.00793041, 0.00319833", \
                        "0.007808045, 0.007887946, 0.008063409, 0.008133628, 0.008338761, 0.008524318, 0.007856323, 0.003243223", \
                        "0.007635306, 0.007704462, 0.007863193, 0.007927354, 0.008121616, 0.008348248, 0.007801285, 0.003362888", \
                        "0.007577442, 0.007642702, 0.007793017, 0.007854499, 0.008055636, 0.008291315, 0.007810107, 0.003482749", \
                        "0.007570539, 0.007635776, 0.007784553, 0.007847473, 0.008045874, 0.008283193, 0.007808028, 0.003492556", \
                        "0.007396992, 0.007440891, 0.007551208, 0.007602531, 0.007779709, 0.008048502, 0.007895169, 0.004300619", \
                        "0.007596763, 0.007617685, 0.007673501, 0.007706243, 0.007839004, 0.008091558, 0.008241308, 0.006084641", \
                        "0.008865142, 0.008854627, 0.008852175, 0.008861852, 0.008920127, 0.009092043, 0.009319283, 0.008842715", \
                        "0.01287238, 0.01282786, 0.01274999, 0.01272686, 0.01267823, 0.01269808, 0.01285236, 0.01300311");
                }
                fall_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.021252, 0.025966, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052943, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01623981, 0.01635571, 0.01657247, 0.01664565, 0.01682636, 0.01699013, 0.0170706, 0.0171068", \
                        "0.01606808, 0.01618051, 0.01639789, 0.01647379, 0.01666153, 0.01683602, 0.01692305, 0.01697091", \
                        "0.01590799, 0.01601272, 0.0162239, 0.01629972, 0.01649768, 0.01669253, 0.01679351, 0.01685729", \
                        "0.01585471, 0.01595565, 0.01616388, 0.01623884, 0.01643872, 0.01664474, 0.01675261, 0.01682426", \
                        "0.01585019, 0.01594918, 0.01615669, 0.01623261, 0.01643268, 0.016639, 0.01674843, 0.01681964", \
                        "0.01570109, 0.01578406, 0.01596695, 0.01603927, 0.01625187, 0.01651092, 0.0166637, 0.01678243", \
                        "0.01592234, 0.01597728, 0.01611459, 0.01617312, 0.016373, 0.01667678, 0.01688519, 0.01704622", \
                        "0.01709175, 0.017105, 0.01716913, 0.01720598, 0.01735412, 0.01764927, 0.01790839, 0.01807359", \
                        "0.02051873, 0.02046512, 0.02041265, 0.02041066, 0.02046069, 0.02067196, 0.02094087, 0.02112437");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 23.70272;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 20.07655;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 20.08909;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 25.53265;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 28.54497;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 25.5398;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 22.50973;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 17.74095;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 17.75352;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 27.10349;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 26.21351;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 26.22585;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 27.10254;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.004714814;
            rise_capacitance : 0.004687701;
            fall_capacitance : 0.004714814;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2333984, 0.2636719, 0.3974609");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.3212891, 0.3105469, 0.3984375");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002058597;
            rise_capacitance : 0.002058597;
            fall_capacitance : 0.002049426;
            max_transition : 0.75;
            foxtdc_capture_offset_rise : 0.1152893;
            foxtdc_capture_offset_fall : 0.08938096;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.025853, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1694336, 0.1218262, 0.08813477", \
                        "0.1994629, 0.1518555, 0.1181641", \
                        "0.3144531, 0.2653809, 0.2294922");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.021349, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1796875, 0.1188965, 0.06030273", \
                        "0.1950684, 0.1342773, 0.07568359", \
                        "0.2858887, 0.2250977, 0.1657715");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.025853, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.0546875, -0.03051758, -0.006347656", \
                        "-0.08618164, -0.05761719, -0.03491211", \
                        "-0.190918, -0.1623535, -0.1345215");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.021349, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.004638672, 0.04931641, 0.09838867", \
                        "-0.008544922, 0.03540039, 0.08300781", \
                        "-0.07885742, -0.03491211, 0.01049805");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005588694;
            rise_capacitance : 0.005588694;
            fall_capacitance : 0.005476668;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.2172852, -0.2736816, -0.3322754", \
                        "-0.1865234, -0.2473145, -0.3110352", \
                        "-0.06640625, -0.1330566, -0.2019043");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.2558594, 0.3093262, 0.3657227", \
                        "0.2741699, 0.3269043, 0.3833008", \
                        "0.3151855, 0.3671875, 0.4228516");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2841797, 0.3242188, 0.4150391");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.11;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.4446505, 0.4577143, 0.4852733, 0.5417807, 0.6636719, 0.9513172, 1.655627", \
                        "0.4549796, 0.4680436, 0.4956044, 0.5521159, 0.6740122, 0.9616669, 1.665984", \
                        "0.4751252, 0.4881888, 0.5157542, 0.5722641, 0.6941681, 0.9818459, 1.686178", \
                        "0.5098539, 0.5229112, 0.5504639, 0.6069622, 0.7288483, 1.016556, 1.720933", \
                        "0.5670585, 0.5801098, 0.6076506, 0.6641232, 0.7859826, 1.073743, 1.778238", \
                        "0.6573304, 0.6703767, 0.6979097, 0.7543617, 0.8762233, 1.164024, 1.868632", \
                        "0.7940202, 0.8070751, 0.8346151, 0.8910812, 1.012951, 1.300823, 2.005536");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03516771, 0.04018511, 0.05136211, 0.07726846, 0.1430753, 0.3169067, 0.756097", \
                        "0.03518297, 0.04018702, 0.05136575, 0.07727026, 0.1430772, 0.3169072, 0.7560961", \
                        "0.03517527, 0.04018978, 0.05135804, 0.07727218, 0.1430786, 0.3169073, 0.7560962", \
                        "0.03515573, 0.04017412, 0.05135582, 0.07726645, 0.1430766, 0.316907, 0.7560969", \
                        "0.03516118, 0.04017319, 0.05133962, 0.07724168, 0.1430416, 0.3168748, 0.7560937", \
                        "0.03514289, 0.04015154, 0.0513302, 0.07722063, 0.1430243, 0.316818, 0.7560064", \
                        "0.03516795, 0.0401872, 0.05134627, 0.07724533, 0.1430114, 0.3168046, 0.7559323");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.4482907, 0.4585583, 0.4805592, 0.5262405, 0.6255319, 0.8599296, 1.43231", \
                        "0.4580488, 0.4683412, 0.4903261, 0.5360134, 0.6352969, 0.8696903, 1.442086", \
                        "0.478059, 0.4883589, 0.5103329, 0.5560168, 0.6552929, 0.8896761, 1.462087", \
                        "0.5137969, 0.5240879, 0.5460764, 0.5917667, 0.6910349, 0.9253885, 1.497823", \
                        "0.572581, 0.5828686, 0.6048814, 0.6505856, 0.7498366, 0.9841332, 1.556575", \
                        "0.6652693, 0.6755715, 0.697586, 0.7432969, 0.8425134, 1.076713, 1.649187", \
                        "0.806217, 0.8165077, 0.8385223, 0.8842212, 0.9834065, 1.217508, 1.789954");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02595588, 0.03010821, 0.03955797, 0.06130962, 0.1148871, 0.2540282, 0.6049005", \
                        "0.02595181, 0.0301089, 0.0395664, 0.06132085, 0.1148888, 0.2540287, 0.6049006", \
                        "0.02595246, 0.03010775, 0.03956537, 0.06131308, 0.1148906, 0.2540291, 0.6049005", \
                        "0.02595442, 0.03010405, 0.03954257, 0.06131642, 0.1148908, 0.2540293, 0.6049005", \
                        "0.02595955, 0.0301081, 0.03956586, 0.06133266, 0.1149178, 0.2540602, 0.6049039", \
                        "0.0259673, 0.03012379, 0.03956858, 0.06135072, 0.114939, 0.2540905, 0.6049693", \
                        "0.02596582, 0.03012115, 0.03958201, 0.06133941, 0.1149515, 0.2541066, 0.6050197");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03742662, 0.03746979, 0.03755715, 0.03770255, 0.03785989, 0.03785694, 0.03750903", \
                        "0.03726244, 0.03730241, 0.03738648, 0.03752987, 0.03768837, 0.03769243, 0.0373512", \
                        "0.03696285, 0.03699727, 0.03707432, 0.03721283, 0.03737316, 0.03739213, 0.03706988", \
                        "0.03659026, 0.03661965, 0.03668782, 0.03681836, 0.03697576, 0.03702306, 0.03675002", \
                        "0.0364113, 0.03643698, 0.03649882, 0.03661818, 0.03676699, 0.03685026, 0.03668797", \
                        "0.03715487, 0.03717772, 0.0372336, 0.03734199, 0.03747785, 0.03757345, 0.03755954", \
                        "0.04060767, 0.04062858, 0.04068026, 0.04078077, 0.04090375, 0.04099185, 0.04104408");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03998723, 0.04004664, 0.04016264, 0.04034325, 0.04055336, 0.04080038, 0.04103533", \
                        "0.03977499, 0.03983491, 0.03994766, 0.04012224, 0.04033555, 0.04057976, 0.04081303", \
                        "0.03944085, 0.03949873, 0.03961059, 0.03978007, 0.03998982, 0.04022871, 0.04046627", \
                        "0.03910497, 0.03916014, 0.03926613, 0.03943044, 0.03963224, 0.03986082, 0.04009815", \
                        "0.03913689, 0.03918881, 0.03928905, 0.0394428, 0.03962667, 0.03983237, 0.04006373", \
                        "0.04029809, 0.04034787, 0.04044243, 0.04058337, 0.0407426, 0.04091072, 0.04112319", \
                        "0.04437417, 0.04442241, 0.04451196, 0.0446415, 0.04477629, 0.04490306, 0.04508061");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1495909, 0.1594993, 0.1807799, 0.225371, 0.3238539, 0.5618005, 1.133554", \
                        "0.1560601, 0.1659801, 0.1872667, 0.2318824, 0.3303815, 0.5683328, 1.140074", \
                        "0.1703885, 0.1803236, 0.2016808, 0.246385, 0.3449679, 0.5829481, 1.154666", \
                        "0.1996913, 0.2097143, 0.2312749, 0.2763463, 0.3753677, 0.6134579, 1.185143", \
                        "0.2538426, 0.264345, 0.2867685, 0.3329871, 0.4330508, 0.6714669, 1.243143", \
                        "0.3354072, 0.3472558, 0.3720003, 0.4215078, 0.5246087, 0.7641187, 1.335817", \
                        "0.4330733, 0.4477288, 0.4775287, 0.5340916, 0.6440309, 0.8865678, 1.458471");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02386882, 0.02803147, 0.037594, 0.05961245, 0.1141272, 0.2582481, 0.6052619", \
                        "0.02387822, 0.02804703, 0.03757223, 0.05961216, 0.1141381, 0.2582526, 0.6052405", \
                        "0.02404322, 0.02821868, 0.03773174, 0.05971232, 0.1141916, 0.2582671, 0.6051847", \
                        "0.02467949, 0.02885885, 0.03833168, 0.06023819, 0.1146289, 0.25837, 0.6050535", \
                        "0.02706441, 0.03121603, 0.04068964, 0.06226893, 0.1159444, 0.2587227, 0.6049014", \
                        "0.03313053, 0.03742731, 0.04686427, 0.06814899, 0.1204305, 0.2603748, 0.6049354", \
                        "0.04526034, 0.05012583, 0.06022414, 0.08119068, 0.130924, 0.2652377, 0.6058069");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04072458, 0.04079827, 0.04091527, 0.0410615, 0.04119918, 0.04132742, 0.04145353", \
                        "0.04064443, 0.04071445, 0.04083238, 0.04098015, 0.0411186, 0.04124516, 0.04136997", \
                        "0.04050292, 0.04056943, 0.04068282, 0.04083472, 0.04097817, 0.04110558, 0.04122916", \
                        "0.04030512, 0.04036011, 0.04046249, 0.04061541, 0.04077174, 0.04090751, 0.04103579", \
                        "0.04013711, 0.04017493, 0.04025667, 0.04039861, 0.04056709, 0.04072018, 0.04085825", \
                        "0.04032656, 0.04034177, 0.04038748, 0.04048948, 0.04064113, 0.04080074, 0.04094774", \
                        "0.04192265, 0.04190406, 0.04189227, 0.04191858, 0.04200254, 0.04212184, 0.04224943");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.04104234;
        leakage_power () {
            when : "!T&!TN";
            value : 0.0475995;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.03686701;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.03299229;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.04671057;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (T) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002875562;
            rise_capacitance : 0.002875562;
            fall_capacitance : 0.002769689;
            max_transition : 0.75;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002446433;
            rise_capacitance : 0.002446433;
            fall_capacitance : 0.002293478;
            max_transition : 0.75;
        }
        pin (H) {
            direction : output;
            function : "T&!TN";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.055;
            timing () {
                related_pin : "T";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.171563, 0.1870113, 0.2203596, 0.2922404, 0.4481403, 0.78808, 1.531235", \
                        "0.1813329, 0.1967634, 0.2301674, 0.3021508, 0.4581626, 0.7981733, 1.54135", \
                        "0.1998536, 0.2152796, 0.2486957, 0.3208107, 0.47704, 0.8172212, 1.560483", \
                        "0.2318126, 0.247211, 0.2806105, 0.3528263, 0.5093285, 0.8498163, 1.593274", \
                        "0.2834996, 0.2988891, 0.3322454, 0.4044627, 0.561142, 0.9020216, 1.645803", \
                        "0.3620143, 0.3774994, 0.4109191, 0.4830793, 0.639773, 0.9809269, 1.725139", \
                        "0.4701016, 0.486291, 0.5204377, 0.5928279, 0.7494061, 1.090609, 1.835135");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.04220477, 0.05120061, 0.07094662, 0.1142585, 0.2091632, 0.4168933, 0.8714439", \
                        "0.04221989, 0.05120048, 0.07095092, 0.1142593, 0.2091643, 0.416893, 0.8714439", \
                        "0.04232522, 0.05129348, 0.07100786, 0.1142674, 0.2091629, 0.4168925, 0.8714437", \
                        "0.04251746, 0.05145628, 0.07113306, 0.1143796, 0.2092416, 0.4168976, 0.8714439", \
                        "0.04303242, 0.05188744, 0.07141613, 0.1145399, 0.2093424, 0.417027, 0.8714774", \
                        "0.04460931, 0.053248, 0.07235544, 0.1149375, 0.2095042, 0.4171755, 0.8716183", \
                        "0.04957708, 0.05791943, 0.07608799, 0.1168525, 0.2099651, 0.4173783, 0.8718427");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1521941, 0.158617, 0.1719783, 0.1992536, 0.255775, 0.3765336, 0.6390416", \
                        "0.1591817, 0.1656199, 0.1789862, 0.2062823, 0.2628158, 0.3835709, 0.6460809", \
                        "0.1755844, 0.1820458, 0.1954453, 0.2227707, 0.2793294, 0.4001002, 0.6626122", \
                        "0.2103516, 0.2168849, 0.2304171, 0.2579435, 0.3147069, 0.4356277, 0.6981429", \
                        "0.278067, 0.2848483, 0.298763, 0.3267967, 0.3840214, 0.5051412, 0.7678291", \
                        "0.3940564, 0.4013405, 0.4161946, 0.4455806, 0.5041375, 0.6259438, 0.8889642", \
                        "0.5786166, 0.5871093, 0.6039782, 0.6362176, 0.6976074, 0.8207917, 1.084236");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02796477, 0.03118181, 0.03807379, 0.05274528, 0.08494221, 0.1573613, 0.3183267", \
                        "0.02796395, 0.03118965, 0.03808342, 0.0527383, 0.08494024, 0.1573609, 0.3183265", \
                        "0.0281549, 0.03136763, 0.03820277, 0.05285048, 0.08498862, 0.1573709, 0.3183271", \
                        "0.02862477, 0.03185093, 0.03867619, 0.05326336, 0.08531735, 0.1575891, 0.3183538", \
                        "0.03046241, 0.0337048, 0.04047166, 0.05482812, 0.08637993, 0.1580381, 0.3185842", \
                        "0.03515058, 0.03826338, 0.04496272, 0.0590039, 0.08966065, 0.1597793, 0.319413", \
                        "0.04580249, 0.04897253, 0.05538158, 0.068592, 0.09723502, 0.1638449, 0.3209715");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.006836387, 0.006867876, 0.006912383, 0.006960213, 0.006995267, 0.007013838, 0.00702207", \
                        "0.006744599, 0.006775908, 0.006822292, 0.006875523, 0.006916605, 0.006938655, 0.005986101", \
                        "0.006594468, 0.006621497, 0.006668628, 0.006728473, 0.006781154, 0.006789504, 0.006582237", \
                        "0.006404086, 0.006429464, 0.00647271, 0.00653496, 0.006600937, 0.006648516, 0.006672612", \
                        "0.006257521, 0.006278806, 0.00631706, 0.006376348, 0.006448539, 0.006513227, 0.006554578", \
                        "0.00626018, 0.00627738, 0.006309482, 0.006361363, 0.006432383, 0.006508337, 0.006568667", \
                        "0.006601893, 0.006616385, 0.006642611, 0.006685791, 0.006749279, 0.006827222, 0.006901819");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01245376, 0.01249491, 0.01255377, 0.01262502, 0.01269512, 0.0127552, 0.01280867", \
                        "0.01236213, 0.01240288, 0.01246161, 0.012531, 0.01260109, 0.01266265, 0.01271556", \
                        "0.01222992, 0.01226945, 0.01232728, 0.01239777, 0.01246994, 0.01253315, 0.01258705", \
                        "0.01209109, 0.01212738, 0.01218534, 0.01226037, 0.01233765, 0.01240602, 0.01246265", \
                        "0.01199247, 0.0120257, 0.01208013, 0.01215808, 0.01224603, 0.01232594, 0.01239022", \
                        "0.01200896, 0.01203547, 0.01208318, 0.0121573, 0.01225152, 0.01234363, 0.01241956", \
                        "0.01229423, 0.01231367, 0.01235008, 0.01241274, 0.01250214, 0.01260167, 0.01268957");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09489818, 0.110243, 0.1433763, 0.214958, 0.3706143, 0.7104587, 1.453581", \
                        "0.09951303, 0.1150751, 0.1485888, 0.2206497, 0.3767366, 0.7168671, 1.460149", \
                        "0.1122087, 0.1281768, 0.1622248, 0.2347573, 0.3914835, 0.7321442, 1.475756", \
                        "0.1413443, 0.158107, 0.1933537, 0.2682633, 0.4266114, 0.7679734, 1.51216", \
                        "0.1978693, 0.2180579, 0.258742, 0.3396313, 0.5043675, 0.8516593, 1.596505", \
                        "0.2901141, 0.3187104, 0.3740838, 0.4775359, 0.6654427, 1.03034, 1.792089", \
                        "0.4296094, 0.4733369, 0.5569307, 0.7058138, 0.9588619, 1.392528, 2.201361");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.04183579, 0.0509532, 0.07084874, 0.1142459, 0.2091634, 0.4168935, 0.8714437", \
                        "0.04187252, 0.05089193, 0.07080646, 0.1142413, 0.2091639, 0.416893, 0.8714438", \
                        "0.0433262, 0.05235793, 0.07211495, 0.1146473, 0.209158, 0.4168929, 0.8714437", \
                        "0.0491063, 0.05780963, 0.07647334, 0.11883, 0.2117751, 0.4169008, 0.8714438", \
                        "0.0679571, 0.07650438, 0.09464766, 0.1334051, 0.2224789, 0.4253071, 0.8720755", \
                        "0.1061582, 0.1165427, 0.1372771, 0.17909, 0.2634969, 0.452989, 0.893878", \
                        "0.1730932, 0.1889078, 0.2187428, 0.272188, 0.3684223, 0.5553342, 0.9635692");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.04283871, 0.0482303, 0.05989416, 0.08509101, 0.1399249, 0.2596465, 0.5214541", \
                        "0.05226439, 0.05812671, 0.07034925, 0.09576785, 0.1507024, 0.2704931, 0.5323389", \
                        "0.06830229, 0.07533158, 0.08971191, 0.1182105, 0.1752339, 0.2950784, 0.5569571", \
                        "0.09413905, 0.1035844, 0.1223187, 0.1571004, 0.223119, 0.3510651, 0.6135438", \
                        "0.133452, 0.1471246, 0.1735132, 0.220914, 0.3056662, 0.4558246, 0.7409213", \
                        "0.189388, 0.2102166, 0.2497313, 0.3196789, 0.4380437, 0.6353065, 0.9742015", \
                        "0.2601382, 0.2922052, 0.3535961, 0.4622629, 0.6390076, 0.9208847, 1.370961");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01467802, 0.01779411, 0.02475105, 0.04009303, 0.0737075, 0.1472859, 0.3083044", \
                        "0.01658626, 0.01968127, 0.02638013, 0.04080549, 0.07370954, 0.1472866, 0.3083059", \
                        "0.02076975, 0.0240251, 0.03112293, 0.0462121, 0.07764094, 0.1477937, 0.3083049", \
                        "0.02970264, 0.03355333, 0.04168884, 0.05771471, 0.09049229, 0.159712, 0.3107445", \
                        "0.04731101, 0.05232976, 0.0623569, 0.08114688, 0.1182799, 0.1901637, 0.3413861", \
                        "0.07964225, 0.08709194, 0.1011199, 0.1258643, 0.1711103, 0.2538819, 0.4123446", \
                        "0.1377623, 0.1484074, 0.1690648, 0.2067594, 0.2686563, 0.3731074, 0.5574122");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.007325601, 0.007351148, 0.007384866, 0.007416389, 0.007436306, 0.007450046, 0.00745704", \
                        "0.007211035, 0.007248201, 0.007300743, 0.007359633, 0.007404665, 0.007433281, 0.007449427", \
                        "0.007064056, 0.007105201, 0.007172156, 0.007257954, 0.007339444, 0.007397198, 0.007430796", \
                        "0.006941287, 0.006972453, 0.007029609, 0.00711867, 0.007227576, 0.007325599, 0.007390886", \
                        "0.006887398, 0.006902886, 0.006934534, 0.006994778, 0.007092139, 0.007212143, 0.007318127", \
                        "0.00695428, 0.006952655, 0.006953422, 0.006966581, 0.007008262, 0.007092961, 0.007209342", \
                        "0.007292956, 0.00726751, 0.007225451, 0.007169602, 0.007116367, 0.007096429, 0.007135844");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("8.307134e-05, 0.0001045127, 0.0001329404, 0.0001584369, 0.0001778745, 0.0001887416, 0.0001945343", \
                        "1.657858e-05, 5.63822e-05, 0.0001093676, 0.0001612411, 0.0002020442, 0.0002256691, -2.197615e-05", \
                        "-0.0001277296, -6.998903e-05, 1.486737e-05, 0.0001073522, 0.0001824092, 0.0002317914, -0.0006446925", \
                        "-0.0003380506, -0.0002739556, -0.0001697195, -2.970012e-05, 0.0001027415, 0.0001966418, 0.0002519863", \
                        "-0.0005091319, -0.000465878, -0.0003797415, -0.0002364899, -5.745959e-05, 0.0001000616, 0.0002035997", \
                        "-0.0004971912, -0.0004868715, -0.000457738, -0.0003836435, -0.0002397974, -5.250907e-05, 0.0001091644", \
                        "-9.166165e-05, -0.0001209517, -0.0001651524, -0.0002101549, -0.0002148334, -0.000133712, 1.318988e-05");
                }
            }
        }
    }
    cell ("foxtdc__tie") {
        area : 11.0976;
        cell_leakage_power : 0;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pin (HI) {
            direction : output;
            function : "1";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (LO) {
            direction : output;
            function : "0";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
    }
    cell ("foxtdc__welltap") {
        area : 5.5488;
        dont_use : true;
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
    }
}
