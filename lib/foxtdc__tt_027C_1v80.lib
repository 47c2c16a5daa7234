/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_027C_1v80") {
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
        values("0, 0.0004597416, 0.001197813, 0.002201789, 0.003911531, 0.005519384, 0.007157058, 0.008911531, 0.01086978, 0.01309145, 0.0159841, 0.02119781, 0.02666004, 0.03220427, 0.04217197", \
            "0, 0.001059245, 0.002759761, 0.005072922, 0.009012167, 0.01271666, 0.01648986, 0.02053217, 0.02504398, 0.0301627, 0.03682736, 0.04883976, 0.06142473, 0.07419865, 0.09716421", \
            "0, 0.002442147, 0.006362783, 0.0116959, 0.02077805, 0.02931897, 0.03801829, 0.04733805, 0.05774028, 0.06954179, 0.08490751, 0.1126028, 0.1416181, 0.1710691, 0.2240175", \
            "0, 0.005630915, 0.01467082, 0.02696751, 0.04790843, 0.06760141, 0.08765964, 0.1091484, 0.1331331, 0.1603441, 0.1957732, 0.2596308, 0.3265322, 0.394438, 0.5165223", \
            "0, 0.01297391, 0.03380229, 0.06213449, 0.1103834, 0.155757, 0.2019722, 0.2514834, 0.3067452, 0.3694408, 0.4510712, 0.5982023, 0.7523463, 0.9088046, 1.190093", \
            "0, 0.02991998, 0.07795368, 0.1432924, 0.2545624, 0.3592015, 0.4657813, 0.5799624, 0.7074054, 0.8519917, 1.040245, 1.379554, 1.735035, 2.095854, 2.744552", \
            "0, 0.06896123, 0.179672, 0.3302684, 0.5867296, 0.8279076, 1.073559, 1.33673, 1.630467, 1.963718, 2.397614, 3.179672, 3.999006, 4.830641, 6.325795");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005209743, 0.001376861, 0.00255751, 0.004533153, 0.006288904, 0.007943166, 0.009533153, 0.01108931, 0.01262855, 0.01425913, 0.01651556, 0.01864344, 0.0217659, 0.03839648", \
            "0, 0.001200325, 0.003172287, 0.005892503, 0.01044438, 0.01448963, 0.01830106, 0.02196438, 0.02554977, 0.02909618, 0.03285304, 0.03805185, 0.04295448, 0.05014863, 0.08846549", \
            "0, 0.002767415, 0.007313884, 0.01358549, 0.02408011, 0.03340666, 0.0421941, 0.05064011, 0.05890641, 0.06708287, 0.07574452, 0.08773066, 0.09903394, 0.1156205, 0.2039621", \
            "0, 0.006380893, 0.01686379, 0.03132438, 0.05552206, 0.0770265, 0.0972879, 0.1167621, 0.1358219, 0.1546745, 0.1746459, 0.2022826, 0.2283448, 0.2665887, 0.4702801", \
            "0, 0.01470189, 0.03885501, 0.07217294, 0.1279256, 0.1774729, 0.2241562, 0.2690256, 0.3129403, 0.3563777, 0.4023928, 0.4660691, 0.5261178, 0.6142337, 1.083549", \
            "0, 0.03390501, 0.08960609, 0.1664428, 0.2950176, 0.4092819, 0.5169413, 0.6204176, 0.7216923, 0.8218662, 0.9279844, 1.074833, 1.213315, 1.416525, 2.498843", \
            "0, 0.07814614, 0.2065291, 0.3836265, 0.6799729, 0.9433356, 1.191475, 1.429973, 1.663396, 1.894283, 2.13887, 2.477334, 2.796516, 3.264885, 5.759472");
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
            capacitance : 0.003314565;
            rise_capacitance : 0.003314565;
            fall_capacitance : 0.003266628;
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
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.05284075, 0.05673546, 0.06710692, 0.07266168, 0.09490616, 0.1713403, 0.3850312, 0.9862977", \
                        "0.06051559, 0.06441724, 0.07477074, 0.08030339, 0.1025682, 0.1790746, 0.3928392, 0.9941287", \
                        "0.06337299, 0.0672756, 0.07763273, 0.08317762, 0.1054473, 0.1819742, 0.3957614, 0.9970669", \
                        "0.06818919, 0.07210989, 0.0824829, 0.08802293, 0.1102907, 0.1868582, 0.4006907, 1.002015", \
                        "0.07323327, 0.07718979, 0.0875662, 0.09310068, 0.1153577, 0.1919919, 0.4058669, 1.007213", \
                        "0.09237948, 0.09651817, 0.1071024, 0.112657, 0.1348721, 0.2115115, 0.4256033, 1.027041", \
                        "0.1183885, 0.1231279, 0.1345439, 0.1402893, 0.1626061, 0.239065, 0.4532732, 1.054913", \
                        "0.1481294, 0.1543345, 0.1684073, 0.1749865, 0.1987019, 0.2753093, 0.4894419, 1.091227", \
                        "0.1718115, 0.1801974, 0.1994205, 0.2082803, 0.2377951, 0.3181557, 0.5340468, 1.136326");
                }
                rise_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.008819659, 0.01072915, 0.01625466, 0.01939393, 0.03260116, 0.08003464, 0.2140367, 0.5915796", \
                        "0.009070879, 0.01095371, 0.01641379, 0.01950896, 0.0326603, 0.08003485, 0.2140386, 0.5915801", \
                        "0.009208207, 0.01107571, 0.01649676, 0.01958952, 0.03270778, 0.08004108, 0.2140366, 0.5915799", \
                        "0.009440559, 0.01129495, 0.01666126, 0.01972567, 0.03278672, 0.08007597, 0.2140384, 0.5915802", \
                        "0.009774067, 0.01157889, 0.0168509, 0.01987719, 0.03285542, 0.08012899, 0.2140391, 0.5915791", \
                        "0.01138779, 0.01302785, 0.01793007, 0.02078121, 0.03329926, 0.08028331, 0.214172, 0.5915802", \
                        "0.01501776, 0.01660624, 0.02085015, 0.02334279, 0.03467238, 0.08052747, 0.2143599, 0.5917186", \
                        "0.02091148, 0.02306452, 0.02779094, 0.03004269, 0.03957147, 0.08183408, 0.214773, 0.5919571", \
                        "0.0301156, 0.03339137, 0.04039297, 0.04344897, 0.05339477, 0.08860762, 0.2179355, 0.5929901");
                }
                cell_fall ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.06072778, 0.06393542, 0.07164797, 0.07542368, 0.08922542, 0.1316134, 0.246034, 0.5674714", \
                        "0.06590657, 0.06911936, 0.07684777, 0.0806365, 0.09446926, 0.1368898, 0.2513121, 0.5727581", \
                        "0.06813989, 0.0713625, 0.07912002, 0.08292012, 0.09677331, 0.1392233, 0.253663, 0.5751134", \
                        "0.07239122, 0.07562036, 0.08338708, 0.08719813, 0.1011065, 0.1436314, 0.2580836, 0.5795411", \
                        "0.07746492, 0.08070002, 0.08848619, 0.09231216, 0.1062517, 0.148844, 0.2633369, 0.584809", \
                        "0.1002889, 0.1037202, 0.1118854, 0.1158406, 0.1301758, 0.1731992, 0.2878146, 0.6093376", \
                        "0.1366734, 0.1406707, 0.1499797, 0.1543897, 0.1699051, 0.2143819, 0.3295006, 0.6510895", \
                        "0.1877979, 0.1929281, 0.2047394, 0.2101539, 0.2284507, 0.2762952, 0.392462, 0.7144482", \
                        "0.2613164, 0.2678133, 0.2829284, 0.2899613, 0.3133774, 0.3691851, 0.4886586, 0.8106085");
                }
                fall_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.008134754, 0.009411521, 0.01270225, 0.01442455, 0.0211148, 0.04418132, 0.1126511, 0.3095166", \
                        "0.008224411, 0.009498942, 0.01277117, 0.01448496, 0.02117939, 0.04419612, 0.1126528, 0.3095167", \
                        "0.008257985, 0.009543231, 0.01284117, 0.01456225, 0.02122418, 0.04423176, 0.1126533, 0.309517", \
                        "0.008315818, 0.009610028, 0.01289365, 0.014621, 0.02129804, 0.04429688, 0.1126608, 0.309517", \
                        "0.008446618, 0.009717352, 0.01298853, 0.0147079, 0.02136125, 0.04434643, 0.1126905, 0.3095168", \
                        "0.00950202, 0.01079873, 0.01404663, 0.015703, 0.02223229, 0.04484658, 0.1128011, 0.3095648", \
                        "0.01241339, 0.01374799, 0.01698423, 0.01860932, 0.02495032, 0.04678217, 0.1134824, 0.3096671", \
                        "0.01730672, 0.01901623, 0.02302463, 0.02481118, 0.03113875, 0.05134985, 0.1150944, 0.3104567", \
                        "0.02447766, 0.02666124, 0.03166712, 0.03405485, 0.04179184, 0.06159172, 0.1196292, 0.3113525");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009407269, 0.009522014, 0.009771177, 0.009876083, 0.01015655, 0.01046253, 0.01050216, 0.009747349", \
                        "0.009162346, 0.009258311, 0.009475975, 0.009572565, 0.009857289, 0.01020857, 0.01029851, 0.009586104", \
                        "0.009081639, 0.009173393, 0.009383447, 0.009475109, 0.009754766, 0.01012344, 0.01023029, 0.009541669", \
                        "0.008964949, 0.009047485, 0.009239562, 0.009326621, 0.009595749, 0.009979808, 0.01012116, 0.009470794", \
                        "0.008867348, 0.008939349, 0.009114256, 0.009194508, 0.009450945, 0.009845782, 0.01001965, 0.009414084", \
                        "0.008705648, 0.008747949, 0.008863386, 0.008923409, 0.009131844, 0.009525225, 0.009810201, 0.00942495", \
                        "0.00914786, 0.009156939, 0.009202968, 0.009231921, 0.009362229, 0.0096934, 0.01004592, 0.01000354", \
                        "0.0114516, 0.01142816, 0.01138958, 0.01138495, 0.01141493, 0.01159758, 0.0119213, 0.01215857", \
                        "0.0186674, 0.01858779, 0.01844285, 0.01839048, 0.01827095, 0.01819199, 0.01834811, 0.01861978");
                }
                fall_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.014411, 0.019914, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0053836, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02006373, 0.0202052, 0.02047539, 0.02057166, 0.02078464, 0.02097647, 0.0210617, 0.02109525", \
                        "0.01978823, 0.01992326, 0.02018946, 0.02028653, 0.02050939, 0.02071986, 0.02081462, 0.02085401", \
                        "0.01971178, 0.01984321, 0.02010573, 0.02020337, 0.02043028, 0.02065072, 0.02074904, 0.02078969", \
                        "0.01960453, 0.01973055, 0.01998425, 0.0200825, 0.02031667, 0.02055409, 0.0206647, 0.0207117", \
                        "0.01952179, 0.01964183, 0.01988978, 0.01998669, 0.02022678, 0.02048376, 0.02060908, 0.020663", \
                        "0.0194674, 0.019562, 0.0197724, 0.0198646, 0.02011619, 0.02044479, 0.02063303, 0.02072154", \
                        "0.0200676, 0.02012329, 0.02027529, 0.02035053, 0.02058241, 0.02095345, 0.02121905, 0.02135105", \
                        "0.02229816, 0.02228118, 0.02232437, 0.02236593, 0.02253114, 0.02288369, 0.02320817, 0.02339243", \
                        "0.02846701, 0.02831563, 0.02813868, 0.02811257, 0.02813804, 0.02837832, 0.02871046, 0.02895147");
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
            capacitance : 0.004778889;
            rise_capacitance : 0.004757072;
            fall_capacitance : 0.004778889;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.1474609, 0.1904297, 0.3388672");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2060547, 0.2246094, 0.3427734");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002112028;
            rise_capacitance : 0.002112028;
            fall_capacitance : 0.002073955;
            max_transition : 0.75;
            foxtdc_capture_offset_rise : 0.05834862;
            foxtdc_capture_offset_fall : 0.04970766;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.01982, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.09692383, 0.06323242, 0.04638672", \
                        "0.114502, 0.08081055, 0.06396484", \
                        "0.1943359, 0.1591797, 0.1386719");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.014511, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1035156, 0.06103516, 0.02807617", \
                        "0.1115723, 0.0690918, 0.03613281", \
                        "0.2023926, 0.1599121, 0.1254883");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.01982, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.03637695, -0.01806641, -0.005615234", \
                        "-0.05395508, -0.03491211, -0.02172852", \
                        "-0.1228027, -0.1022949, -0.08837891");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.014511, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.001220703, 0.03173828, 0.06176758", \
                        "-0.008544922, 0.02294922, 0.05371094", \
                        "-0.08105469, -0.05102539, -0.02246094");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005660528;
            rise_capacitance : 0.005660528;
            fall_capacitance : 0.0055339;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.1535645, -0.1953125, -0.2333984", \
                        "-0.1118164, -0.157959, -0.199707", \
                        "0.003173828, -0.04882812, -0.0949707");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1818848, 0.2207031, 0.2565918", \
                        "0.2023926, 0.2412109, 0.2770996", \
                        "0.2478027, 0.2851562, 0.3203125");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2050781, 0.2509766, 0.3564453");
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
                    values("0.2792755, 0.2880579, 0.3070652, 0.3477636, 0.4400555, 0.662442, 1.207626", \
                        "0.2878833, 0.2966654, 0.3156716, 0.3563679, 0.4486692, 0.6710612, 1.216254", \
                        "0.3031126, 0.311895, 0.3308989, 0.3715959, 0.4638901, 0.6862986, 1.231508", \
                        "0.327734, 0.3365078, 0.3555045, 0.396177, 0.4884434, 0.7108791, 1.256148", \
                        "0.364661, 0.3734362, 0.392416, 0.4330733, 0.5253126, 0.7477529, 1.293122", \
                        "0.4139876, 0.4227567, 0.4417378, 0.4823877, 0.5746399, 0.7970836, 1.342507", \
                        "0.4685278, 0.4773074, 0.4963022, 0.5369614, 0.6292334, 0.8517602, 1.397236");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02194826, 0.02562427, 0.03409027, 0.05450128, 0.107446, 0.2449528, 0.5868198", \
                        "0.02194766, 0.02562583, 0.0340921, 0.05450295, 0.1074473, 0.2449528, 0.5868213", \
                        "0.02194729, 0.02562416, 0.03408841, 0.0544994, 0.1074467, 0.244953, 0.5868215", \
                        "0.02193532, 0.02561528, 0.03408397, 0.05448041, 0.1074333, 0.2449505, 0.5868201", \
                        "0.02193066, 0.02561128, 0.03406895, 0.05445893, 0.1073915, 0.2448913, 0.5867923", \
                        "0.02191705, 0.02560389, 0.03405321, 0.05445476, 0.1073936, 0.2448288, 0.5866887", \
                        "0.02194724, 0.02563507, 0.03408869, 0.05447026, 0.1073926, 0.2448516, 0.5866524");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.2924486, 0.2991306, 0.3132006, 0.3416796, 0.4015017, 0.5395209, 0.8754955", \
                        "0.3008766, 0.3075389, 0.3216262, 0.3501044, 0.4099218, 0.547937, 0.883917", \
                        "0.3165151, 0.3232028, 0.3372654, 0.3657523, 0.4255612, 0.5635656, 0.8995549", \
                        "0.3417904, 0.3484807, 0.3625771, 0.3910633, 0.4508608, 0.5888372, 0.9248266", \
                        "0.3792023, 0.3859055, 0.3999935, 0.4284791, 0.4882564, 0.6261956, 0.9621906", \
                        "0.4294394, 0.4361292, 0.4502338, 0.4786953, 0.5384502, 0.6763224, 1.012318", \
                        "0.4856155, 0.4923175, 0.5064002, 0.5348774, 0.5946021, 0.7324122, 1.068364");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01661986, 0.0192137, 0.02504959, 0.03808405, 0.06910684, 0.1492318, 0.3540814", \
                        "0.01662043, 0.01919926, 0.02505089, 0.03807802, 0.06910722, 0.1492315, 0.3540806", \
                        "0.016617, 0.01920769, 0.02504021, 0.03809504, 0.06911324, 0.1492316, 0.3540809", \
                        "0.0166057, 0.01919668, 0.02505246, 0.03809537, 0.06911618, 0.1492375, 0.3540813", \
                        "0.01661283, 0.01921003, 0.02505573, 0.03808398, 0.06913706, 0.1492658, 0.354106", \
                        "0.01661437, 0.01920504, 0.02505694, 0.03808614, 0.06915705, 0.1492827, 0.3541395", \
                        "0.0166115, 0.01920741, 0.02505248, 0.03809036, 0.06916199, 0.1492839, 0.3541491");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0459537, 0.0459946, 0.04607933, 0.04624859, 0.04646351, 0.04657414, 0.04655081", \
                        "0.04564366, 0.04568209, 0.04576748, 0.04593486, 0.04614804, 0.04626085, 0.04623876", \
                        "0.04515661, 0.04519176, 0.04527842, 0.04544491, 0.0456515, 0.0457674, 0.04575246", \
                        "0.04462991, 0.04466239, 0.04474845, 0.04490736, 0.04510448, 0.04522498, 0.04522721", \
                        "0.0444477, 0.04447943, 0.04455918, 0.04471357, 0.04490507, 0.04503263, 0.04506562", \
                        "0.04583147, 0.04586211, 0.04593588, 0.04608377, 0.04626962, 0.04640122, 0.04646403", \
                        "0.05205718, 0.05208647, 0.0521593, 0.05229998, 0.05247814, 0.05260901, 0.05268376");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04935787, 0.04942599, 0.04954715, 0.04971963, 0.0499314, 0.05016165, 0.05036705", \
                        "0.04900926, 0.04906935, 0.04919379, 0.04936789, 0.04957573, 0.04980142, 0.05001381", \
                        "0.04852977, 0.0485941, 0.04871418, 0.04888514, 0.04908924, 0.04931185, 0.04952587", \
                        "0.0481206, 0.04818492, 0.04830356, 0.04847333, 0.04866996, 0.04887833, 0.04909092", \
                        "0.04827606, 0.04833932, 0.04845499, 0.04861862, 0.04879507, 0.04897822, 0.04918183", \
                        "0.05023823, 0.05029956, 0.05041143, 0.05056682, 0.05072279, 0.05086854, 0.05105438", \
                        "0.05724778, 0.05730757, 0.05741734, 0.0575637, 0.05770015, 0.0578116, 0.05796572");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1012336, 0.1077046, 0.1213577, 0.1492031, 0.2084271, 0.3485903, 0.6845537", \
                        "0.1069787, 0.1134415, 0.1271079, 0.1549731, 0.2142112, 0.3543878, 0.6903313", \
                        "0.1195544, 0.1260765, 0.1398299, 0.1678248, 0.2271727, 0.3674, 0.7033097", \
                        "0.1463357, 0.1529535, 0.1668778, 0.1951746, 0.2548534, 0.3953082, 0.7311254", \
                        "0.1953688, 0.2025503, 0.2174336, 0.2470175, 0.3078758, 0.4487471, 0.7844838", \
                        "0.2701951, 0.2788513, 0.2963306, 0.3294006, 0.393583, 0.5359337, 0.8716348", \
                        "0.372655, 0.3836465, 0.4058627, 0.4463839, 0.5183513, 0.6647953, 1.00063");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01535148, 0.01799887, 0.02391844, 0.03712098, 0.06856557, 0.1516997, 0.3547489", \
                        "0.01538343, 0.01800914, 0.02392805, 0.0371267, 0.06857056, 0.1517126, 0.3547254", \
                        "0.01557663, 0.01824859, 0.02415457, 0.03730899, 0.06867433, 0.1517596, 0.3546657", \
                        "0.01624495, 0.01887665, 0.02470394, 0.03775213, 0.06901801, 0.1519879, 0.3545099", \
                        "0.01887921, 0.02153856, 0.02729567, 0.04006007, 0.07066213, 0.1525532, 0.3543624", \
                        "0.0248477, 0.02781156, 0.03384707, 0.04630935, 0.07557215, 0.1548173, 0.354571", \
                        "0.0342619, 0.03794629, 0.0454742, 0.05926017, 0.08711019, 0.1610162, 0.3557081");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05064164, 0.05071524, 0.05083541, 0.05096931, 0.05109147, 0.05119027, 0.05128661", \
                        "0.05044282, 0.05051735, 0.05063761, 0.05077622, 0.05089883, 0.05099828, 0.05109534", \
                        "0.05016526, 0.05023445, 0.05035033, 0.05049785, 0.05063039, 0.05073224, 0.05083111", \
                        "0.04987071, 0.04992728, 0.05003222, 0.05018699, 0.05034381, 0.05046368, 0.05056704", \
                        "0.04979608, 0.04983074, 0.04991014, 0.0500536, 0.05023132, 0.05037649, 0.05049161", \
                        "0.05060887, 0.05060954, 0.0506375, 0.0507305, 0.05088348, 0.05103419, 0.0511463", \
                        "0.05446576, 0.05440981, 0.05435076, 0.05434133, 0.05441239, 0.05451964, 0.05460727");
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
            capacitance : 0.002930338;
            rise_capacitance : 0.002930338;
            fall_capacitance : 0.002791112;
            max_transition : 0.75;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002513428;
            rise_capacitance : 0.002513428;
            fall_capacitance : 0.00231637;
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
                    values("0.1124676, 0.1236036, 0.1476864, 0.19952, 0.3117078, 0.556049, 1.089988", \
                        "0.1200108, 0.1311458, 0.1552301, 0.2071462, 0.3194799, 0.5639286, 1.097919", \
                        "0.1326664, 0.1437504, 0.167825, 0.2197911, 0.332298, 0.5769644, 1.111081", \
                        "0.1519147, 0.1629703, 0.1869798, 0.2389283, 0.3515889, 0.5965143, 1.130856", \
                        "0.1781425, 0.1891523, 0.2130872, 0.2649303, 0.3776246, 0.6227807, 1.157424", \
                        "0.2058891, 0.2169885, 0.2409144, 0.292653, 0.4052098, 0.6504404, 1.18537", \
                        "0.2163183, 0.2281517, 0.2528096, 0.3047224, 0.4170901, 0.6622047, 1.197232");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02924233, 0.03572561, 0.04999258, 0.08124241, 0.1496704, 0.2994391, 0.62716", \
                        "0.02925077, 0.03574303, 0.04999577, 0.08124159, 0.1496709, 0.299438, 0.6271599", \
                        "0.02933797, 0.0358051, 0.05005415, 0.08127723, 0.1496775, 0.299439, 0.6271607", \
                        "0.02945272, 0.03591646, 0.05013485, 0.08134007, 0.1497457, 0.2994654, 0.6271608", \
                        "0.02988591, 0.03623385, 0.05031341, 0.08140651, 0.149807, 0.2995519, 0.6272096", \
                        "0.03142431, 0.03752027, 0.05111258, 0.08168304, 0.1498825, 0.2996245, 0.6273072", \
                        "0.03616014, 0.04203961, 0.05476085, 0.08345855, 0.1502388, 0.2997557, 0.6274084");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09738753, 0.1014026, 0.1096153, 0.1261399, 0.1597792, 0.2308041, 0.3848891", \
                        "0.1034852, 0.1074789, 0.115707, 0.1322405, 0.165884, 0.2369112, 0.3909965", \
                        "0.1175446, 0.1215775, 0.1298553, 0.1464801, 0.1802012, 0.2512625, 0.4053757", \
                        "0.1480969, 0.1522162, 0.1605974, 0.1773505, 0.2111834, 0.2823388, 0.4365261", \
                        "0.2058831, 0.2102055, 0.2189825, 0.2362713, 0.2706992, 0.3421557, 0.4963679", \
                        "0.3043383, 0.3092531, 0.3189821, 0.3376249, 0.3733729, 0.445584, 0.6001704", \
                        "0.4649987, 0.4711575, 0.483199, 0.5051858, 0.5444154, 0.6185749, 0.7732917");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01697724, 0.01892599, 0.02300657, 0.03157474, 0.05018367, 0.09204581, 0.1860048", \
                        "0.01701279, 0.01893581, 0.02301992, 0.03159352, 0.05019345, 0.09204627, 0.1860047", \
                        "0.01720112, 0.01913228, 0.02319587, 0.03177027, 0.05033546, 0.09209909, 0.1860082", \
                        "0.01772339, 0.01967177, 0.02369769, 0.0321763, 0.05058183, 0.09224275, 0.1861201", \
                        "0.01974922, 0.02163964, 0.02557959, 0.03385462, 0.05192311, 0.09294575, 0.1862904", \
                        "0.0247911, 0.02665381, 0.0303977, 0.0382698, 0.05531401, 0.09487144, 0.1872144", \
                        "0.03412864, 0.03627972, 0.040515, 0.04839617, 0.06396892, 0.1000137, 0.1887615");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008259081, 0.008302875, 0.008371973, 0.008451407, 0.008515262, 0.008551087, 0.006049605", \
                        "0.008104738, 0.008147549, 0.008216371, 0.008303764, 0.008381688, 0.008428568, 0.00810413", \
                        "0.007885513, 0.007921245, 0.007985908, 0.008076595, 0.008171602, 0.008234301, 0.008275244", \
                        "0.007660965, 0.007692634, 0.007749355, 0.007835727, 0.007939716, 0.008023765, 0.007963273", \
                        "0.007564044, 0.007587875, 0.007637008, 0.00771232, 0.007817027, 0.007925086, 0.007986813", \
                        "0.007796009, 0.007815581, 0.007853358, 0.007916768, 0.008010021, 0.008123947, 0.008226985", \
                        "0.008827728, 0.008844304, 0.008875541, 0.008927041, 0.009005965, 0.009112253, 0.009228216");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01537431, 0.01541216, 0.01546504, 0.01552589, 0.01559086, 0.01564905, 0.01569794", \
                        "0.01519844, 0.01523499, 0.01528896, 0.01535313, 0.01541552, 0.01547463, 0.01552583", \
                        "0.01500863, 0.01504555, 0.01510105, 0.01516981, 0.01523768, 0.01530025, 0.01535407", \
                        "0.01484902, 0.01488629, 0.01494507, 0.01502292, 0.01510494, 0.01517718, 0.01523654", \
                        "0.01478885, 0.01482448, 0.01488413, 0.01496958, 0.01506761, 0.01515775, 0.01522912", \
                        "0.01498277, 0.01501268, 0.01506571, 0.0151501, 0.0152589, 0.01536591, 0.01545296", \
                        "0.01581477, 0.01583437, 0.01587327, 0.01594197, 0.01604387, 0.0161584, 0.0162592");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06599932, 0.07721618, 0.1013518, 0.1531365, 0.2652636, 0.5095976, 1.043552", \
                        "0.07020857, 0.08148994, 0.1058288, 0.1580261, 0.2706432, 0.5153622, 1.049548", \
                        "0.08177432, 0.09330087, 0.1181222, 0.170788, 0.2838386, 0.5291122, 1.063721", \
                        "0.1087659, 0.1209619, 0.1467174, 0.2005737, 0.3158354, 0.5616501, 1.096813", \
                        "0.1584593, 0.1744097, 0.2055751, 0.2657576, 0.3852028, 0.6371361, 1.173941", \
                        "0.2413718, 0.264446, 0.3085461, 0.3888739, 0.5312116, 0.7979575, 1.349015", \
                        "0.378392, 0.4123423, 0.4778657, 0.5956276, 0.7931443, 1.124222, 1.718844");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02906244, 0.0356202, 0.04996746, 0.08123933, 0.1496702, 0.2994389, 0.6271606", \
                        "0.02947905, 0.03590585, 0.0500368, 0.08122584, 0.1496694, 0.2994386, 0.6271605", \
                        "0.03058261, 0.03708405, 0.05137855, 0.08231921, 0.1497773, 0.2994385, 0.6271602", \
                        "0.03735057, 0.04298522, 0.05607408, 0.08560869, 0.1532983, 0.3003649, 0.6271606", \
                        "0.05420121, 0.06062267, 0.07354283, 0.1009167, 0.1626943, 0.3085568, 0.6304566", \
                        "0.0853561, 0.09419968, 0.110884, 0.1422294, 0.2029538, 0.3347471, 0.649561", \
                        "0.1335924, 0.1474044, 0.1735519, 0.2193239, 0.2946455, 0.4307437, 0.7162264");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02691847, 0.0301984, 0.03711533, 0.05195004, 0.08414523, 0.1544375, 0.3081307", \
                        "0.03362851, 0.03746964, 0.04528801, 0.06102976, 0.0935556, 0.1638774, 0.3175879", \
                        "0.04371354, 0.04869015, 0.05860225, 0.07735748, 0.113517, 0.1854854, 0.339153", \
                        "0.05751082, 0.0644983, 0.07803751, 0.1026506, 0.147537, 0.229495, 0.3889563", \
                        "0.07268253, 0.08316071, 0.1031498, 0.1385472, 0.1990199, 0.3027603, 0.4870669", \
                        "0.08120792, 0.09721745, 0.1275231, 0.1811163, 0.2698839, 0.4126701, 0.6480837", \
                        "0.05883219, 0.08349185, 0.1304458, 0.2129538, 0.3475991, 0.5596723, 0.8879166");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008797891, 0.01060176, 0.01449691, 0.0232505, 0.04284016, 0.08593734, 0.1802393", \
                        "0.0106892, 0.01257571, 0.01657248, 0.02509794, 0.04359979, 0.08593728, 0.1802391", \
                        "0.01450593, 0.01668419, 0.02125355, 0.03041886, 0.04906785, 0.0889585, 0.1803886", \
                        "0.02242413, 0.02506325, 0.03041601, 0.04080013, 0.06166654, 0.102676, 0.1893657", \
                        "0.03689542, 0.04063117, 0.04791761, 0.06111278, 0.08533012, 0.131617, 0.2220549", \
                        "0.06256443, 0.06830779, 0.07894167, 0.09785717, 0.1303815, 0.1858569, 0.2879312", \
                        "0.1065064, 0.115539, 0.1327091, 0.1623112, 0.2091771, 0.2858572, 0.4114194");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008975681, 0.009027565, 0.009099204, 0.009171861, 0.009229533, 0.009266569, 0.009285866", \
                        "0.008773725, 0.008833272, 0.008927412, 0.009042649, 0.009149232, 0.009220526, 0.009262115", \
                        "0.008592138, 0.008638863, 0.008723398, 0.008852054, 0.00900302, 0.009130642, 0.009213481", \
                        "0.008489227, 0.008516358, 0.008569555, 0.008664846, 0.008809121, 0.008977569, 0.009117846", \
                        "0.008515048, 0.008520318, 0.008535029, 0.008573278, 0.008655678, 0.008795237, 0.00896643", \
                        "0.008792997, 0.008772139, 0.008739302, 0.008701099, 0.008680464, 0.008711647, 0.008817065", \
                        "0.009683939, 0.009620351, 0.009513429, 0.009358226, 0.009169319, 0.0089921, 0.008890429");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-8.649214e-05, -5.00302e-05, -3.97245e-06, 4.16273e-05, 7.157619e-05, 8.92938e-05, -0.007118806", \
                        "-0.0001989545, -0.0001388535, -5.774425e-05, 2.476389e-05, 8.923716e-05, 0.000128014, -5.569687e-06", \
                        "-0.0004102972, -0.0003341838, -0.0002135428, -7.43956e-05, 4.040853e-05, 0.0001009332, 0.0001645503", \
                        "-0.0006596917, -0.0005880457, -0.0004612917, -0.0002792316, -9.051802e-05, 5.05292e-05, 3.914915e-05", \
                        "-0.0007866705, -0.0007513074, -0.0006717945, -0.0005218471, -0.0003048431, -9.039007e-05, 5.054233e-05", \
                        "-0.000551054, -0.0005670962, -0.0005805837, -0.0005596067, -0.0004523745, -0.0002575325, -5.711983e-05", \
                        "0.0005320132, 0.0004404981, 0.000290735, 9.506119e-05, -8.09875e-05, -0.0001434037, -6.823474e-05");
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
