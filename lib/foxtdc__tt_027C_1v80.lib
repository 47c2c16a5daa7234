/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_027C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    default_max_transition : 1.5;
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
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 27;
    operating_conditions ("tt_027C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 27;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_rise";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0003922114, 0.001034771, 0.001919332, 0.003421419, 0.004806676, 0.006191933, 0.00764395, 0.009235049, 0.01106537, 0.01342142, 0.01748261, 0.02243394, 0.0278025, 0.03423366", \
            "0, 0.0009040473, 0.002385146, 0.004424061, 0.00788637, 0.01107939, 0.01427241, 0.0176193, 0.02128679, 0.02550567, 0.03093637, 0.04029743, 0.05171022, 0.06408477, 0.07890858", \
            "0, 0.002083819, 0.005497736, 0.01019741, 0.018178, 0.02553787, 0.03289774, 0.04061231, 0.04906581, 0.0587903, 0.071308, 0.09288513, 0.1191915, 0.1477147, 0.1818834", \
            "0, 0.00480459, 0.01267594, 0.02351182, 0.04191238, 0.05888178, 0.07585118, 0.09363839, 0.1131293, 0.1355508, 0.1644124, 0.214162, 0.2748157, 0.3405807, 0.4193623", \
            "0, 0.01107213, 0.02921157, 0.05418275, 0.09658665, 0.1356925, 0.1747983, 0.2157887, 0.2607054, 0.3123754, 0.3788866, 0.4935342, 0.63331, 0.7848647, 0.9664162", \
            "0, 0.0255212, 0.06733252, 0.124891, 0.2226317, 0.3127704, 0.4029091, 0.4973918, 0.6009246, 0.7200235, 0.8733317, 1.137594, 1.459776, 1.809109, 2.227584", \
            "0, 0.05883171, 0.1552156, 0.2878999, 0.5132128, 0.7210014, 0.92879, 1.146592, 1.385257, 1.659805, 2.013213, 2.622392, 3.36509, 4.170376, 5.135049");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005493562, 0.001450644, 0.002690987, 0.004776824, 0.006613734, 0.008330472, 0.009969957, 0.01155365, 0.01312446, 0.01477682, 0.01703004, 0.0191073, 0.02206438, 0.03104292", \
            "0, 0.001266266, 0.003343734, 0.006202725, 0.01101058, 0.01524466, 0.01920174, 0.02298075, 0.02663116, 0.03025189, 0.03406058, 0.03925425, 0.04404232, 0.05085839, 0.07155393", \
            "0, 0.00291873, 0.00770727, 0.01429721, 0.02537927, 0.03513877, 0.0442598, 0.05297038, 0.06138453, 0.06973027, 0.07850927, 0.09048062, 0.1015171, 0.117228, 0.164931", \
            "0, 0.006729614, 0.01777039, 0.03296459, 0.05851609, 0.08101824, 0.1020483, 0.122132, 0.1415322, 0.1607747, 0.1810161, 0.208618, 0.2340644, 0.2702886, 0.3802758", \
            "0, 0.01550833, 0.04095167, 0.07596657, 0.1348497, 0.1867057, 0.2351692, 0.2814519, 0.3261595, 0.3705036, 0.4171497, 0.4807581, 0.539399, 0.6228774, 0.8763416", \
            "0, 0.03574661, 0.09439339, 0.1751025, 0.3108279, 0.4303557, 0.5420638, 0.6487451, 0.7517959, 0.8540088, 0.9615279, 1.108145, 1.243312, 1.435729, 2.019963", \
            "0, 0.08240343, 0.2175966, 0.4036481, 0.7165236, 0.9920601, 1.249571, 1.495494, 1.733047, 1.96867, 2.216524, 2.554506, 2.866094, 3.309657, 4.656438");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.6142896;
        leakage_power () {
            when : "!A";
            value : 0.6555513;
        }
        leakage_power () {
            when : "A";
            value : 0.5730279;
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
            capacitance : 0.003625095;
            rise_capacitance : 0.003625095;
            fall_capacitance : 0.003624854;
            max_transition : 1.5;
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
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.05163784, 0.05553893, 0.06590919, 0.09373542, 0.1701395, 0.3838249, 0.9850863", \
                        "0.05823018, 0.06212624, 0.07248734, 0.1002799, 0.17678, 0.3905149, 0.9917965", \
                        "0.06948396, 0.07341396, 0.08378332, 0.111568, 0.1881732, 0.4020215, 1.00335", \
                        "0.08699454, 0.09106721, 0.1015754, 0.1293529, 0.2059927, 0.4200306, 1.021445", \
                        "0.1113777, 0.1159178, 0.1270448, 0.1549879, 0.2314889, 0.4456815, 1.047269", \
                        "0.1405075, 0.1463178, 0.1595334, 0.1889651, 0.2653867, 0.4795151, 1.081284", \
                        "0.1671874, 0.1749729, 0.1927278, 0.2283274, 0.3069862, 0.5220588, 1.123996");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02008113, 0.02474869, 0.03823308, 0.07744606, 0.1893632, 0.5049812, 1.394149", \
                        "0.02035733, 0.02496416, 0.03836091, 0.07752144, 0.1893743, 0.5049764, 1.394148", \
                        "0.02106472, 0.02559101, 0.0387929, 0.07770231, 0.1894343, 0.5049772, 1.394148", \
                        "0.0228934, 0.02718575, 0.03988589, 0.07816245, 0.1896286, 0.5050674, 1.394149", \
                        "0.0273049, 0.03122285, 0.04279274, 0.07931793, 0.1899596, 0.5053227, 1.394241", \
                        "0.03617893, 0.04019019, 0.0507282, 0.08358038, 0.1910077, 0.5057662, 1.394535", \
                        "0.05094594, 0.05625907, 0.06819931, 0.09764149, 0.1969525, 0.508266, 1.39526");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.06056598, 0.0637752, 0.07148058, 0.0890554, 0.1314341, 0.2458447, 0.5672837", \
                        "0.06578191, 0.06898819, 0.07669296, 0.09428758, 0.1366936, 0.2511119, 0.5725563", \
                        "0.07768039, 0.08091351, 0.08870647, 0.1064612, 0.1490159, 0.2634868, 0.5849566", \
                        "0.1008456, 0.1042777, 0.1124521, 0.1307499, 0.1737801, 0.2884344, 0.6099115", \
                        "0.1376202, 0.1416398, 0.1509669, 0.1709441, 0.215472, 0.330608, 0.6522293", \
                        "0.189066, 0.1942013, 0.2060887, 0.2299037, 0.2778749, 0.3940859, 0.7160816", \
                        "0.2631368, 0.2697072, 0.2849017, 0.3155432, 0.3715995, 0.4912244, 0.8131813");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01555528, 0.01807695, 0.02469452, 0.04228084, 0.09247233, 0.2394378, 0.6578921", \
                        "0.01560706, 0.01812712, 0.02473428, 0.0423151, 0.09246846, 0.2394267, 0.6578905", \
                        "0.01602629, 0.0185481, 0.02513835, 0.04262467, 0.09257593, 0.2394493, 0.6578909", \
                        "0.01774229, 0.02025733, 0.02672769, 0.04386668, 0.09327916, 0.239621, 0.6578933", \
                        "0.02259064, 0.02510249, 0.03141125, 0.04794471, 0.09575814, 0.2404243, 0.6580828", \
                        "0.03135308, 0.03434773, 0.04137496, 0.05736043, 0.1018569, 0.2426918, 0.6590313", \
                        "0.044189, 0.04797533, 0.05674915, 0.07487528, 0.1162263, 0.2481261, 0.6606799");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009446781, 0.009562826, 0.009817846, 0.01020433, 0.01048297, 0.01050471, 0.009665032", \
                        "0.009219975, 0.009320845, 0.009551374, 0.009935865, 0.01027575, 0.01034721, 0.009620379", \
                        "0.00892437, 0.009002381, 0.009192327, 0.009539324, 0.009927741, 0.01007924, 0.009439188", \
                        "0.008704601, 0.008755965, 0.008888419, 0.009178929, 0.009574504, 0.009835228, 0.009381421", \
                        "0.008941056, 0.008959448, 0.009024266, 0.009211808, 0.009564176, 0.009908644, 0.009772813", \
                        "0.01061687, 0.01060154, 0.01058665, 0.01064568, 0.01087409, 0.01121433, 0.01140014", \
                        "0.01624852, 0.016186, 0.01607387, 0.01594498, 0.01594708, 0.01615825, 0.01644032");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02005647, 0.02019858, 0.02047042, 0.02077974, 0.02096932, 0.02105193, 0.02108579", \
                        "0.01977835, 0.01991445, 0.0201793, 0.02049945, 0.02070889, 0.02080268, 0.02084053", \
                        "0.01951685, 0.01963487, 0.0198825, 0.02022052, 0.02047832, 0.02060501, 0.02065916", \
                        "0.01947539, 0.01956842, 0.01977818, 0.020122, 0.0204534, 0.02064246, 0.02073319", \
                        "0.02010789, 0.02016266, 0.02031268, 0.02061825, 0.02098967, 0.02125735, 0.02139408", \
                        "0.02241622, 0.0223977, 0.02243693, 0.02264061, 0.02299106, 0.02331643, 0.02350426", \
                        "0.02877232, 0.02861705, 0.02843365, 0.0284261, 0.02866229, 0.02899349, 0.02923591");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.970201;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.7883589;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.7884091;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 1.109049;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 1.227409;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 1.019272;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 0.900792;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 0.6736234;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.6737131;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 1.111579;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 1.117094;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 1.117183;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 1.115929;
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
            capacitance : 0.004140842;
            rise_capacitance : 0.003856054;
            fall_capacitance : 0.004140842;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1757813, 0.2236328, 0.3730469");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2197266, 0.2470703, 0.3525391");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002392181;
            rise_capacitance : 0.002392168;
            fall_capacitance : 0.002392181;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.07788086, 0.04711914, 0.0222168", \
                        "0.1159668, 0.08447266, 0.05883789", \
                        "0.15625, 0.1225586, 0.09619141");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.05883789, 0.01782227, -0.02539062", \
                        "0.1005859, 0.05810547, 0.01489258", \
                        "0.1547852, 0.1108398, 0.06689453");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.03564453, -0.009277344, 0.01342773", \
                        "-0.0715332, -0.04443359, -0.02099609", \
                        "-0.1066895, -0.07885742, -0.0546875");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.02587891, 0.06689453, 0.1086426", \
                        "-0.007080078, 0.03100586, 0.07202148", \
                        "-0.04589844, -0.009277344, 0.03027344");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005756004;
            rise_capacitance : 0.005484556;
            fall_capacitance : 0.005756004;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1872559, -0.2341309, -0.2824707", \
                        "-0.1660156, -0.2158203, -0.2678223", \
                        "-0.08032227, -0.1330566, -0.1879883");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.2126465, 0.2565918, 0.3034668", \
                        "0.2294922, 0.2727051, 0.3188477", \
                        "0.2668457, 0.3100586, 0.3547363");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2060547, 0.2470703, 0.3417969");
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
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.3187354, 0.3275138, 0.3465204, 0.3872236, 0.4795366, 0.7019875, 1.247219", \
                        "0.3261635, 0.3349407, 0.3539528, 0.3946551, 0.4869644, 0.7094276, 1.25467", \
                        "0.3418469, 0.3506269, 0.3696372, 0.410339, 0.5026568, 0.7251241, 1.270374", \
                        "0.369873, 0.3786506, 0.3976477, 0.4383407, 0.530635, 0.7531157, 1.29841", \
                        "0.4159165, 0.4246781, 0.4436793, 0.4843604, 0.5766278, 0.7991054, 1.344499", \
                        "0.4848655, 0.49364, 0.5126256, 0.5532888, 0.6455343, 0.8680292, 1.413472", \
                        "0.5777607, 0.586535, 0.6055345, 0.6462099, 0.7384862, 0.9610118, 1.506496");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04468863, 0.05314226, 0.07340054, 0.1240829, 0.2548309, 0.585525, 1.402315", \
                        "0.04469035, 0.0531436, 0.07340202, 0.1240916, 0.2548319, 0.5855251, 1.402315", \
                        "0.04469386, 0.05314483, 0.07340232, 0.124091, 0.2548129, 0.5855253, 1.402315", \
                        "0.04468496, 0.05311786, 0.07337507, 0.1240814, 0.2548305, 0.5855248, 1.402315", \
                        "0.04463291, 0.05308275, 0.07334473, 0.1240335, 0.2547471, 0.5854837, 1.402313", \
                        "0.04465374, 0.0530807, 0.07332748, 0.1239789, 0.25469, 0.5853589, 1.40219", \
                        "0.04469715, 0.05313531, 0.07338431, 0.1240424, 0.2546973, 0.5852808, 1.402023");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.3538279, 0.3605179, 0.3746005, 0.4030718, 0.4628714, 0.6008749, 0.9368347", \
                        "0.3611258, 0.3678073, 0.3819, 0.410373, 0.4701687, 0.6081739, 0.9441355", \
                        "0.3770147, 0.3837023, 0.3977782, 0.4262553, 0.4860551, 0.6240399, 0.9600228", \
                        "0.4058501, 0.4125405, 0.4266257, 0.4551131, 0.5148976, 0.6528766, 0.9888592", \
                        "0.4529157, 0.4596179, 0.4737115, 0.5021985, 0.5619777, 0.6999204, 1.035904", \
                        "0.5234311, 0.5301305, 0.5442242, 0.5727208, 0.6324911, 0.7703736, 1.10636", \
                        "0.6194459, 0.6261517, 0.6402418, 0.6687187, 0.7284671, 0.866303, 1.20225");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03098538, 0.03612983, 0.04793129, 0.07546878, 0.1437499, 0.319461, 0.7609114", \
                        "0.03099122, 0.03613537, 0.0479253, 0.07546959, 0.143749, 0.3194512, 0.760908", \
                        "0.03098928, 0.03611457, 0.04793804, 0.07546951, 0.1437595, 0.3194519, 0.7609115", \
                        "0.03098629, 0.03613511, 0.04793927, 0.07547555, 0.1437496, 0.319457, 0.7609072", \
                        "0.03099532, 0.03611869, 0.04792774, 0.07551533, 0.1437541, 0.3194876, 0.7609155", \
                        "0.03100574, 0.03614689, 0.04793816, 0.07552124, 0.1437919, 0.3195134, 0.7609751", \
                        "0.03100462, 0.03613842, 0.04793964, 0.07549746, 0.1438229, 0.3195367, 0.7610156");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04353108, 0.04356661, 0.04365646, 0.04382875, 0.04404161, 0.04416692, 0.04415641", \
                        "0.04340948, 0.04344277, 0.04353503, 0.04370722, 0.04391892, 0.04404502, 0.04403697", \
                        "0.04311504, 0.04314943, 0.04323945, 0.04340787, 0.04361903, 0.04374955, 0.04374365", \
                        "0.04270194, 0.04273648, 0.04282129, 0.04298604, 0.04318995, 0.0433218, 0.04332755", \
                        "0.04231226, 0.04234518, 0.04242711, 0.0425852, 0.04278137, 0.04291635, 0.04294848", \
                        "0.04242854, 0.04245888, 0.04253645, 0.04268611, 0.04287267, 0.04300968, 0.04307345", \
                        "0.04424863, 0.04427675, 0.04434932, 0.04448995, 0.04466861, 0.04480409, 0.04488467");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0475945, 0.04766231, 0.04778624, 0.04795587, 0.04816212, 0.04838535, 0.04861394", \
                        "0.0474415, 0.04751208, 0.04763274, 0.04780533, 0.04800646, 0.04822925, 0.04845953", \
                        "0.04715792, 0.04722376, 0.04734607, 0.04751655, 0.04771491, 0.04793435, 0.04816939", \
                        "0.04684388, 0.0469088, 0.04702706, 0.04719815, 0.0473902, 0.04760425, 0.04783871", \
                        "0.04675998, 0.04682294, 0.04693842, 0.04710476, 0.04728409, 0.04747691, 0.047708", \
                        "0.04741476, 0.04747591, 0.04758856, 0.04774622, 0.04790879, 0.04806948, 0.04828516", \
                        "0.04997634, 0.05003682, 0.05014646, 0.05029592, 0.05044136, 0.05056782, 0.0507533");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1008792, 0.1073528, 0.1210041, 0.1488528, 0.2081137, 0.3483805, 0.6843312", \
                        "0.1064223, 0.1128984, 0.1265652, 0.1544297, 0.2137008, 0.3539752, 0.6899173", \
                        "0.1193586, 0.1258476, 0.1395491, 0.1674864, 0.2268318, 0.3671481, 0.7030499", \
                        "0.1467009, 0.1532972, 0.1672261, 0.1955193, 0.255244, 0.3957431, 0.7315519", \
                        "0.1964242, 0.2036325, 0.2185357, 0.2481387, 0.3090668, 0.4500345, 0.7857399", \
                        "0.2718617, 0.2805619, 0.2981247, 0.3313186, 0.3956519, 0.538137, 0.8738153", \
                        "0.3749307, 0.3859838, 0.4083298, 0.4490878, 0.5213626, 0.6680797, 1.003902");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0290329, 0.03426309, 0.04624256, 0.07410584, 0.143787, 0.3222421, 0.7610118", \
                        "0.02904509, 0.03427355, 0.04624765, 0.07411122, 0.1437901, 0.322244, 0.7610002", \
                        "0.02927043, 0.03449074, 0.0463853, 0.07419262, 0.1438672, 0.3222329, 0.7609324", \
                        "0.03038275, 0.03553217, 0.04737912, 0.07503911, 0.1444471, 0.3222931, 0.7607618", \
                        "0.03462165, 0.03978034, 0.05135324, 0.07834325, 0.1466307, 0.3228263, 0.7605978", \
                        "0.0446876, 0.05008592, 0.06168017, 0.08771673, 0.1532698, 0.3252747, 0.7608626", \
                        "0.06121527, 0.0677689, 0.08118566, 0.1077182, 0.1691139, 0.3323732, 0.7622704");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05058452, 0.05065822, 0.05077607, 0.05091431, 0.05103227, 0.05113283, 0.05122884", \
                        "0.05037015, 0.05044336, 0.05056303, 0.0507027, 0.05082464, 0.05092286, 0.0510178", \
                        "0.0500722, 0.05014313, 0.05025849, 0.05040689, 0.05053931, 0.05064356, 0.05074056", \
                        "0.04978918, 0.0498456, 0.04995089, 0.050107, 0.05026423, 0.05038628, 0.0504911", \
                        "0.04974332, 0.04977787, 0.04985658, 0.05000158, 0.0501793, 0.0503287, 0.05044363", \
                        "0.05062117, 0.05062025, 0.05064585, 0.05073702, 0.05089055, 0.05104165, 0.05115567", \
                        "0.05464268, 0.05458473, 0.05452192, 0.05450905, 0.05457716, 0.0546849, 0.05477392");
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
