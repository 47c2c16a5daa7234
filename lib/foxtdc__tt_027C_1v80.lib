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
            capacitance : 0.005109432;
            rise_capacitance : 0.004826063;
            fall_capacitance : 0.005109432;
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
            capacitance : 0.002392257;
            rise_capacitance : 0.002390844;
            fall_capacitance : 0.002392257;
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
            capacitance : 0.005762907;
            rise_capacitance : 0.00549121;
            fall_capacitance : 0.005762907;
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
                    values("0.291224, 0.2979114, 0.3119871, 0.3404619, 0.4002806, 0.5382948, 0.8742243", \
                        "0.2983141, 0.3049808, 0.3190589, 0.3475451, 0.4073629, 0.5453714, 0.8813085", \
                        "0.3117933, 0.318468, 0.3325551, 0.361029, 0.4208429, 0.5588467, 0.8947929", \
                        "0.3345138, 0.3412015, 0.3552905, 0.3837773, 0.4435785, 0.5815618, 0.9175112", \
                        "0.3688554, 0.3755493, 0.3896402, 0.4181273, 0.4779058, 0.615858, 0.9518204", \
                        "0.4159208, 0.4226238, 0.4367082, 0.4651955, 0.5249511, 0.6628418, 0.998816", \
                        "0.4716348, 0.4783351, 0.492422, 0.5208801, 0.5806102, 0.7184358, 1.054389");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0309378, 0.03608247, 0.0478861, 0.07546961, 0.1436929, 0.3194305, 0.7609083", \
                        "0.03093564, 0.03608979, 0.04789695, 0.07547033, 0.1437109, 0.3194309, 0.7609068", \
                        "0.03093928, 0.0360896, 0.04789472, 0.07542572, 0.1437215, 0.3194325, 0.760904", \
                        "0.03092141, 0.03607415, 0.04788031, 0.07546041, 0.1436965, 0.3194386, 0.7609075", \
                        "0.03095162, 0.0360942, 0.04790279, 0.07545561, 0.1437558, 0.3194817, 0.7609186", \
                        "0.0309482, 0.03609427, 0.04787946, 0.07545947, 0.1437758, 0.319521, 0.7609851", \
                        "0.03094954, 0.03608669, 0.04789637, 0.07545695, 0.1437641, 0.3195257, 0.7610433");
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
                    values("0.04941122, 0.0494771, 0.04960106, 0.04977691, 0.0499827, 0.05021002, 0.05042774", \
                        "0.04910064, 0.04916584, 0.04928913, 0.04946095, 0.049673, 0.04989754, 0.05011508", \
                        "0.04864619, 0.04871185, 0.04883115, 0.04900352, 0.04920869, 0.04943475, 0.0496526", \
                        "0.04818223, 0.04824711, 0.04836517, 0.04853887, 0.0487357, 0.04895083, 0.04917147", \
                        "0.04813593, 0.04819939, 0.04831541, 0.04848183, 0.04866506, 0.04885835, 0.04907626", \
                        "0.04948646, 0.04954869, 0.04966258, 0.04981987, 0.04998064, 0.05013907, 0.05034569", \
                        "0.05484715, 0.05490769, 0.05501742, 0.05516635, 0.05530817, 0.05543112, 0.05561262");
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
            capacitance : 0.003178129;
            rise_capacitance : 0.003178129;
            fall_capacitance : 0.003176888;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002860135;
            rise_capacitance : 0.002859116;
            fall_capacitance : 0.002860135;
            max_transition : 1.5;
        }
        pin (H) {
            direction : output;
            function : "T&!TN";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.11;
            timing () {
                related_pin : "T";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1112879, 0.1249331, 0.1579102, 0.2375138, 0.4312253, 0.9059372, 2.071605", \
                        "0.1177821, 0.1314038, 0.1644077, 0.2441289, 0.4379589, 0.9127311, 2.078419", \
                        "0.1288942, 0.1424868, 0.1754907, 0.2553355, 0.4493992, 0.9243226, 2.090075", \
                        "0.1464698, 0.1599961, 0.1929245, 0.272843, 0.4671741, 0.9423665, 2.108265", \
                        "0.1711568, 0.1846424, 0.2174684, 0.2973424, 0.4918528, 0.9673907, 2.133528", \
                        "0.1992778, 0.2128061, 0.2455695, 0.3252789, 0.5198048, 0.995631, 2.162106", \
                        "0.2167468, 0.2308397, 0.2639922, 0.3435798, 0.5379256, 1.013833, 2.180636");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.07100376, 0.0889191, 0.1329778, 0.2411561, 0.5067468, 1.159319, 2.762553", \
                        "0.07104931, 0.08896741, 0.1329724, 0.2411563, 0.5067436, 1.159319, 2.762554", \
                        "0.07115051, 0.08899201, 0.1330317, 0.2411566, 0.5067419, 1.159317, 2.762554", \
                        "0.07132807, 0.08916681, 0.1331102, 0.2412341, 0.5067827, 1.159319, 2.762554", \
                        "0.07170292, 0.08946164, 0.1333102, 0.2413541, 0.5068916, 1.159367, 2.762554", \
                        "0.07309055, 0.09048554, 0.1337981, 0.2415166, 0.5070078, 1.159494, 2.762612", \
                        "0.07831155, 0.09466357, 0.1362128, 0.2421862, 0.5071975, 1.159654, 2.762751");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.09720208, 0.1020778, 0.1131624, 0.1378988, 0.1948093, 0.331971, 0.6679111", \
                        "0.1031294, 0.1080262, 0.1191042, 0.1438521, 0.2007775, 0.3379731, 0.6739124", \
                        "0.1176836, 0.1226021, 0.1337176, 0.1585097, 0.215461, 0.3526664, 0.6886104", \
                        "0.1487872, 0.1537846, 0.1650734, 0.190067, 0.2471915, 0.3844509, 0.7203961", \
                        "0.2074236, 0.2126993, 0.2244853, 0.2501638, 0.3077881, 0.4452254, 0.7812475", \
                        "0.3070487, 0.3130485, 0.3260725, 0.3533912, 0.4122737, 0.5501963, 0.8864172", \
                        "0.4694209, 0.4769805, 0.4930092, 0.524466, 0.5867595, 0.7253821, 1.06178");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03057881, 0.03546674, 0.04714094, 0.07549297, 0.1466713, 0.3258314, 0.7685096", \
                        "0.03058703, 0.03545764, 0.04713189, 0.07551276, 0.1466719, 0.3258354, 0.7685087", \
                        "0.03080786, 0.03566766, 0.04728722, 0.07561182, 0.1467072, 0.3258258, 0.7685142", \
                        "0.03159095, 0.03643362, 0.04801399, 0.07616509, 0.1470365, 0.3259299, 0.7685118", \
                        "0.03445146, 0.03923684, 0.05057659, 0.07820857, 0.1481569, 0.3263515, 0.7686473", \
                        "0.04172093, 0.0464071, 0.0573711, 0.08370183, 0.1514234, 0.3277459, 0.7692762", \
                        "0.05607918, 0.06134995, 0.07251725, 0.09723709, 0.1597901, 0.3306033, 0.7707249");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.008281608, 0.008334195, 0.008397224, 0.008383907, 0.008469106, 0.006744093, 0.00455985", \
                        "0.008144542, 0.00819593, 0.008282337, 0.008379209, 0.008444324, 0.006918848, 0.006329265", \
                        "0.007934162, 0.007980636, 0.008065216, 0.008174182, 0.008262277, 0.008091315, 0.007899325", \
                        "0.007702809, 0.007742868, 0.00781806, 0.007929289, 0.008041466, 0.008019403, 0.007941817", \
                        "0.007565839, 0.007597821, 0.007662058, 0.007765466, 0.007889495, 0.007984376, 0.00802953", \
                        "0.007698061, 0.007722752, 0.00777514, 0.007863595, 0.00798761, 0.008111418, 0.008195329", \
                        "0.008477446, 0.00849827, 0.008541065, 0.008614332, 0.008722637, 0.00885648, 0.008966877");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01536835, 0.0154112, 0.01547657, 0.01555042, 0.01561954, 0.01567957, 0.01573097", \
                        "0.01519104, 0.01523475, 0.01529932, 0.01537373, 0.01544533, 0.01550748, 0.01555847", \
                        "0.0149965, 0.01504208, 0.01511154, 0.0151941, 0.0152701, 0.01533512, 0.01538797", \
                        "0.01483225, 0.01488073, 0.01495777, 0.01505427, 0.01514534, 0.01521901, 0.01527667", \
                        "0.01476794, 0.01481389, 0.0148955, 0.01500801, 0.01512081, 0.01521287, 0.01527972", \
                        "0.01496493, 0.01500375, 0.01507776, 0.01519417, 0.01532841, 0.01544104, 0.01552211", \
                        "0.01581968, 0.0158451, 0.01589978, 0.0159994, 0.0161356, 0.01626507, 0.01636147");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.06578622, 0.07952472, 0.1125475, 0.1921221, 0.3858312, 0.8605751, 2.026272", \
                        "0.06981894, 0.08365273, 0.1169522, 0.1970572, 0.3912906, 0.866368, 2.03223", \
                        "0.08193291, 0.09592323, 0.1292596, 0.2095942, 0.4044369, 0.8800801, 2.046277", \
                        "0.1093998, 0.1242729, 0.1590667, 0.2409, 0.4359296, 0.9121811, 2.078934", \
                        "0.1598178, 0.1792708, 0.2208963, 0.3098592, 0.5105078, 0.9873135, 2.154587", \
                        "0.2436531, 0.2718606, 0.3303362, 0.4453845, 0.6696027, 1.161949, 2.330279", \
                        "0.3822307, 0.4237956, 0.5110075, 0.6773891, 0.975523, 1.530614, 2.736487");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.07088107, 0.08884313, 0.1329776, 0.2411543, 0.5067445, 1.159318, 2.762553", \
                        "0.07089174, 0.08879505, 0.1329613, 0.2411426, 0.506747, 1.159319, 2.762554", \
                        "0.07281078, 0.09027881, 0.1337254, 0.2411787, 0.5067413, 1.159319, 2.762553", \
                        "0.08155741, 0.09793263, 0.1399395, 0.2444846, 0.5072054, 1.159318, 2.762553", \
                        "0.1065529, 0.1233137, 0.1632927, 0.2620766, 0.5163838, 1.160633, 2.762553", \
                        "0.1568998, 0.1772898, 0.2230624, 0.3217129, 0.5606646, 1.182447, 2.765259", \
                        "0.2419465, 0.2722733, 0.3352032, 0.4565219, 0.7021897, 1.286496, 2.813958");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02578763, 0.02969039, 0.03908886, 0.06188682, 0.1175656, 0.2541896, 0.5897666", \
                        "0.03164399, 0.03611664, 0.04636582, 0.06962434, 0.1253482, 0.2620025, 0.5975907", \
                        "0.0408889, 0.0465328, 0.05872601, 0.08515093, 0.1431084, 0.2797429, 0.6153239", \
                        "0.05381002, 0.06159906, 0.07790545, 0.1110733, 0.1776477, 0.3207111, 0.6561225", \
                        "0.06894767, 0.08045449, 0.1041914, 0.149964, 0.2349648, 0.3999715, 0.7506511", \
                        "0.08026462, 0.09766412, 0.1335143, 0.201336, 0.3204552, 0.5317115, 0.9355118", \
                        "0.06861651, 0.09560326, 0.1510886, 0.2538135, 0.4317695, 0.7285486, 1.243928");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01828042, 0.02308254, 0.03505095, 0.06484333, 0.138082, 0.3181778, 0.7607741", \
                        "0.0206638, 0.02547902, 0.03707048, 0.06577596, 0.1380949, 0.3181854, 0.7607746", \
                        "0.02612813, 0.03114608, 0.04338752, 0.07187541, 0.1411884, 0.3182632, 0.7607714", \
                        "0.03760669, 0.04337412, 0.05698762, 0.08701869, 0.1569991, 0.326267, 0.7609413", \
                        "0.05945631, 0.06699236, 0.08376443, 0.1182705, 0.1927677, 0.3639148, 0.7791313", \
                        "0.09847128, 0.1095647, 0.1327751, 0.1777971, 0.2652034, 0.4480942, 0.8664192", \
                        "0.1679485, 0.1849257, 0.2193061, 0.2842946, 0.4005595, 0.6168862, 1.063342");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.008969159, 0.009027955, 0.00911506, 0.009196352, 0.009250945, 0.009279786, 0.009293911", \
                        "0.00876364, 0.008835165, 0.008952295, 0.009086016, 0.009191237, 0.009251141, 0.009280127", \
                        "0.008585167, 0.008641605, 0.008749216, 0.008910222, 0.009076264, 0.009192046, 0.009252814", \
                        "0.00848755, 0.008519518, 0.008588725, 0.008715316, 0.008899881, 0.00907838, 0.009195281", \
                        "0.008518879, 0.008523811, 0.008543444, 0.008600675, 0.008725394, 0.008913054, 0.009091082", \
                        "0.008806154, 0.008780444, 0.008738382, 0.008694851, 0.00869262, 0.008778218, 0.00894653", \
                        "0.009722831, 0.009644692, 0.00950681, 0.009306166, 0.009080803, 0.008917733, 0.008897693");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("-7.340487e-05, -3.60278e-05, 7.020235e-07, 3.881573e-05, 4.854626e-05, -0.001066092, -0.007441366", \
                        "-0.0001684084, -0.0001031615, -1.744429e-05, 6.181677e-05, 0.0001116063, -0.0003150667, -0.00100776", \
                        "-0.0003637447, -0.0002725904, -0.0001358497, 3.846851e-06, 0.0001038221, 4.603462e-05, 4.038489e-05", \
                        "-0.0006155013, -0.0005240292, -0.0003602295, -0.0001498485, 2.523974e-05, 8.995426e-05, -9.017733e-05", \
                        "-0.0007857858, -0.0007304708, -0.0006066621, -0.0003881447, -0.0001366021, 4.566394e-05, 0.0001422465", \
                        "-0.0006566073, -0.0006600875, -0.0006416404, -0.0005450689, -0.000330436, -8.472879e-05, 8.410424e-05", \
                        "0.0001634564, 7.803717e-05, -6.151855e-05, -0.000212223, -0.0002647524, -0.0001496009, 2.191267e-05");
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
