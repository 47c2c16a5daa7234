/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_125C_1v80") {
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
    nom_temperature : 125;
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 125;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        values("0, 0.0006486623, 0.001564866, 0.002710752, 0.004548208, 0.006196365, 0.007826855, 0.009548208, 0.01147905, 0.01380616, 0.01677688, 0.02193084, 0.02777638, 0.03403584, 0.04450278", \
            "0, 0.001494518, 0.003605452, 0.006245573, 0.01047907, 0.01427643, 0.01803307, 0.02199907, 0.02644773, 0.03180939, 0.03865393, 0.05052866, 0.06399677, 0.07841858, 0.1025344", \
            "0, 0.003445694, 0.008312569, 0.01439952, 0.02416008, 0.03291509, 0.04157625, 0.05072008, 0.06097672, 0.07333831, 0.08911879, 0.1164966, 0.1475481, 0.1807984, 0.2363987", \
            "0, 0.007944816, 0.01916648, 0.03320129, 0.05570645, 0.07589308, 0.09586332, 0.1169465, 0.1405954, 0.1690978, 0.2054832, 0.268609, 0.340205, 0.416871, 0.54507", \
            "0, 0.01830525, 0.04416052, 0.07649743, 0.1283504, 0.1748614, 0.2208739, 0.2694504, 0.3239388, 0.3896098, 0.4734436, 0.6188884, 0.7838493, 0.9604914, 1.255868", \
            "0, 0.04221494, 0.1018415, 0.1764157, 0.2959974, 0.4032595, 0.5093717, 0.6213974, 0.7470566, 0.8985048, 1.091839, 1.427259, 1.807687, 2.215052, 2.896241", \
            "0, 0.09729934, 0.2347299, 0.4066128, 0.6822312, 0.9294548, 1.174028, 1.432231, 1.721858, 2.070924, 2.516532, 3.289626, 4.166456, 5.105376, 6.675416");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005630355, 0.001499388, 0.002723378, 0.004730722, 0.006496328, 0.008145655, 0.009730722, 0.01129131, 0.0128672, 0.01462668, 0.01724908, 0.01982864, 0.02391065, 0.03916769", \
            "0, 0.001297234, 0.00345459, 0.006274663, 0.01089958, 0.01496754, 0.01876759, 0.02241958, 0.02601518, 0.02964602, 0.03369988, 0.03974188, 0.04568519, 0.05509013, 0.09024235", \
            "0, 0.002990845, 0.007964749, 0.01446659, 0.0251296, 0.03450849, 0.04326972, 0.0516896, 0.05997944, 0.06835055, 0.07769694, 0.09162712, 0.1053297, 0.1270134, 0.2080588", \
            "0, 0.006896059, 0.0183645, 0.03335594, 0.05794188, 0.07956703, 0.09976798, 0.1191819, 0.138296, 0.1575974, 0.1791476, 0.2112668, 0.2428612, 0.2928576, 0.4797258", \
            "0, 0.01588886, 0.04231273, 0.07685373, 0.133501, 0.1833264, 0.2298704, 0.274601, 0.3186408, 0.3631123, 0.412765, 0.4867691, 0.5595643, 0.6747585, 1.105312", \
            "0, 0.03664235, 0.09758017, 0.1772375, 0.3078754, 0.422781, 0.5301192, 0.6332754, 0.7348384, 0.8373972, 0.9519045, 1.12257, 1.290448, 1.556105, 2.549033", \
            "0, 0.08445532, 0.2249082, 0.4085067, 0.7096083, 0.9744492, 1.221848, 1.459608, 1.693696, 1.93008, 2.194002, 2.587362, 2.974296, 3.586597, 5.875153");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 58.26989;
        leakage_power () {
            when : "!A";
            value : 64.73281;
        }
        leakage_power () {
            when : "A";
            value : 51.80697;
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
            capacitance : 0.003356761;
            rise_capacitance : 0.003349309;
            fall_capacitance : 0.003356761;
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
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.0552923, 0.05912737, 0.06907593, 0.07470119, 0.09506843, 0.165962, 0.364212, 0.9220422", \
                        "0.062606, 0.06645418, 0.07640654, 0.08203182, 0.1024119, 0.1733588, 0.3716632, 0.9295089", \
                        "0.06676193, 0.07063847, 0.08061123, 0.08624907, 0.1066402, 0.1776247, 0.3759527, 0.9338124", \
                        "0.0697009, 0.07358064, 0.0835957, 0.08923172, 0.1096181, 0.1806324, 0.3789835, 0.9368534", \
                        "0.07481229, 0.07875011, 0.08880302, 0.09444935, 0.1148512, 0.1859015, 0.384284, 0.9421701", \
                        "0.09345689, 0.09767074, 0.1081258, 0.1138652, 0.1343496, 0.2054349, 0.4040005, 0.9619415", \
                        "0.1202293, 0.1251998, 0.1369135, 0.1430667, 0.1641834, 0.2354661, 0.4341876, 0.9923233", \
                        "0.1562167, 0.1624294, 0.177005, 0.1843827, 0.2079512, 0.2811998, 0.4814421, 1.040116", \
                        "0.2040924, 0.211734, 0.2302422, 0.2397766, 0.2695808, 0.3496523, 0.5559902, 1.120651");
                }
                rise_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009228454, 0.01099419, 0.01596219, 0.01897883, 0.03066954, 0.07425365, 0.198317, 0.547922", \
                        "0.009546814, 0.01129552, 0.01619747, 0.0191747, 0.03077646, 0.07425792, 0.1983201, 0.5479213", \
                        "0.009808483, 0.01153484, 0.01639121, 0.0193584, 0.03088291, 0.07429434, 0.1983202, 0.547921", \
                        "0.0100088, 0.01171882, 0.01655241, 0.01949676, 0.03096323, 0.07432223, 0.198321, 0.5479223", \
                        "0.01042935, 0.01211542, 0.0168654, 0.0197607, 0.03112089, 0.07438899, 0.1983321, 0.5479223", \
                        "0.01242522, 0.01406724, 0.01846899, 0.02118472, 0.03200332, 0.07466046, 0.1985057, 0.5479318", \
                        "0.01614622, 0.01804586, 0.02242315, 0.02491465, 0.03466036, 0.07559846, 0.1989028, 0.5481459", \
                        "0.02135934, 0.02400709, 0.02985852, 0.03269523, 0.04191154, 0.07937366, 0.2012613, 0.5489435", \
                        "0.02994073, 0.03331324, 0.04126079, 0.04528935, 0.05706365, 0.0905864, 0.2095782, 0.5557287");
                }
                cell_fall ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.0597257, 0.06319682, 0.07164965, 0.07612172, 0.09118859, 0.139108, 0.2696114, 0.6364279", \
                        "0.06430824, 0.06778977, 0.0762534, 0.08074563, 0.09586002, 0.1438291, 0.2743553, 0.6411807", \
                        "0.06737084, 0.07084954, 0.07935246, 0.08386187, 0.09902232, 0.147043, 0.2775874, 0.6444244", \
                        "0.06972581, 0.07321475, 0.08172912, 0.08624638, 0.1014373, 0.1495187, 0.2800651, 0.6469099", \
                        "0.07408538, 0.07759931, 0.08615848, 0.09070403, 0.1059592, 0.1541275, 0.2847313, 0.6515836", \
                        "0.09114079, 0.09485508, 0.1038426, 0.1085884, 0.1243672, 0.1730945, 0.3038435, 0.6707623", \
                        "0.1150776, 0.1192211, 0.1291617, 0.1343379, 0.1512116, 0.2013907, 0.3327245, 0.6997514", \
                        "0.1457817, 0.1506773, 0.1622707, 0.168199, 0.1871171, 0.2402444, 0.3724762, 0.7400014", \
                        "0.1838453, 0.1898406, 0.2041259, 0.2114169, 0.2343086, 0.2946379, 0.4315584, 0.7996966");
                }
                fall_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.008705224, 0.01014607, 0.01384964, 0.01590664, 0.0233334, 0.04979511, 0.1283965, 0.3532812", \
                        "0.008820793, 0.01026238, 0.01394448, 0.01600831, 0.02339743, 0.04981769, 0.1283974, 0.3532803", \
                        "0.008883394, 0.01032531, 0.01403658, 0.01609649, 0.02349769, 0.04986309, 0.1284023, 0.3532806", \
                        "0.008952691, 0.01039999, 0.01408939, 0.01616497, 0.02355352, 0.04992444, 0.1284061, 0.3532807", \
                        "0.00916032, 0.01060846, 0.01429001, 0.01634557, 0.02370158, 0.04999616, 0.1284373, 0.3532811", \
                        "0.01041192, 0.01188861, 0.01557804, 0.01763079, 0.02490178, 0.05068318, 0.1286007, 0.3533228", \
                        "0.01303734, 0.01457461, 0.01839604, 0.02046561, 0.02765489, 0.05266068, 0.1293686, 0.3535036", \
                        "0.01750115, 0.01925609, 0.02341177, 0.02557946, 0.03282542, 0.05680907, 0.1307972, 0.3543226", \
                        "0.02509235, 0.02721664, 0.0322266, 0.03479476, 0.04290982, 0.06671226, 0.1366407, 0.3556989");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009849297, 0.009942964, 0.01016548, 0.01026635, 0.01052404, 0.01082017, 0.01086703, 0.01021493", \
                        "0.009642038, 0.009715168, 0.009897439, 0.009987473, 0.01024128, 0.01057126, 0.01065723, 0.01004462", \
                        "0.009571979, 0.009633722, 0.009794052, 0.009879237, 0.01011297, 0.01045793, 0.01056086, 0.009956764", \
                        "0.009544569, 0.009597697, 0.009745547, 0.009823842, 0.01005367, 0.01040129, 0.01052999, 0.009968561", \
                        "0.009539763, 0.009582756, 0.009703884, 0.009772456, 0.009982, 0.01032545, 0.01048501, 0.009922701", \
                        "0.01009996, 0.01010006, 0.01013396, 0.01016513, 0.01029421, 0.01060459, 0.01083825, 0.0105065", \
                        "0.01277015, 0.01271948, 0.01263767, 0.01261434, 0.01260849, 0.01275204, 0.01298349, 0.0129225", \
                        "0.0207253, 0.02060707, 0.02038335, 0.02028408, 0.02007859, 0.01986972, 0.01989436, 0.01998033", \
                        "0.04111636, 0.04086429, 0.04039131, 0.04018984, 0.03967127, 0.03884135, 0.03826803, 0.03808324");
                }
                fall_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.01604, 0.019597, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0054907, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02074389, 0.0208631, 0.02110458, 0.02119946, 0.021414, 0.02162539, 0.02171704, 0.02172004", \
                        "0.0205008, 0.02060593, 0.0208403, 0.02094017, 0.02115952, 0.02139495, 0.0214982, 0.02151095", \
                        "0.02042121, 0.02052128, 0.02074636, 0.02084209, 0.02106777, 0.02131849, 0.02143365, 0.02145033", \
                        "0.0203913, 0.02048264, 0.02070202, 0.02079761, 0.02102478, 0.0212892, 0.02141201, 0.02143249", \
                        "0.02038506, 0.02046874, 0.02067292, 0.02076776, 0.02099707, 0.02127954, 0.02142011, 0.02145045", \
                        "0.0209137, 0.02095068, 0.0210842, 0.02115789, 0.02137235, 0.02169813, 0.02189615, 0.02195982", \
                        "0.02313915, 0.02309386, 0.02308905, 0.02311601, 0.0232484, 0.02354714, 0.02379231, 0.0238959", \
                        "0.02934318, 0.02916912, 0.02892456, 0.02886483, 0.02881608, 0.02895814, 0.02919129, 0.0293277", \
                        "0.04502651, 0.04467519, 0.04402366, 0.04378603, 0.04334492, 0.04307071, 0.04312515, 0.04323815");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 131.2245;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 112.2669;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 112.2867;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 142.3121;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 157.3757;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 139.6219;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 124.4943;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 99.70123;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 99.72862;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 148.5901;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 144.8516;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 144.8752;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 148.5894;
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
            capacitance : 0.004863384;
            rise_capacitance : 0.004790897;
            fall_capacitance : 0.004863384;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.1455078, 0.1943359, 0.34375");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.1953125, 0.2099609, 0.3183594");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002142004;
            rise_capacitance : 0.002142004;
            fall_capacitance : 0.002133275;
            max_transition : 0.75;
            foxtdc_capture_offset_rise : 0.061564;
            foxtdc_capture_offset_fall : 0.04227176;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.019494, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.09838867, 0.06689453, 0.04858398", \
                        "0.1152344, 0.08374023, 0.06542969", \
                        "0.1943359, 0.161377, 0.1394043");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.016097, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.09472656, 0.05444336, 0.02001953", \
                        "0.1035156, 0.0625, 0.02807617", \
                        "0.1738281, 0.1328125, 0.09765625");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.019494, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.03564453, -0.01586914, -0.001953125", \
                        "-0.05175781, -0.03198242, -0.01733398", \
                        "-0.1184082, -0.09863281, -0.08325195");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.016097, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.004638672, 0.03759766, 0.06835937", \
                        "-0.003417969, 0.02954102, 0.06030273", \
                        "-0.05541992, -0.0246582, 0.005371094");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005675578;
            rise_capacitance : 0.005675578;
            fall_capacitance : 0.005644559;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.1513672, -0.1923828, -0.2304688", \
                        "-0.1044922, -0.1506348, -0.1931152", \
                        "0.01708984, -0.03564453, -0.08178711");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1760254, 0.2148438, 0.2514648", \
                        "0.1928711, 0.230957, 0.2668457", \
                        "0.2258301, 0.2631836, 0.2983398");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.1904297, 0.2255859, 0.3251953");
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
                    values("0.2776103, 0.2864052, 0.3052209, 0.3443202, 0.4294056, 0.6307614, 1.12391", \
                        "0.285953, 0.2947495, 0.3135645, 0.3526651, 0.4377551, 0.6391177, 1.132272", \
                        "0.3008677, 0.3096681, 0.3284806, 0.3675753, 0.4526589, 0.6540366, 1.147207", \
                        "0.3251293, 0.3339238, 0.3527339, 0.3918022, 0.476869, 0.678285, 1.171505", \
                        "0.3620002, 0.3707935, 0.3895958, 0.4286399, 0.5136908, 0.7151378, 1.208432", \
                        "0.4139106, 0.4226976, 0.4414951, 0.4805384, 0.5656169, 0.7670917, 1.260444", \
                        "0.4797437, 0.4885438, 0.5073579, 0.546442, 0.6315537, 0.8330864, 1.326489");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02320344, 0.02689712, 0.03497979, 0.05342993, 0.09994325, 0.2223935, 0.5313796", \
                        "0.02320185, 0.02690604, 0.03498854, 0.05342411, 0.09994363, 0.2223915, 0.5313796", \
                        "0.02319944, 0.02689374, 0.03497323, 0.0534115, 0.09993457, 0.2223891, 0.5313787", \
                        "0.02319053, 0.02689191, 0.03497582, 0.05339685, 0.09991569, 0.222385, 0.5313793", \
                        "0.02316389, 0.02687091, 0.03495807, 0.0533954, 0.09987641, 0.2223309, 0.5313449", \
                        "0.02317962, 0.02688328, 0.03497005, 0.05339698, 0.09988605, 0.2222854, 0.531263", \
                        "0.02324699, 0.02695522, 0.0350246, 0.05347335, 0.09992037, 0.2222982, 0.5312215");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.2899566, 0.2970202, 0.3121305, 0.3432215, 0.4095938, 0.5644339, 0.9420533", \
                        "0.2981833, 0.3052504, 0.3203619, 0.3514519, 0.4178216, 0.5726599, 0.9502871", \
                        "0.3135752, 0.3206414, 0.335752, 0.3668451, 0.4332075, 0.5880364, 0.9656672", \
                        "0.3386441, 0.3457131, 0.3608471, 0.3919408, 0.458287, 0.6130874, 0.9907162", \
                        "0.3766012, 0.3836551, 0.3987967, 0.4298948, 0.4962253, 0.650979, 1.028618", \
                        "0.4305127, 0.4376052, 0.4527261, 0.4838027, 0.5501065, 0.7047939, 1.082436", \
                        "0.4996431, 0.5067323, 0.5218432, 0.5529208, 0.6191948, 0.7738244, 1.151432");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0179164, 0.02076952, 0.02719126, 0.04163626, 0.07653558, 0.1672583, 0.3979519", \
                        "0.01790181, 0.0207582, 0.02717907, 0.04163814, 0.07653629, 0.1672585, 0.3979523", \
                        "0.01790156, 0.02076593, 0.02718228, 0.04164055, 0.07653318, 0.1672587, 0.3979523", \
                        "0.01789777, 0.02075543, 0.02721837, 0.04163796, 0.07654169, 0.167265, 0.3979517", \
                        "0.01792847, 0.02075805, 0.02722309, 0.04164016, 0.07656789, 0.1672981, 0.3979833", \
                        "0.01790718, 0.02078444, 0.02722495, 0.04164818, 0.07657287, 0.167324, 0.3980271", \
                        "0.01789923, 0.02077591, 0.02721598, 0.04165742, 0.07659664, 0.1673322, 0.3980532");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04740007, 0.04740204, 0.04743564, 0.04754684, 0.04769526, 0.04777253, 0.04774899", \
                        "0.04712352, 0.04712474, 0.04715622, 0.04726409, 0.04741596, 0.04749525, 0.04747418", \
                        "0.04677656, 0.04677543, 0.04680628, 0.04691005, 0.04705854, 0.04713895, 0.04712175", \
                        "0.04678232, 0.04678131, 0.04680865, 0.04690354, 0.04704454, 0.04713054, 0.0471263", \
                        "0.04854004, 0.04853583, 0.048558, 0.04864529, 0.04877833, 0.04887434, 0.04889393", \
                        "0.05552871, 0.0555231, 0.05553798, 0.05561469, 0.05574123, 0.05584128, 0.0558862", \
                        "0.07556057, 0.07555154, 0.07556275, 0.07563195, 0.0757476, 0.0758426, 0.07589464");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05126819, 0.05130493, 0.05139572, 0.0515658, 0.05181886, 0.0521117, 0.05236908", \
                        "0.05095621, 0.05099233, 0.05108118, 0.05125346, 0.05150115, 0.05179013, 0.0520485", \
                        "0.05063028, 0.05066437, 0.05075048, 0.05091722, 0.05116372, 0.05144381, 0.05170313", \
                        "0.05080522, 0.05083743, 0.05092121, 0.05108089, 0.05131053, 0.05157464, 0.05183048", \
                        "0.05297581, 0.0530052, 0.05308157, 0.05322894, 0.05343135, 0.0536569, 0.05389985", \
                        "0.06060626, 0.06063271, 0.06070064, 0.06083051, 0.06099662, 0.06117054, 0.06138622", \
                        "0.08132102, 0.08134463, 0.08140695, 0.08152018, 0.08165619, 0.08178476, 0.08195325");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.09726982, 0.1040999, 0.1187021, 0.1490045, 0.2147634, 0.371675, 0.7489298", \
                        "0.1024707, 0.1092897, 0.1239117, 0.1542352, 0.2200166, 0.3769333, 0.7541839", \
                        "0.1135227, 0.1203564, 0.1350754, 0.1655594, 0.2314872, 0.3884232, 0.7656551", \
                        "0.1351132, 0.1420973, 0.157109, 0.188034, 0.254395, 0.4114543, 0.788651", \
                        "0.1692419, 0.1767777, 0.1927939, 0.2252325, 0.2930359, 0.4504074, 0.8275611", \
                        "0.2136526, 0.2222997, 0.2403805, 0.2760175, 0.3471403, 0.5055833, 0.8827237", \
                        "0.263145, 0.2735786, 0.2952488, 0.3367994, 0.4150101, 0.5771519, 0.9542099");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01618797, 0.01909723, 0.02560589, 0.04028788, 0.07588054, 0.1696986, 0.3979899", \
                        "0.01622205, 0.01911429, 0.0256303, 0.04029558, 0.07590078, 0.1696995, 0.3979737", \
                        "0.01649381, 0.01935903, 0.02589517, 0.0405317, 0.07604033, 0.1697155, 0.3979299", \
                        "0.01745558, 0.02033449, 0.02680929, 0.04131657, 0.07657979, 0.169865, 0.3978322", \
                        "0.02032717, 0.02329145, 0.02983468, 0.04422493, 0.07872379, 0.1704279, 0.3977852", \
                        "0.0261529, 0.02931074, 0.03605406, 0.05047806, 0.08395156, 0.1724204, 0.3980282", \
                        "0.03589939, 0.03958107, 0.04731731, 0.06255995, 0.09521453, 0.1784779, 0.3988424");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05256243, 0.05262087, 0.05272583, 0.05286768, 0.05302859, 0.05317625, 0.0532981", \
                        "0.05238335, 0.0524396, 0.05254408, 0.05269208, 0.05285256, 0.05299845, 0.05312182", \
                        "0.05215777, 0.05220908, 0.05230373, 0.05245833, 0.05262575, 0.05277765, 0.05290488", \
                        "0.05208613, 0.05211339, 0.05218464, 0.05233033, 0.05251137, 0.05267639, 0.05281041", \
                        "0.05292559, 0.05290988, 0.0529196, 0.05300465, 0.05316035, 0.05331957, 0.05345268", \
                        "0.05709787, 0.05701126, 0.05690855, 0.05685543, 0.05690007, 0.0569997, 0.0571053", \
                        "0.0702831, 0.07009166, 0.06979967, 0.06950979, 0.06934193, 0.0693086, 0.06934955");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.1166138;
        leakage_power () {
            when : "!T&!TN";
            value : 0.1132383;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.07318623;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.121048;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.1589826;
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
            capacitance : 0.002958988;
            rise_capacitance : 0.002958988;
            fall_capacitance : 0.002853459;
            max_transition : 0.75;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002539778;
            rise_capacitance : 0.002539778;
            fall_capacitance : 0.002380389;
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
                    values("0.1093479, 0.1192216, 0.1405883, 0.1864645, 0.2857187, 0.501815, 0.9739556", \
                        "0.1164188, 0.1262779, 0.1476431, 0.1935971, 0.2929499, 0.5091298, 0.981318", \
                        "0.1280885, 0.137948, 0.1592971, 0.2053176, 0.3048362, 0.5211826, 0.9934778", \
                        "0.1452246, 0.155049, 0.176373, 0.2223966, 0.3220768, 0.538666, 1.01114", \
                        "0.1673099, 0.1771956, 0.1985041, 0.2444772, 0.3441982, 0.5610231, 1.03377", \
                        "0.1902777, 0.2004689, 0.2220966, 0.2681557, 0.3678591, 0.5847843, 1.05781", \
                        "0.2001133, 0.2115508, 0.2348039, 0.2820589, 0.3822122, 0.5995403, 1.072862");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02646818, 0.03215405, 0.04474297, 0.07237333, 0.1330033, 0.2656919, 0.5560298", \
                        "0.02651992, 0.03219054, 0.04475398, 0.07238293, 0.1330007, 0.2656915, 0.5560299", \
                        "0.02664353, 0.03231946, 0.04484454, 0.07243869, 0.1330221, 0.2656917, 0.5560299", \
                        "0.02694483, 0.03255198, 0.04501742, 0.07252867, 0.1330928, 0.2657402, 0.5560297", \
                        "0.02785173, 0.03334194, 0.04552004, 0.07273472, 0.1331847, 0.2658354, 0.556107", \
                        "0.03043882, 0.03569753, 0.04734069, 0.07364689, 0.1334682, 0.2659689, 0.5562096", \
                        "0.03730756, 0.04249947, 0.05352076, 0.07784118, 0.1351946, 0.2668731, 0.5566429");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09765957, 0.1020089, 0.1109813, 0.1292024, 0.1666534, 0.2462996, 0.4193855", \
                        "0.1031449, 0.1074979, 0.1164818, 0.1347148, 0.1721802, 0.251831, 0.4249082", \
                        "0.1156, 0.1199868, 0.1290359, 0.1473669, 0.1849297, 0.2646195, 0.4377216", \
                        "0.1409632, 0.1454453, 0.1546488, 0.1732078, 0.2109512, 0.2907358, 0.4639169", \
                        "0.1842775, 0.1890431, 0.1987304, 0.2179543, 0.2563445, 0.3365221, 0.5097962", \
                        "0.2527722, 0.2580633, 0.2686701, 0.2892458, 0.3290238, 0.4098289, 0.5834908", \
                        "0.3628339, 0.3691412, 0.3815948, 0.4048949, 0.4477652, 0.5305457, 0.7044544");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01948643, 0.0215835, 0.02606962, 0.03563226, 0.05661356, 0.1039625, 0.2097535", \
                        "0.01952437, 0.02161699, 0.02609689, 0.03565903, 0.05661472, 0.1039636, 0.2097539", \
                        "0.01977284, 0.02187124, 0.02633505, 0.03587536, 0.05678651, 0.1040197, 0.2097563", \
                        "0.02068875, 0.02275692, 0.02714206, 0.03655959, 0.05724369, 0.1042269, 0.2098737", \
                        "0.02321601, 0.0252664, 0.02962017, 0.0388188, 0.05892452, 0.1051112, 0.2101559", \
                        "0.02842911, 0.03047426, 0.03469932, 0.04346416, 0.06261914, 0.1070566, 0.2111048", \
                        "0.03717866, 0.03945468, 0.04400522, 0.05264543, 0.07052049, 0.1120378, 0.2127461");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.00872633, 0.008771901, 0.008842943, 0.008925086, 0.008990273, 0.009029379, 0.009048534", \
                        "0.008557319, 0.00860168, 0.008673686, 0.008763192, 0.008840747, 0.008888663, 0.007513298", \
                        "0.008353662, 0.008389106, 0.008458684, 0.008550856, 0.008639177, 0.008701104, 0.008724574", \
                        "0.00825176, 0.008285799, 0.00834574, 0.008437828, 0.00854518, 0.008634872, 0.008625044", \
                        "0.008583173, 0.008611477, 0.008663916, 0.008746608, 0.008855695, 0.008965696, 0.009029988", \
                        "0.01005902, 0.01008395, 0.01012915, 0.01020023, 0.01030119, 0.01041807, 0.01052274", \
                        "0.01434424, 0.01436306, 0.01439741, 0.01445476, 0.01454161, 0.01465371, 0.01477249");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.0159932, 0.01603591, 0.01609618, 0.01617006, 0.01624434, 0.01631056, 0.01636332", \
                        "0.01581344, 0.01585561, 0.01591636, 0.01599073, 0.01606649, 0.01613413, 0.01618978", \
                        "0.01563296, 0.01567536, 0.01573826, 0.01581811, 0.01589997, 0.0159709, 0.01602894", \
                        "0.01558313, 0.01562276, 0.01568662, 0.01577463, 0.01586792, 0.01595075, 0.01601683", \
                        "0.01591731, 0.01594989, 0.01600633, 0.01609143, 0.01619472, 0.01628963, 0.01636549", \
                        "0.01721104, 0.01723047, 0.01726811, 0.01733352, 0.01742687, 0.01752591, 0.01761024", \
                        "0.02085333, 0.02085222, 0.02085585, 0.02087865, 0.02093276, 0.02101265, 0.02109489");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.05930379, 0.06926435, 0.09063587, 0.1364604, 0.2356271, 0.4516856, 0.9238178", \
                        "0.06298005, 0.0730219, 0.09460385, 0.1408208, 0.2404254, 0.4568159, 0.9291479", \
                        "0.07289372, 0.08312184, 0.1051519, 0.1521565, 0.2521632, 0.4690334, 0.9417209", \
                        "0.09406292, 0.1054715, 0.1291692, 0.1778356, 0.2801437, 0.4979777, 0.9710802", \
                        "0.1290832, 0.1439157, 0.1736106, 0.2304064, 0.3398922, 0.5637272, 1.039716", \
                        "0.1846883, 0.2048727, 0.2448579, 0.3196554, 0.4547015, 0.7008408, 1.192044", \
                        "0.2797531, 0.3066944, 0.3601622, 0.4607994, 0.6412984, 0.9531354, 1.505113");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02599209, 0.03185052, 0.044604, 0.07235715, 0.1329982, 0.2656919, 0.5560296", \
                        "0.02649701, 0.03225668, 0.04480159, 0.07232617, 0.1329994, 0.2656918, 0.5560299", \
                        "0.02856644, 0.03403291, 0.0463683, 0.07372201, 0.1333626, 0.2656917, 0.5560292", \
                        "0.03685844, 0.04211814, 0.05353995, 0.07891911, 0.137319, 0.2673562, 0.5560298", \
                        "0.05346599, 0.05979091, 0.07271392, 0.09824748, 0.1523301, 0.2772355, 0.5611164", \
                        "0.07901032, 0.08808354, 0.1058589, 0.1386804, 0.1985823, 0.3164442, 0.5853447", \
                        "0.1212603, 0.1334041, 0.1575613, 0.2030374, 0.283651, 0.4215437, 0.6818414");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02977084, 0.03345745, 0.04124474, 0.05795665, 0.09419677, 0.1732138, 0.3459485", \
                        "0.0361858, 0.04041989, 0.04908256, 0.06668027, 0.103207, 0.1822893, 0.3550618", \
                        "0.0457458, 0.05111622, 0.06184557, 0.08234122, 0.1224022, 0.2029886, 0.3757589", \
                        "0.05814352, 0.06549271, 0.07991046, 0.1064556, 0.1550783, 0.2454212, 0.4235999", \
                        "0.07125836, 0.08172978, 0.1021524, 0.1392077, 0.2038598, 0.3160865, 0.5182505", \
                        "0.07948598, 0.09462443, 0.1237343, 0.1766297, 0.2679537, 0.419454, 0.6737188", \
                        "0.06370397, 0.08596034, 0.1289786, 0.2063148, 0.3365544, 0.5517247, 0.8982535");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.009818674, 0.01184863, 0.01625445, 0.0261423, 0.04822791, 0.09667233, 0.2026963", \
                        "0.01164861, 0.01374381, 0.01827645, 0.02790202, 0.04887256, 0.09667117, 0.2026982", \
                        "0.01576021, 0.01812495, 0.02307462, 0.03312582, 0.05417508, 0.0994422, 0.2027749", \
                        "0.02386895, 0.02682359, 0.03270454, 0.04413343, 0.06684408, 0.1127329, 0.211227", \
                        "0.03821782, 0.0422748, 0.05029448, 0.06508692, 0.09189065, 0.1426229, 0.2430888", \
                        "0.06530795, 0.07111197, 0.08196727, 0.1017419, 0.1375237, 0.1993484, 0.3117587", \
                        "0.1136707, 0.1226955, 0.139794, 0.1695346, 0.2172077, 0.2997315, 0.4400076");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.009218029, 0.009270004, 0.009344221, 0.009421968, 0.009476394, 0.009511102, 0.009529477", \
                        "0.009006891, 0.009070217, 0.009169256, 0.00929001, 0.009397434, 0.009467923, 0.009507996", \
                        "0.00884256, 0.008888833, 0.008973589, 0.009105307, 0.009256736, 0.009382695, 0.009462219", \
                        "0.008860092, 0.008871628, 0.008899912, 0.00897046, 0.009096851, 0.009252726, 0.009380888", \
                        "0.009266957, 0.009236215, 0.009187766, 0.009135942, 0.009117634, 0.009175608, 0.009290608", \
                        "0.01059362, 0.01050399, 0.01034746, 0.01011472, 0.009827421, 0.009567056, 0.009428827", \
                        "0.014191, 0.01399532, 0.01365311, 0.0131266, 0.01240471, 0.01153886, 0.01069359");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-0.0001070452, -6.204932e-05, -3.987981e-06, 5.553142e-05, 9.895984e-05, 0.0001251953, 0.0001387237", \
                        "-0.0002329537, -0.0001669268, -7.465761e-05, 2.494826e-05, 0.0001085924, 0.0001610986, 1.513718e-05", \
                        "-0.0004269807, -0.00035593, -0.0002359742, -9.036361e-05, 4.606227e-05, 0.0001394906, 0.0001826109", \
                        "-0.0005471578, -0.0004965118, -0.0003990831, -0.0002439233, -6.480991e-05, 8.280172e-05, 0.0001582301", \
                        "-0.000219188, -0.0002352342, -0.0002412839, -0.0002044862, -9.577441e-05, 4.548387e-05, 0.0001491409", \
                        "0.001328133, 0.00121434, 0.001021709, 0.0007640214, 0.0005269218, 0.0003988956, 0.0003611972", \
                        "0.005752743, 0.005515307, 0.005076466, 0.004366137, 0.003416472, 0.002440109, 0.001674729");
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
