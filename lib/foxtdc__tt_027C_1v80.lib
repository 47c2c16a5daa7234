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
            capacitance : 0.003302584;
            rise_capacitance : 0.003302584;
            fall_capacitance : 0.003267165;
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
        cell_leakage_power : 1.321346;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 1.139504;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 1.139555;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 1.460194;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 1.578554;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 1.370418;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 1.251938;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 1.024769;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 1.024858;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 1.462724;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 1.468239;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 1.468329;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 1.467074;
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
            capacitance : 0.004779467;
            rise_capacitance : 0.004743033;
            fall_capacitance : 0.004779467;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1464844, 0.1826172, 0.3300781");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2080078, 0.2226563, 0.328125");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002100094;
            rise_capacitance : 0.002100094;
            fall_capacitance : 0.002073744;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1049805, 0.07348633, 0.0559082", \
                        "0.1437988, 0.1123047, 0.09326172", \
                        "0.184082, 0.1518555, 0.1313477");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1115723, 0.07348633, 0.04272461", \
                        "0.1525879, 0.114502, 0.08300781", \
                        "0.2067871, 0.1687012, 0.1364746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.04370117, -0.02685547, -0.0144043", \
                        "-0.07958984, -0.06201172, -0.04882812", \
                        "-0.1140137, -0.09570312, -0.08178711");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.007080078, 0.02075195, 0.04931641", \
                        "-0.04223633, -0.0144043, 0.01196289", \
                        "-0.08325195, -0.05541992, -0.03051758");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005648296;
            rise_capacitance : 0.005648296;
            fall_capacitance : 0.00553777;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1520996, -0.1887207, -0.223877", \
                        "-0.1228027, -0.1630859, -0.2011719", \
                        "-0.03271484, -0.07666016, -0.1176758");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1796875, 0.2141113, 0.2463379", \
                        "0.1950684, 0.2294922, 0.2624512", \
                        "0.2331543, 0.2668457, 0.2990723");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2050781, 0.2470703, 0.3408203");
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
                    values("0.2780362, 0.2868198, 0.3058288, 0.3465251, 0.4388179, 0.6612028, 1.206385", \
                        "0.2853548, 0.2941402, 0.3131463, 0.3538411, 0.4461442, 0.6685378, 1.213725", \
                        "0.2986347, 0.3074142, 0.3264228, 0.3671215, 0.4594167, 0.6818234, 1.227025", \
                        "0.3206972, 0.3294661, 0.3484708, 0.3891587, 0.4814418, 0.7038678, 1.249119", \
                        "0.354447, 0.3632211, 0.3822068, 0.4228553, 0.5151061, 0.7375315, 1.282889", \
                        "0.4007735, 0.4095459, 0.4285285, 0.4691818, 0.5614055, 0.7838617, 1.329266", \
                        "0.4549552, 0.4637319, 0.4827222, 0.5233783, 0.6156421, 0.8381376, 1.383594");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04470679, 0.05312316, 0.07338333, 0.1240436, 0.2548028, 0.5855254, 1.402316", \
                        "0.0447011, 0.0531325, 0.07339272, 0.1240169, 0.254791, 0.5855253, 1.402315", \
                        "0.04470013, 0.05313272, 0.07339446, 0.1240529, 0.2548033, 0.5855255, 1.402314", \
                        "0.04465603, 0.05309116, 0.07337029, 0.1240418, 0.2548043, 0.5855225, 1.402314", \
                        "0.04462994, 0.05306952, 0.07330881, 0.1239783, 0.2547, 0.5854598, 1.402303", \
                        "0.04463401, 0.05308386, 0.07330844, 0.1239441, 0.2546355, 0.5853108, 1.402165", \
                        "0.04467008, 0.0530962, 0.07335671, 0.1239805, 0.2546425, 0.5852435, 1.401976");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.291217, 0.2978987, 0.3119828, 0.3404667, 0.4002887, 0.5383027, 0.8742672", \
                        "0.2983075, 0.304983, 0.3190628, 0.3475511, 0.4073669, 0.545379, 0.8813506", \
                        "0.3117967, 0.3184893, 0.3325521, 0.3610326, 0.4208445, 0.5588532, 0.8948316", \
                        "0.3345151, 0.3412176, 0.3552878, 0.3837812, 0.4435809, 0.5815676, 0.9175478", \
                        "0.3688592, 0.3755505, 0.3896442, 0.4181292, 0.4779078, 0.6158615, 0.9518479", \
                        "0.4159214, 0.4226291, 0.4367074, 0.4651976, 0.5249533, 0.6628443, 0.9988337", \
                        "0.4716324, 0.478338, 0.4924228, 0.5208833, 0.5806119, 0.7184374, 1.054396");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03093283, 0.03609272, 0.04790501, 0.07546599, 0.1437154, 0.3194318, 0.7609048", \
                        "0.03094177, 0.0360918, 0.04788861, 0.07547132, 0.1437169, 0.3194327, 0.7609086", \
                        "0.03094076, 0.03608338, 0.0478882, 0.07546395, 0.1437123, 0.3194385, 0.7609087", \
                        "0.03092168, 0.03606896, 0.04789266, 0.07545938, 0.1437257, 0.3194361, 0.7609075", \
                        "0.03095306, 0.03609591, 0.04790035, 0.07545855, 0.1437564, 0.3194807, 0.7609238", \
                        "0.03095012, 0.03609403, 0.04789919, 0.07545969, 0.1437776, 0.3195203, 0.7609851", \
                        "0.03095361, 0.03609775, 0.04789678, 0.07548112, 0.1437647, 0.3195259, 0.7610432");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04601093, 0.04604306, 0.04613446, 0.04630229, 0.0465126, 0.04662572, 0.04659823", \
                        "0.04574237, 0.04577643, 0.04586578, 0.04603592, 0.0462441, 0.04635896, 0.04633571", \
                        "0.04529858, 0.04533222, 0.04541782, 0.04558788, 0.04579414, 0.04591066, 0.0458922", \
                        "0.0447464, 0.04477949, 0.04486471, 0.0450275, 0.04523048, 0.04534905, 0.04534361", \
                        "0.04442309, 0.04445584, 0.0445361, 0.04469179, 0.04488534, 0.04501117, 0.0450352", \
                        "0.04525068, 0.04528136, 0.04535832, 0.04550851, 0.04569565, 0.04582794, 0.04588547", \
                        "0.04986514, 0.04989467, 0.04996742, 0.0501094, 0.0502906, 0.05042303, 0.05049828");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04941075, 0.04947592, 0.04959621, 0.0497744, 0.04998022, 0.05020794, 0.05042104", \
                        "0.04909795, 0.04916324, 0.04928416, 0.04945798, 0.04966489, 0.04989171, 0.05010594", \
                        "0.04864299, 0.04870818, 0.04882662, 0.04899796, 0.04920272, 0.04942718, 0.04964278", \
                        "0.04817805, 0.04824329, 0.04836226, 0.04853207, 0.04873109, 0.04894512, 0.04916044", \
                        "0.04813091, 0.04819417, 0.04831031, 0.04847684, 0.04865972, 0.0488512, 0.04906121", \
                        "0.04948101, 0.04954284, 0.04965647, 0.04981347, 0.04997536, 0.05013084, 0.05032692", \
                        "0.05484089, 0.05490145, 0.05501135, 0.05516042, 0.055302, 0.05542208, 0.05558959");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1010795, 0.1075551, 0.1212068, 0.149048, 0.2082695, 0.3484338, 0.6844004", \
                        "0.1066573, 0.113109, 0.1267859, 0.1546426, 0.2138732, 0.3540484, 0.6899974", \
                        "0.1195841, 0.1260647, 0.139771, 0.1677025, 0.2270084, 0.3672258, 0.7031387", \
                        "0.146891, 0.1534996, 0.1674365, 0.1957146, 0.2553973, 0.3958024, 0.7316187", \
                        "0.1966083, 0.2038139, 0.2187274, 0.2483165, 0.3091982, 0.4500745, 0.7858022", \
                        "0.2720444, 0.2807526, 0.2983083, 0.3315004, 0.3957801, 0.5381691, 0.8738693", \
                        "0.3750988, 0.3861681, 0.4085107, 0.4492543, 0.5214796, 0.6680759, 1.00392");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0290639, 0.03428023, 0.04624494, 0.07410079, 0.143652, 0.3221186, 0.7610025", \
                        "0.02907788, 0.03428066, 0.04624169, 0.07410617, 0.1436413, 0.3221188, 0.7609849", \
                        "0.02928905, 0.03449439, 0.04639937, 0.07418664, 0.1437519, 0.3221038, 0.7609226", \
                        "0.03037905, 0.03555849, 0.04737159, 0.07501225, 0.1443194, 0.3221898, 0.7607556", \
                        "0.03462157, 0.03977795, 0.0513448, 0.07831968, 0.1465127, 0.3227309, 0.7606038", \
                        "0.04467768, 0.05008138, 0.06168373, 0.08766762, 0.1531364, 0.3251762, 0.7608752", \
                        "0.0612064, 0.0677712, 0.0811712, 0.1076753, 0.168969, 0.3322413, 0.7622733");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05063571, 0.05070806, 0.05082933, 0.05096365, 0.05108149, 0.05118338, 0.05128066", \
                        "0.05043584, 0.05050775, 0.05062821, 0.05076686, 0.05088844, 0.05098958, 0.05108543", \
                        "0.05015173, 0.05022028, 0.05033811, 0.05048459, 0.05061743, 0.05072176, 0.05082127", \
                        "0.0498609, 0.04991792, 0.05002309, 0.0501778, 0.05033596, 0.05045896, 0.05056357", \
                        "0.04979523, 0.0498304, 0.04991027, 0.05005462, 0.05023312, 0.05038275, 0.05049785", \
                        "0.05065654, 0.05065532, 0.05068209, 0.05077508, 0.0509289, 0.05108104, 0.05119519", \
                        "0.05466488, 0.05460767, 0.05454615, 0.05453493, 0.05460464, 0.05471326, 0.054803");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.002724121;
        leakage_power () {
            when : "!T&!TN";
            value : 0.0002147033;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.002714041;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.002723197;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.005244542;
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
            capacitance : 0.002922456;
            rise_capacitance : 0.002922456;
            fall_capacitance : 0.002792904;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002496626;
            rise_capacitance : 0.002496626;
            fall_capacitance : 0.002316383;
            max_transition : 1.5;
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
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1112879, 0.1224411, 0.1465166, 0.198339, 0.3105044, 0.5548349, 1.088768", \
                        "0.1177821, 0.1289101, 0.1529974, 0.2048998, 0.3171876, 0.5615949, 1.095568", \
                        "0.1288942, 0.1399978, 0.1640725, 0.216036, 0.3285051, 0.5731056, 1.107182", \
                        "0.1464698, 0.157522, 0.1815239, 0.2334952, 0.3461345, 0.5909897, 1.12527", \
                        "0.1711568, 0.1821582, 0.2061042, 0.2579853, 0.3706736, 0.6157922, 1.150361", \
                        "0.1992778, 0.21032, 0.2342282, 0.2859894, 0.3985978, 0.6438234, 1.178686", \
                        "0.2167468, 0.2282885, 0.2525992, 0.3043719, 0.4167763, 0.6619281, 1.19695");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07100376, 0.08564124, 0.117686, 0.1877457, 0.3410643, 0.6765925, 1.410754", \
                        "0.07104931, 0.08567319, 0.1176977, 0.1877407, 0.3410681, 0.6765903, 1.410756", \
                        "0.07115051, 0.08574424, 0.1177565, 0.187767, 0.3410662, 0.6765924, 1.410756", \
                        "0.07132807, 0.0858625, 0.1178266, 0.1878603, 0.3411213, 0.6766043, 1.410754", \
                        "0.07170292, 0.08616171, 0.1180378, 0.1879682, 0.3412328, 0.6766858, 1.410789", \
                        "0.07309055, 0.08728044, 0.1186765, 0.1882107, 0.3413562, 0.6768333, 1.410904", \
                        "0.07831155, 0.0916482, 0.1216186, 0.1894352, 0.3416664, 0.6770037, 1.411061");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09720208, 0.1012012, 0.1094181, 0.1259512, 0.1595878, 0.2306102, 0.3847012", \
                        "0.1031294, 0.1071361, 0.1153634, 0.1318997, 0.165547, 0.2365872, 0.3906956", \
                        "0.1176836, 0.1217146, 0.1299717, 0.1465419, 0.1802209, 0.2512817, 0.4053893", \
                        "0.1487872, 0.1528843, 0.1612736, 0.1780228, 0.2118699, 0.2830515, 0.4371792", \
                        "0.2074236, 0.2117559, 0.2205313, 0.2378467, 0.2722776, 0.3437369, 0.4979806", \
                        "0.3070487, 0.3119703, 0.3217497, 0.3404325, 0.3762183, 0.4484432, 0.6030448", \
                        "0.4694209, 0.475661, 0.4877341, 0.5098551, 0.5492087, 0.6234519, 0.7781813");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03057881, 0.03457117, 0.04309535, 0.06147584, 0.1019955, 0.1930083, 0.3952205", \
                        "0.03058703, 0.03458157, 0.04310815, 0.06146566, 0.1020079, 0.1930138, 0.395222", \
                        "0.03080786, 0.03478102, 0.04327997, 0.06159052, 0.1020549, 0.1930087, 0.3952227", \
                        "0.03159095, 0.03556704, 0.04401414, 0.06219905, 0.1025133, 0.1932386, 0.3952668", \
                        "0.03445146, 0.03837268, 0.04667253, 0.0645077, 0.1042029, 0.1940538, 0.3956104", \
                        "0.04172093, 0.04555417, 0.05358427, 0.07066048, 0.1086499, 0.1965225, 0.3967796", \
                        "0.05607918, 0.06041836, 0.06877108, 0.08518048, 0.1200972, 0.2026534, 0.398939");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008281608, 0.008325561, 0.008381197, 0.008453204, 0.008499706, 0.008499235, 0.006495118", \
                        "0.008144542, 0.008187614, 0.008257381, 0.008343073, 0.00841634, 0.00845885, 0.00760259", \
                        "0.007934162, 0.007972692, 0.00803999, 0.008130959, 0.008222234, 0.008282809, 0.008108077", \
                        "0.007702809, 0.007735786, 0.007794811, 0.007883321, 0.007987145, 0.008072491, 0.008017389", \
                        "0.007565839, 0.00759247, 0.007642187, 0.00772104, 0.007826696, 0.007931776, 0.007999634", \
                        "0.007698061, 0.007718315, 0.007758904, 0.007824466, 0.007921185, 0.008034657, 0.008134939", \
                        "0.008477446, 0.008494627, 0.008527698, 0.008581859, 0.008663681, 0.00877149, 0.008885219");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01536835, 0.01540614, 0.01545764, 0.01552015, 0.01558256, 0.01564152, 0.01569219", \
                        "0.01519104, 0.01522862, 0.01528147, 0.01534638, 0.01540885, 0.0154683, 0.01551888", \
                        "0.0149965, 0.01503506, 0.01509262, 0.01516176, 0.01523201, 0.01529558, 0.01534829", \
                        "0.01483225, 0.0148723, 0.01493538, 0.01501563, 0.015099, 0.01517318, 0.0152338", \
                        "0.01476794, 0.01480642, 0.01487117, 0.0149618, 0.01506378, 0.01515659, 0.01522977", \
                        "0.01496493, 0.01499764, 0.01505471, 0.01514569, 0.01526044, 0.01537236, 0.01546235", \
                        "0.01581968, 0.01584078, 0.01588196, 0.01595536, 0.01606337, 0.01618457, 0.01629026");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06578622, 0.07702421, 0.1011582, 0.1529595, 0.2651051, 0.5094535, 1.043414", \
                        "0.06981894, 0.08111769, 0.1054576, 0.1576753, 0.2703133, 0.5150557, 1.049257", \
                        "0.08193291, 0.09336993, 0.1177857, 0.1700626, 0.2831245, 0.5284255, 1.063066", \
                        "0.1093998, 0.1215735, 0.1472577, 0.2008551, 0.3144772, 0.5601099, 1.095312", \
                        "0.1598178, 0.1758315, 0.2070959, 0.2672455, 0.3863865, 0.6352083, 1.170534", \
                        "0.2436531, 0.2669138, 0.3113723, 0.3920796, 0.5346513, 0.8008067, 1.346536", \
                        "0.3822307, 0.4164737, 0.4825961, 0.6013629, 0.8002448, 1.132287, 1.726003");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07088107, 0.08555315, 0.1176589, 0.1877266, 0.3410685, 0.6765897, 1.410754", \
                        "0.07089174, 0.08549965, 0.11763, 0.1877409, 0.3410684, 0.6765913, 1.410754", \
                        "0.07281078, 0.08707552, 0.1185814, 0.1880172, 0.3410562, 0.6765925, 1.410756", \
                        "0.08155741, 0.09487516, 0.1251935, 0.1925131, 0.3428765, 0.6765825, 1.410756", \
                        "0.1065529, 0.1202529, 0.1494179, 0.2128534, 0.356961, 0.6824946, 1.411002", \
                        "0.1568998, 0.1736571, 0.2077487, 0.2737403, 0.4108677, 0.719722, 1.427614", \
                        "0.2419465, 0.266944, 0.3148283, 0.3996708, 0.5536047, 0.85204, 1.519993");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02578763, 0.02897776, 0.03584057, 0.05065629, 0.0828488, 0.1531315, 0.3068212", \
                        "0.03164399, 0.03531509, 0.04289326, 0.05833332, 0.09060908, 0.1609292, 0.3146371", \
                        "0.0408889, 0.04552811, 0.0546734, 0.07252479, 0.1076327, 0.178679, 0.332376", \
                        "0.05381002, 0.06023066, 0.07257647, 0.09553864, 0.1373106, 0.216501, 0.3733036", \
                        "0.06894767, 0.07843649, 0.09651822, 0.1289101, 0.1843971, 0.2811402, 0.457931", \
                        "0.08026462, 0.0946156, 0.1218546, 0.1704382, 0.250847, 0.3816506, 0.6014603", \
                        "0.06861651, 0.09088229, 0.1331692, 0.2072422, 0.3287425, 0.5204929, 0.8213483");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01828042, 0.0221867, 0.03085134, 0.05010747, 0.09239661, 0.184939, 0.3875968", \
                        "0.0206638, 0.02459597, 0.03311886, 0.05146769, 0.09269329, 0.1849454, 0.3875978", \
                        "0.02612813, 0.03022114, 0.03923481, 0.05797273, 0.09776819, 0.1866596, 0.3875907", \
                        "0.03760669, 0.04228385, 0.05235536, 0.07237786, 0.1138228, 0.200682, 0.3931748", \
                        "0.05945631, 0.06565886, 0.07824643, 0.1017075, 0.1477587, 0.2382871, 0.4282848", \
                        "0.09847128, 0.107627, 0.1252207, 0.1566891, 0.2133223, 0.3159405, 0.5151687", \
                        "0.1679485, 0.1819626, 0.2083083, 0.2544445, 0.3325152, 0.4633551, 0.6922515");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008969159, 0.009018242, 0.00909137, 0.009168181, 0.009228353, 0.009265642, 0.009282722", \
                        "0.00876364, 0.0088244, 0.008918205, 0.009034831, 0.009141838, 0.009217429, 0.009260204", \
                        "0.008585167, 0.008631836, 0.008715706, 0.008843065, 0.008994764, 0.009124338, 0.009209615", \
                        "0.00848755, 0.008514003, 0.008565815, 0.008658358, 0.008800864, 0.008969198, 0.009111548", \
                        "0.008518879, 0.008522806, 0.008536152, 0.008572436, 0.008651513, 0.008787592, 0.008958049", \
                        "0.008806154, 0.008784764, 0.008750345, 0.00870958, 0.008685205, 0.008711393, 0.008811657", \
                        "0.009722831, 0.009657865, 0.009548608, 0.009389653, 0.009195081, 0.009009974, 0.008898949");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-7.340487e-05, -4.132326e-05, -7.322714e-06, 2.370431e-05, 1.008225e-05, -0.0001710002, -0.0009005384", \
                        "-0.0001684084, -0.0001134211, -3.983751e-05, 3.369047e-05, 8.948551e-05, 0.0001227122, -0.0005738144", \
                        "-0.0003637447, -0.0002870061, -0.0001732128, -4.681394e-05, 5.74345e-05, 0.0001269981, 4.449841e-05", \
                        "-0.0006155013, -0.0005404132, -0.0004094154, -0.0002327596, -5.673198e-05, 7.035638e-05, 0.0001147902", \
                        "-0.0007857858, -0.0007406419, -0.0006476874, -0.0004821644, -0.0002626013, -5.905703e-05, 7.506441e-05", \
                        "-0.0006566073, -0.0006602004, -0.0006510206, -0.0005963473, -0.0004531216, -0.0002383909, -3.76613e-05", \
                        "0.0001634564, 9.209761e-05, -2.173243e-05, -0.000158842, -0.0002571748, -0.0002397393, -0.0001094986");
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
