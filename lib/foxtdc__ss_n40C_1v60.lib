/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__ss_n40C_1v60") {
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
    nom_temperature : -40;
    operating_conditions ("ss_n40C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : -40;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        values("0, 0.0003287141, 0.000918466, 0.00179826, 0.003433774, 0.00504834, 0.006704802, 0.008433774, 0.01028682, 0.01234128, 0.01493716, 0.01966001, 0.02467934, 0.02938769, 0.03687883", \
            "0, 0.0007573574, 0.002116146, 0.00414319, 0.007911415, 0.01163138, 0.01544786, 0.01943141, 0.02370083, 0.02843432, 0.03441521, 0.04529665, 0.05686121, 0.06770924, 0.08496882", \
            "0, 0.00174613, 0.004878891, 0.009552356, 0.01824021, 0.02681678, 0.03561591, 0.04480021, 0.05464358, 0.06555689, 0.07934618, 0.104434, 0.1310967, 0.1561074, 0.1959003", \
            "0, 0.004026091, 0.01124937, 0.02202509, 0.04205686, 0.06183207, 0.08212041, 0.1032969, 0.125993, 0.151156, 0.1829503, 0.2407958, 0.3022726, 0.3599404, 0.4516919", \
            "0, 0.009276313, 0.02591911, 0.05074689, 0.0969011, 0.1424642, 0.1892095, 0.2380011, 0.290294, 0.348271, 0.4215266, 0.5548054, 0.696451, 0.8293206, 1.04072", \
            "0, 0.02139272, 0.05977377, 0.1170307, 0.22347, 0.328546, 0.4363485, 0.54887, 0.6694662, 0.8031707, 0.9721102, 1.279473, 1.606132, 1.912551, 2.400074", \
            "0, 0.04930712, 0.1377699, 0.269739, 0.5150661, 0.757251, 1.00572, 1.265066, 1.543023, 1.851192, 2.240574, 2.949001, 3.701901, 4.408153, 5.531824");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0004803493, 0.00132369, 0.002527293, 0.004546943, 0.006307314, 0.007950328, 0.009546943, 0.01111354, 0.01266376, 0.01427675, 0.01634825, 0.01817413, 0.02065775, 0.02811681", \
            "0, 0.001106725, 0.003049782, 0.005822882, 0.01047616, 0.01453205, 0.01831755, 0.02199616, 0.02560559, 0.02917729, 0.03289362, 0.03766638, 0.04187319, 0.04759546, 0.06478114", \
            "0, 0.002551616, 0.007031441, 0.01342498, 0.02415336, 0.03350445, 0.04223214, 0.05071336, 0.05903511, 0.06726987, 0.07583808, 0.08684192, 0.09654096, 0.109734, 0.1493565", \
            "0, 0.005883319, 0.01621255, 0.03095428, 0.05569096, 0.07725199, 0.09737561, 0.116931, 0.1361186, 0.1551057, 0.1748616, 0.2002334, 0.2225967, 0.2530161, 0.3443747", \
            "0, 0.01355546, 0.03735453, 0.0713202, 0.1283147, 0.1779924, 0.2243582, 0.2694147, 0.313624, 0.3573712, 0.4028898, 0.4613477, 0.5128739, 0.5829617, 0.7934564", \
            "0, 0.03126114, 0.08614574, 0.1644762, 0.2959151, 0.41048, 0.5174073, 0.6213151, 0.723269, 0.8241572, 0.9291307, 1.063944, 1.182772, 1.344406, 1.829842", \
            "0, 0.0720524, 0.1985535, 0.3790939, 0.6820415, 0.9460972, 1.192549, 1.432041, 1.667031, 1.899563, 2.141512, 2.452238, 2.726119, 3.098663, 4.217522");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.000363154;
        leakage_power () {
            when : "!A";
            value : 0.0003746781;
        }
        leakage_power () {
            when : "A";
            value : 0.0003516298;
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
            capacitance : 0.003152237;
            rise_capacitance : 0.003152237;
            fall_capacitance : 0.003048517;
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
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.07414582, 0.08021596, 0.09673915, 0.1036669, 0.1418363, 0.2666099, 0.6161925, 1.600318", \
                        "0.08420541, 0.09024202, 0.1067027, 0.1136309, 0.1518429, 0.2767598, 0.6264186, 1.61055", \
                        "0.09320407, 0.09925772, 0.1157213, 0.1226232, 0.1608227, 0.2858236, 0.6355613, 1.619716", \
                        "0.1032618, 0.1093054, 0.1257803, 0.1326948, 0.1709041, 0.2959573, 0.6457854, 1.62997", \
                        "0.1080832, 0.1141346, 0.1305936, 0.137529, 0.1757312, 0.3008167, 0.6506803, 1.634879", \
                        "0.136328, 0.1424401, 0.1589218, 0.1658115, 0.2039864, 0.3292077, 0.6792523, 1.663548", \
                        "0.1928677, 0.199163, 0.2157729, 0.2226727, 0.2607415, 0.3859427, 0.7363141, 1.720801", \
                        "0.2871849, 0.2941343, 0.311557, 0.3185601, 0.3566154, 0.4815017, 0.8319375, 1.816785", \
                        "0.435917, 0.4449629, 0.4657057, 0.473433, 0.5126154, 0.6368624, 0.9868715, 1.971795");
                }
                rise_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01346209, 0.01677098, 0.02627705, 0.03039151, 0.05368075, 0.1315534, 0.3509882, 0.9692016", \
                        "0.01352323, 0.01680838, 0.02627822, 0.03039686, 0.05368762, 0.1315583, 0.3509892, 0.9692016", \
                        "0.0136711, 0.01695486, 0.02639504, 0.03047942, 0.05371357, 0.1315567, 0.3509883, 0.9692016", \
                        "0.01388071, 0.0171227, 0.02652044, 0.03060224, 0.05379893, 0.1315593, 0.3509894, 0.9692013", \
                        "0.01396803, 0.01720631, 0.02656092, 0.03065763, 0.05383453, 0.1315781, 0.3509886, 0.9692016", \
                        "0.01466742, 0.01782137, 0.02696453, 0.03096189, 0.05398753, 0.1317583, 0.3510112, 0.9692017", \
                        "0.01632647, 0.01929014, 0.02796182, 0.03181588, 0.05434507, 0.1319687, 0.3512625, 0.9692199", \
                        "0.0208273, 0.02347406, 0.03114283, 0.03460053, 0.05560885, 0.1322345, 0.351528, 0.969504", \
                        "0.0313427, 0.03408056, 0.04084873, 0.04365356, 0.06090738, 0.1330587, 0.3519077, 0.9698198");
                }
                cell_fall ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.09595025, 0.09995662, 0.1095978, 0.1132729, 0.1315723, 0.1842022, 0.3248812, 0.718337", \
                        "0.1027768, 0.1067862, 0.1164331, 0.1201134, 0.138428, 0.1910734, 0.3318006, 0.7253613", \
                        "0.1100537, 0.1140607, 0.1237115, 0.1273902, 0.1457237, 0.1983821, 0.3391594, 0.7328265", \
                        "0.1195952, 0.123599, 0.13325, 0.1369439, 0.1552882, 0.2079658, 0.3488072, 0.7426197", \
                        "0.124541, 0.1285662, 0.1382308, 0.1419275, 0.1602878, 0.2129892, 0.3538379, 0.7477276", \
                        "0.1568598, 0.1609405, 0.1707688, 0.1745194, 0.1931186, 0.2461138, 0.3871356, 0.7814632", \
                        "0.2327418, 0.237152, 0.2476177, 0.2515498, 0.2708659, 0.3246919, 0.466068, 0.8612537", \
                        "0.3733166, 0.3787341, 0.39122, 0.395783, 0.4173394, 0.4736914, 0.6159285, 1.011864", \
                        "0.6212995, 0.6288135, 0.6457303, 0.6517911, 0.6791596, 0.7425191, 0.8871576, 1.283507");
                }
                fall_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01085486, 0.01243244, 0.01659997, 0.01827823, 0.02713796, 0.05546927, 0.1392701, 0.381386", \
                        "0.01085727, 0.01244206, 0.01660031, 0.01827725, 0.02713692, 0.05547251, 0.1392696, 0.3813854", \
                        "0.01087234, 0.01245922, 0.01662107, 0.01828387, 0.02715899, 0.05546934, 0.1392684, 0.3813854", \
                        "0.01092273, 0.01250303, 0.01664707, 0.01833773, 0.02718468, 0.05547541, 0.1392699, 0.3813853", \
                        "0.01098762, 0.01258098, 0.01672144, 0.01839996, 0.02721221, 0.05548529, 0.1392702, 0.3813859", \
                        "0.01140435, 0.01300505, 0.01712959, 0.01882247, 0.0276052, 0.05579541, 0.1393155, 0.3813858", \
                        "0.0131932, 0.01478835, 0.01889146, 0.02052024, 0.02910403, 0.05679558, 0.1396542, 0.3814613", \
                        "0.01809006, 0.01981336, 0.02411748, 0.02572202, 0.03398719, 0.06034205, 0.1409472, 0.381838", \
                        "0.02781884, 0.03004007, 0.03518014, 0.03705334, 0.04599341, 0.07006697, 0.1447754, 0.3831129");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.00753851, 0.007617871, 0.007776237, 0.007827456, 0.008001067, 0.008062129, 0.00587772, -0.006787951", \
                        "0.007419693, 0.007492302, 0.007639099, 0.007687806, 0.007870529, 0.007973658, 0.005948059, -0.006504239", \
                        "0.007325369, 0.007392268, 0.007532192, 0.007578859, 0.007756164, 0.007908356, 0.006050451, -0.006208885", \
                        "0.007228456, 0.007292576, 0.007421219, 0.007465072, 0.007645896, 0.007831367, 0.006201556, -0.005653095", \
                        "0.007186726, 0.007246415, 0.007376046, 0.007418697, 0.007593874, 0.007791019, 0.006265692, -0.005408294", \
                        "0.006980463, 0.007035285, 0.007148568, 0.007186617, 0.007346501, 0.007581763, 0.006659341, -0.00372166", \
                        "0.006728184, 0.006774335, 0.006868847, 0.006902623, 0.007038696, 0.007277468, 0.007163091, 1.55862e-05", \
                        "0.006530413, 0.006570801, 0.006651149, 0.006678428, 0.00679256, 0.007004135, 0.00723232, 0.004716041", \
                        "0.006397757, 0.006429593, 0.006496757, 0.006519498, 0.006612166, 0.006789364, 0.007024239, 0.007033086");
                }
                fall_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.018114, 0.02656, 0.030982, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0050629, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01546687, 0.01556629, 0.01574009, 0.01578049, 0.01589965, 0.01597712, 0.01602897, 0.01608409", \
                        "0.01531888, 0.01541913, 0.01559229, 0.01563779, 0.015758, 0.0158439, 0.01590312, 0.0159803", \
                        "0.01521843, 0.01531616, 0.01548872, 0.01553433, 0.01566226, 0.01575498, 0.01582451, 0.01592532", \
                        "0.01512658, 0.01522161, 0.01539158, 0.01543817, 0.01557478, 0.01567724, 0.01575701, 0.01588783", \
                        "0.01508823, 0.01518202, 0.01535122, 0.01539828, 0.01553742, 0.01564709, 0.01572976, 0.01587561", \
                        "0.0149132, 0.01499781, 0.01516093, 0.01520869, 0.0153661, 0.01551004, 0.01561355, 0.01584141", \
                        "0.01469941, 0.01477166, 0.01491894, 0.01496666, 0.01514016, 0.01534122, 0.01546581, 0.01577086", \
                        "0.01452072, 0.0145803, 0.01470665, 0.01474941, 0.01491846, 0.01516205, 0.01533409, 0.01555484", \
                        "0.0144107, 0.01445728, 0.01455876, 0.0145943, 0.01474373, 0.01499811, 0.01523233, 0.01537871");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.002308505;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.002303169;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.002306544;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 0.002304912;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 0.002328926;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 0.002320577;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 0.002293188;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 0.001808897;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.00181245;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 0.001872635;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 0.002769374;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 0.002773326;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 0.002808065;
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
            capacitance : 0.004585724;
            rise_capacitance : 0.004585724;
            fall_capacitance : 0.004546962;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2822266, 0.2998047, 0.4111328");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.3994141, 0.3945313, 0.4990234");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.001982673;
            rise_capacitance : 0.001982673;
            fall_capacitance : 0.001942346;
            max_transition : 0.75;
            foxtdc_capture_offset_rise : 0.1093336;
            foxtdc_capture_offset_fall : 0.1375852;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.03093, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1774902, 0.1159668, 0.06835937", \
                        "0.2163086, 0.1547852, 0.1079102", \
                        "0.3364258, 0.2741699, 0.2258301");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.018175, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.2397461, 0.175293, 0.1035156", \
                        "0.2543945, 0.1899414, 0.1181641", \
                        "0.3913574, 0.3269043, 0.2543945");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.03093, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.04150391, -0.01879883, 0.008300781", \
                        "-0.08251953, -0.05175781, -0.02832031", \
                        "-0.1967773, -0.1652832, -0.1315918");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.018175, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.009277344, 0.03686523, 0.09472656", \
                        "-0.02392578, 0.0222168, 0.07861328", \
                        "-0.1418457, -0.0949707, -0.04223633");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005522585;
            rise_capacitance : 0.005522585;
            fall_capacitance : 0.00528521;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.2275391, -0.2912598, -0.3623047", \
                        "-0.2158203, -0.279541, -0.3498535", \
                        "-0.1330566, -0.2026367, -0.279541");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.3151855, 0.371582, 0.4360352", \
                        "0.3430176, 0.3994141, 0.4638672", \
                        "0.4074707, 0.4638672, 0.5275879");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.3730469, 0.4345703, 0.5683594");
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
                    values("0.4935476, 0.507432, 0.5384886, 0.608825, 0.7759408, 1.183049, 2.181139", \
                        "0.5048204, 0.5187003, 0.54975, 0.6200906, 0.7872147, 1.194337, 2.192445", \
                        "0.5268546, 0.5407358, 0.5717877, 0.6421255, 0.8092547, 1.216405, 2.214551", \
                        "0.5649877, 0.578862, 0.6099129, 0.6802586, 0.8473778, 1.254525, 2.252726", \
                        "0.631644, 0.6455135, 0.6765428, 0.7468505, 0.9139298, 1.32109, 2.319439", \
                        "0.7474018, 0.7612691, 0.7923008, 0.8625912, 1.029606, 1.436697, 2.435208", \
                        "0.9389836, 0.9528465, 0.9838717, 1.054169, 1.221192, 1.628259, 2.626776");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03316174, 0.03961634, 0.05503121, 0.09363806, 0.1941579, 0.4477764, 1.072562", \
                        "0.03315851, 0.03962636, 0.05502918, 0.09363669, 0.1941583, 0.4477767, 1.072562", \
                        "0.03316696, 0.03961826, 0.05503625, 0.09363832, 0.1941588, 0.4477765, 1.072562", \
                        "0.0331609, 0.03961966, 0.05503405, 0.09364286, 0.1941592, 0.4477763, 1.072562", \
                        "0.03316389, 0.03961711, 0.05500473, 0.09361248, 0.1941311, 0.4477727, 1.072562", \
                        "0.03315006, 0.039614, 0.0550154, 0.09359998, 0.1940648, 0.447642, 1.0725", \
                        "0.03315299, 0.03960902, 0.05500708, 0.09360231, 0.1940735, 0.4475818, 1.072328");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.4950567, 0.5042834, 0.5237041, 0.563056, 0.6457386, 0.8361133, 1.299104", \
                        "0.5049887, 0.5142167, 0.5336306, 0.5729872, 0.655665, 0.8460326, 1.309046", \
                        "0.5261013, 0.5353342, 0.5547564, 0.5941076, 0.6767719, 0.8671366, 1.33018", \
                        "0.5647523, 0.5739806, 0.5933908, 0.632752, 0.7154029, 0.905759, 1.36885", \
                        "0.6317618, 0.640988, 0.6604237, 0.6997812, 0.7824195, 0.9727146, 1.435868", \
                        "0.7469502, 0.7561834, 0.7756177, 0.814984, 0.8975859, 1.087806, 1.551032", \
                        "0.9386288, 0.9478719, 0.9673033, 1.006652, 1.089232, 1.279362, 1.742578");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0236002, 0.02727349, 0.03551228, 0.05379363, 0.09679878, 0.2072618, 0.4901359", \
                        "0.02360113, 0.02728017, 0.0355214, 0.05379226, 0.09679973, 0.2072615, 0.4901359", \
                        "0.02360464, 0.02727484, 0.03552485, 0.05379467, 0.09680328, 0.2072622, 0.4901359", \
                        "0.02360651, 0.02727549, 0.03552322, 0.05379283, 0.09680254, 0.2072636, 0.4901358", \
                        "0.0236025, 0.027269, 0.03550662, 0.05378882, 0.09681546, 0.2072711, 0.4901365", \
                        "0.02359969, 0.02726019, 0.03550205, 0.0537856, 0.09683016, 0.2073011, 0.4901702", \
                        "0.02361614, 0.02728839, 0.03551986, 0.05380036, 0.09683847, 0.2073079, 0.4901934");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03573126, 0.03578794, 0.03588266, 0.0360113, 0.03609126, 0.03567092, 0.03390606", \
                        "0.03560216, 0.03565356, 0.03574315, 0.03587152, 0.03596126, 0.03556786, 0.03382508", \
                        "0.03535676, 0.03540308, 0.03548478, 0.03560976, 0.03571728, 0.03538114, 0.03369639", \
                        "0.03500278, 0.03504227, 0.03511531, 0.03523594, 0.03536827, 0.03514868, 0.03361436", \
                        "0.03455837, 0.03459387, 0.03466089, 0.03477403, 0.03491847, 0.03488018, 0.03372336", \
                        "0.0341098, 0.03414314, 0.03420646, 0.03431348, 0.03445226, 0.03453521, 0.03403671", \
                        "0.03372047, 0.0337515, 0.03381243, 0.03391308, 0.03404226, 0.03413427, 0.03410742");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03803504, 0.03809382, 0.03819509, 0.03831612, 0.03845288, 0.03860534, 0.0387647", \
                        "0.03784489, 0.03790503, 0.03800292, 0.03812464, 0.03825916, 0.03840888, 0.03857262", \
                        "0.03755117, 0.03760961, 0.03770693, 0.03782453, 0.03795295, 0.03810363, 0.03826755", \
                        "0.03720019, 0.03725654, 0.03734772, 0.03746171, 0.03758381, 0.03772935, 0.03789488", \
                        "0.03686126, 0.03691509, 0.0370026, 0.03710964, 0.03721807, 0.03734611, 0.03750953", \
                        "0.03665524, 0.03670687, 0.03678971, 0.03688733, 0.03697732, 0.03707623, 0.03722735", \
                        "0.03662699, 0.03667655, 0.03675589, 0.03684606, 0.03692052, 0.03698993, 0.03711843");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1836555, 0.192752, 0.2118591, 0.2506365, 0.3324966, 0.5241678, 0.9907576", \
                        "0.1909357, 0.2000349, 0.2191593, 0.257948, 0.3398037, 0.5314836, 0.9980508", \
                        "0.2078543, 0.216956, 0.2360996, 0.2749274, 0.3568009, 0.5485053, 1.015039", \
                        "0.247685, 0.2568064, 0.27601, 0.3149399, 0.3969082, 0.5887727, 1.055157", \
                        "0.3335877, 0.3429383, 0.3625431, 0.4020784, 0.4846673, 0.6771023, 1.14311", \
                        "0.5063061, 0.5165297, 0.5376169, 0.5791094, 0.6634527, 0.8570757, 1.322712", \
                        "0.8238005, 0.8365253, 0.8619036, 0.9091058, 0.9989103, 1.194661, 1.661127");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02294691, 0.02656809, 0.03478455, 0.05303658, 0.09608234, 0.2088735, 0.4943461", \
                        "0.02295388, 0.02656775, 0.0347733, 0.0530402, 0.0960777, 0.2088911, 0.4943388", \
                        "0.02298077, 0.02659278, 0.03478787, 0.05302208, 0.09608039, 0.2089198, 0.4943242", \
                        "0.02322499, 0.02681676, 0.03495386, 0.05312111, 0.09611485, 0.2090693, 0.4942454", \
                        "0.02435198, 0.0279393, 0.03604064, 0.05407705, 0.09685019, 0.2096981, 0.4940561", \
                        "0.02818859, 0.03181281, 0.03983433, 0.05755378, 0.09936373, 0.2112121, 0.4940523", \
                        "0.03837218, 0.04230516, 0.0505765, 0.06785713, 0.1076595, 0.2148087, 0.4953489");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03851026, 0.03857809, 0.03867735, 0.03877476, 0.03884693, 0.03890548, 0.03895768", \
                        "0.03842721, 0.03849509, 0.0385953, 0.03869201, 0.03876577, 0.03882172, 0.0388708", \
                        "0.03829309, 0.03835935, 0.03845931, 0.03855902, 0.03863545, 0.0386898, 0.03873674", \
                        "0.03811031, 0.03816938, 0.03826465, 0.03837139, 0.0384565, 0.03851389, 0.03855904", \
                        "0.0378993, 0.03794942, 0.0380351, 0.03814682, 0.03825177, 0.03832207, 0.03837087", \
                        "0.03765852, 0.03769928, 0.03777208, 0.03788044, 0.03800205, 0.03809505, 0.0381547", \
                        "0.03740105, 0.0374306, 0.03748596, 0.03757549, 0.03769419, 0.03780614, 0.03788416");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.0005122291;
        leakage_power () {
            when : "!T&!TN";
            value : 9.181544e-06;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.000471756;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.0005519474;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.001016032;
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
            capacitance : 0.002795825;
            rise_capacitance : 0.002795825;
            fall_capacitance : 0.00270113;
            max_transition : 0.75;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002377809;
            rise_capacitance : 0.002377809;
            fall_capacitance : 0.00222898;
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
                    values("0.2062313, 0.2295551, 0.2800614, 0.3891909, 0.6261584, 1.14317, 2.273648", \
                        "0.2164406, 0.239743, 0.2903222, 0.3996553, 0.6368722, 1.154014, 2.284511", \
                        "0.2371343, 0.2603864, 0.3109429, 0.4204498, 0.6580589, 1.175527, 2.306147", \
                        "0.2742295, 0.2974335, 0.3479112, 0.4574279, 0.6953417, 1.213315, 2.34427", \
                        "0.339191, 0.3623181, 0.4126738, 0.5220959, 0.7601338, 1.27856, 2.410056", \
                        "0.4548249, 0.4778549, 0.5280618, 0.6372844, 0.8752343, 1.39395, 2.526006", \
                        "0.6555455, 0.6785459, 0.7286581, 0.8376772, 1.075374, 1.594012, 2.72647");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06241826, 0.07615468, 0.1062631, 0.1721238, 0.316322, 0.6319501, 1.322627", \
                        "0.06241452, 0.07615268, 0.1062634, 0.1721227, 0.3163222, 0.63195, 1.322627", \
                        "0.06242771, 0.07615686, 0.1062647, 0.1721235, 0.3163221, 0.6319498, 1.322627", \
                        "0.06253284, 0.0762612, 0.1063552, 0.1721748, 0.3163238, 0.6319497, 1.322627", \
                        "0.06264194, 0.07636562, 0.1064514, 0.1722828, 0.3164611, 0.6319883, 1.322627", \
                        "0.06284098, 0.07651449, 0.106552, 0.1723732, 0.3165852, 0.6321455, 1.32271", \
                        "0.06366286, 0.0771219, 0.1068882, 0.172555, 0.3167256, 0.6322913, 1.322899");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1773987, 0.1831415, 0.1948428, 0.2181303, 0.2649109, 0.3628998, 0.575266", \
                        "0.1849429, 0.1906776, 0.2023719, 0.2256619, 0.2724393, 0.3704278, 0.5827909", \
                        "0.2039095, 0.2096541, 0.2213666, 0.2446569, 0.2914446, 0.3894288, 0.6017899", \
                        "0.2497461, 0.2555123, 0.267261, 0.2905948, 0.3374119, 0.4354071, 0.6477659", \
                        "0.3487091, 0.3546025, 0.3665686, 0.3902247, 0.4373609, 0.5355762, 0.7479409", \
                        "0.5532121, 0.559489, 0.5720917, 0.5966199, 0.6445767, 0.7432107, 0.9556754", \
                        "0.9574263, 0.9647412, 0.9790947, 1.005986, 1.056303, 1.156049, 1.368841");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02263251, 0.02539496, 0.0311286, 0.04297461, 0.06831486, 0.1253511, 0.2545637", \
                        "0.02264988, 0.02539271, 0.03111647, 0.04297457, 0.06831055, 0.1253511, 0.2545639", \
                        "0.02265641, 0.02539834, 0.03112963, 0.04297631, 0.06831168, 0.1253506, 0.2545637", \
                        "0.0228343, 0.02556546, 0.03126681, 0.04308215, 0.06836588, 0.1253672, 0.2545645", \
                        "0.02360125, 0.02633869, 0.03205175, 0.04382709, 0.06900476, 0.1257879, 0.2546898", \
                        "0.02625332, 0.02901728, 0.03467612, 0.04625993, 0.07088216, 0.1268039, 0.2550672", \
                        "0.03292905, 0.03589171, 0.04171865, 0.05303027, 0.07647597, 0.1298826, 0.2562743");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.006109572, 0.006140707, 0.006184587, 0.006230312, 0.006262433, 0.006277501, 0.006281719", \
                        "0.006059968, 0.006089392, 0.006118227, 0.006181058, 0.00617598, 0.006134028, 0.005117536", \
                        "0.005977033, 0.006001804, 0.006044131, 0.00610119, 0.006155273, 0.006186187, 0.005953363", \
                        "0.00584933, 0.005870972, 0.005908676, 0.00596544, 0.006030206, 0.006078781, 0.005958854", \
                        "0.005697705, 0.005715997, 0.005748606, 0.00579935, 0.005865702, 0.005930579, 0.00597164", \
                        "0.005566035, 0.005580134, 0.005606294, 0.005649203, 0.005711029, 0.005781287, 0.005839226", \
                        "0.005463811, 0.005474962, 0.00549574, 0.005530247, 0.005582364, 0.005650146, 0.005721585");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01150081, 0.01152868, 0.01156941, 0.01161561, 0.01166485, 0.01170673, 0.01174845", \
                        "0.0114151, 0.01144445, 0.01148555, 0.01153093, 0.01157804, 0.01162155, 0.01166244", \
                        "0.01130878, 0.01133893, 0.0113799, 0.011428, 0.0114741, 0.01151866, 0.01155933", \
                        "0.01120321, 0.01123337, 0.01127729, 0.01132817, 0.0113791, 0.01142465, 0.01146717", \
                        "0.01110618, 0.01113529, 0.01118082, 0.01123933, 0.01129906, 0.01135128, 0.01139691", \
                        "0.01101698, 0.01104324, 0.01108732, 0.01115019, 0.01122145, 0.01128612, 0.01133865", \
                        "0.01094915, 0.0109698, 0.01100673, 0.01106631, 0.01114346, 0.01122081, 0.01128561");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1389079, 0.1621405, 0.2124298, 0.3212376, 0.5580012, 1.074999, 2.205535", \
                        "0.1436829, 0.1671359, 0.2178638, 0.3273112, 0.5647135, 1.082169, 2.212968", \
                        "0.1589871, 0.1823902, 0.2332129, 0.3431331, 0.5813431, 1.099576, 2.230902", \
                        "0.1995944, 0.2231262, 0.2735708, 0.3832673, 0.6218227, 1.140922, 2.273106", \
                        "0.2898206, 0.3149896, 0.3681097, 0.4808774, 0.7191492, 1.238364, 2.371384", \
                        "0.4760823, 0.5074164, 0.5700438, 0.6940377, 0.9446628, 1.467628, 2.600365", \
                        "0.841013, 0.8871878, 0.9752396, 1.134173, 1.4247, 1.983288, 3.13312");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06240711, 0.07614917, 0.1062623, 0.1721239, 0.316322, 0.6319497, 1.322627", \
                        "0.06240647, 0.07614773, 0.1062623, 0.1721226, 0.3163221, 0.6319501, 1.322627", \
                        "0.06229088, 0.07608825, 0.106257, 0.1721225, 0.3163222, 0.6319497, 1.322627", \
                        "0.06525564, 0.07877292, 0.1077462, 0.1722161, 0.3163221, 0.6319499, 1.322627", \
                        "0.07537378, 0.0881791, 0.1165535, 0.1799481, 0.3188444, 0.6319501, 1.322627", \
                        "0.1039105, 0.1170939, 0.1448571, 0.2055963, 0.3402857, 0.6420878, 1.322627", \
                        "0.1643489, 0.1818165, 0.2156706, 0.2774182, 0.4065628, 0.6948342, 1.352589");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03487083, 0.03918303, 0.04853214, 0.06883821, 0.113151, 0.2100126, 0.4218958", \
                        "0.04492055, 0.04960171, 0.059382, 0.07981979, 0.1241474, 0.2210168, 0.4329061", \
                        "0.06266181, 0.06843358, 0.08022815, 0.1034372, 0.1494444, 0.2462516, 0.4580998", \
                        "0.09290241, 0.1008619, 0.1165662, 0.1456699, 0.2002685, 0.3040096, 0.5161795", \
                        "0.1454512, 0.1569847, 0.1788893, 0.2186379, 0.2901747, 0.4155165, 0.6477896", \
                        "0.2351278, 0.2528758, 0.2864563, 0.3462419, 0.4446846, 0.6121191, 0.8965463", \
                        "0.3845353, 0.4146086, 0.4701636, 0.5641238, 0.7151008, 0.9519324, 1.3334");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01178339, 0.01429942, 0.01987826, 0.03229708, 0.05949891, 0.1190483, 0.2493638", \
                        "0.01368524, 0.01616564, 0.02144133, 0.03297285, 0.05951171, 0.119049, 0.249364", \
                        "0.01765066, 0.02036681, 0.02619431, 0.03827268, 0.06309976, 0.11951, 0.2493642", \
                        "0.02471528, 0.02818676, 0.03541274, 0.04911696, 0.07587664, 0.1304798, 0.2514429", \
                        "0.03917249, 0.04360922, 0.05210138, 0.0682323, 0.1008937, 0.1602581, 0.2798927", \
                        "0.06695006, 0.07271838, 0.08397419, 0.1058296, 0.1436827, 0.2158423, 0.3485268", \
                        "0.1211013, 0.1302499, 0.1473047, 0.1763442, 0.2266273, 0.3152548, 0.4730679");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.006963714, 0.006989029, 0.007023666, 0.007056879, 0.007081016, 0.007094786, 0.007101469", \
                        "0.006859949, 0.006892752, 0.006943507, 0.007000572, 0.007046064, 0.007076045, 0.007091932", \
                        "0.006749234, 0.006780721, 0.006832183, 0.006904264, 0.006980645, 0.007038933, 0.007072666", \
                        "0.006658848, 0.006682178, 0.006721817, 0.006788176, 0.006877306, 0.006965704, 0.00703058", \
                        "0.006594801, 0.00661096, 0.006639782, 0.006687922, 0.006761709, 0.006859257, 0.006955816", \
                        "0.00654528, 0.006557876, 0.006579383, 0.006614698, 0.006668029, 0.0067458, 0.006846471", \
                        "0.006506465, 0.006516481, 0.00653373, 0.006560829, 0.006600361, 0.006656416, 0.00673471");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("7.410059e-05, 8.462076e-05, 9.577278e-05, 0.0001052339, 0.0001124886, 0.0001164606, 0.0001191921", \
                        "5.36799e-05, 7.206421e-05, 9.515057e-05, 0.0001022545, 0.0001309944, 0.0001360315, -0.0001732047", \
                        "-1.299124e-05, 2.131334e-05, 6.573911e-05, 0.0001094251, 0.0001427002, 0.000163477, 6.418086e-05", \
                        "-0.0001458166, -9.703855e-05, -2.582195e-05, 5.318507e-05, 0.0001168241, 0.0001588766, 9.992874e-05", \
                        "-0.0003157212, -0.0002668821, -0.0001833273, -7.14259e-05, 3.908379e-05, 0.0001192714, 0.0001669911", \
                        "-0.0004614925, -0.0004262816, -0.0003600088, -0.0002508803, -0.000107654, 2.536175e-05, 0.0001158816", \
                        "-0.0005596405, -0.0005373793, -0.000495146, -0.0004191402, -0.0002949819, -0.0001338316, 1.393753e-05");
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
