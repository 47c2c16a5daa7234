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
