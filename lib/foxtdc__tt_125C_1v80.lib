/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_125C_1v80") {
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
    nom_temperature : 125;
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 125;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        values("0, 0.0005541838, 0.001349794, 0.002351166, 0.003950617, 0.005358025, 0.006727023, 0.008131687, 0.009676269, 0.01153635, 0.01395062, 0.01796708, 0.02255144, 0.02880384, 0.03574486", \
            "0, 0.001277394, 0.003111276, 0.005419438, 0.009106173, 0.01235025, 0.01550579, 0.01874354, 0.0223038, 0.02659129, 0.03215617, 0.04141412, 0.05198107, 0.06639285, 0.08239189", \
            "0, 0.002944379, 0.007171457, 0.01249174, 0.02098963, 0.02846719, 0.03574067, 0.04320365, 0.05141002, 0.06129263, 0.07411963, 0.09545909, 0.1198158, 0.1530348, 0.1899124", \
            "0, 0.006788752, 0.01653498, 0.02880178, 0.04839506, 0.0656358, 0.08240604, 0.09961317, 0.1185343, 0.1413203, 0.1708951, 0.2200967, 0.2762551, 0.3528471, 0.4378745", \
            "0, 0.01564461, 0.03810469, 0.06637342, 0.1115259, 0.151257, 0.1899039, 0.2295575, 0.2731611, 0.3256712, 0.3938259, 0.5072106, 0.6366272, 0.8131324, 1.009077", \
            "0, 0.03606074, 0.08783111, 0.1529904, 0.2570667, 0.3486467, 0.4377274, 0.5291289, 0.6296348, 0.7506704, 0.9077667, 1.169118, 1.467422, 1.874266, 2.325918", \
            "0, 0.08312757, 0.2024691, 0.3526749, 0.5925926, 0.8037037, 1.009053, 1.219753, 1.45144, 1.730453, 2.092593, 2.695062, 3.382716, 4.320576, 5.361728");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005875532, 0.001580982, 0.002868187, 0.004959412, 0.006780054, 0.008465404, 0.01007344, 0.01164283, 0.01321608, 0.01495941, 0.01752609, 0.01999613, 0.02367994, 0.0396869", \
            "0, 0.00135431, 0.003644163, 0.006611171, 0.01143145, 0.01562802, 0.01951276, 0.02321929, 0.02683672, 0.03046307, 0.03448145, 0.04039764, 0.04609109, 0.05458226, 0.0914783", \
            "0, 0.00312167, 0.008399756, 0.01523868, 0.02634936, 0.03602243, 0.04497669, 0.05352021, 0.06185835, 0.07021704, 0.07947936, 0.09311613, 0.1062395, 0.1258115, 0.2108565", \
            "0, 0.007197526, 0.01936703, 0.03513529, 0.0607528, 0.08305566, 0.1037012, 0.1233997, 0.1426247, 0.161897, 0.1832528, 0.2146946, 0.2449526, 0.2900792, 0.4861645", \
            "0, 0.01658663, 0.04463112, 0.08096892, 0.1400042, 0.1914009, 0.2389784, 0.2843733, 0.3286771, 0.3730899, 0.4223042, 0.4947616, 0.5644909, 0.6684847, 1.120361", \
            "0, 0.03823208, 0.1028745, 0.1866329, 0.322709, 0.4411781, 0.5508438, 0.655479, 0.7575989, 0.8599704, 0.973409, 1.140423, 1.301148, 1.540854, 2.582426", \
            "0, 0.08813297, 0.2371473, 0.4302281, 0.7439119, 1.017008, 1.269811, 1.511017, 1.746424, 1.982412, 2.243912, 2.628914, 2.99942, 3.551991, 5.953034");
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
            capacitance : 0.003358796;
            rise_capacitance : 0.003335477;
            fall_capacitance : 0.003358796;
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
                    values("0.05402393, 0.05785848, 0.06781355, 0.09381215, 0.1647027, 0.3629393, 0.9207668", \
                        "0.06020326, 0.06403994, 0.07400016, 0.09998792, 0.1709289, 0.3692053, 0.9270476", \
                        "0.07093721, 0.0748395, 0.08484839, 0.110854, 0.181899, 0.3802544, 0.9381299", \
                        "0.08767843, 0.09178893, 0.1021028, 0.1282612, 0.1993303, 0.3978517, 0.9557672", \
                        "0.1121025, 0.1168125, 0.1280732, 0.154934, 0.2260596, 0.4247385, 0.9827965", \
                        "0.1453614, 0.1512299, 0.1649812, 0.1945801, 0.2669787, 0.466484, 1.024877", \
                        "0.1899325, 0.1971724, 0.2145527, 0.2510227, 0.3283476, 0.5325317, 1.094419");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02104273, 0.0253312, 0.03775819, 0.07420691, 0.1796566, 0.4778518, 1.318022", \
                        "0.02138207, 0.02564435, 0.0379406, 0.07430976, 0.1796622, 0.4778578, 1.318024", \
                        "0.0222924, 0.0265119, 0.03858793, 0.07463599, 0.1797384, 0.4778551, 1.318024", \
                        "0.02468924, 0.02870736, 0.04029765, 0.07548197, 0.1800345, 0.4779833, 1.318023", \
                        "0.02966528, 0.03364658, 0.0445887, 0.07788905, 0.1808777, 0.4783927, 1.318157", \
                        "0.03815918, 0.04290956, 0.05428278, 0.08517967, 0.1845332, 0.4802197, 1.318782", \
                        "0.0510488, 0.05709351, 0.07134865, 0.1026808, 0.1962659, 0.4893751, 1.323449");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.05965894, 0.0631256, 0.07158202, 0.09112089, 0.1390337, 0.2695433, 0.6363608", \
                        "0.06418347, 0.06765906, 0.07612472, 0.09573164, 0.1437015, 0.2742272, 0.6410532", \
                        "0.07397229, 0.07747218, 0.0860343, 0.1058131, 0.1539724, 0.2845726, 0.6514237", \
                        "0.0911159, 0.0948201, 0.103806, 0.124313, 0.1730328, 0.303766, 0.6706816", \
                        "0.1151629, 0.1193165, 0.1292485, 0.1512825, 0.2014703, 0.3328013, 0.6998118", \
                        "0.1459323, 0.1508293, 0.1624285, 0.1873052, 0.2404339, 0.3726707, 0.7401984", \
                        "0.1839748, 0.1900007, 0.2043101, 0.2345502, 0.2949629, 0.4319332, 0.8000745");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01684053, 0.01973467, 0.02734998, 0.04774384, 0.1064496, 0.2777762, 0.7642321", \
                        "0.01701145, 0.01990039, 0.02749595, 0.04784684, 0.106476, 0.2777817, 0.7642332", \
                        "0.01750971, 0.02039701, 0.02796535, 0.04819463, 0.1066528, 0.277811, 0.7642308", \
                        "0.01950652, 0.02240264, 0.02997429, 0.04986654, 0.1074706, 0.2780196, 0.7642752", \
                        "0.0237918, 0.02675511, 0.03436392, 0.05392613, 0.1100335, 0.278928, 0.764484", \
                        "0.03129786, 0.03449333, 0.04239244, 0.0617516, 0.1154158, 0.2809448, 0.7654571", \
                        "0.04433528, 0.04809644, 0.05711783, 0.07763083, 0.1295373, 0.2880047, 0.7675234");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009889639, 0.009986695, 0.01021456, 0.01057456, 0.0108639, 0.01090412, 0.01024609", \
                        "0.009684217, 0.009763768, 0.00996198, 0.01030943, 0.01062706, 0.01069885, 0.01006145", \
                        "0.00952529, 0.00957506, 0.009716171, 0.0100141, 0.01035879, 0.01049725, 0.009942331", \
                        "0.009825321, 0.009838265, 0.00989697, 0.01009394, 0.0104234, 0.01064014, 0.01024437", \
                        "0.01174366, 0.0117071, 0.01166331, 0.01168463, 0.0118882, 0.01213519, 0.01199607", \
                        "0.01786225, 0.01776568, 0.01758083, 0.01735949, 0.01726947, 0.01737683, 0.01744956", \
                        "0.03398966, 0.03378372, 0.03338607, 0.03279445, 0.03215651, 0.03179048, 0.03172729");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02073743, 0.02085692, 0.02109818, 0.02140447, 0.02162129, 0.02170884, 0.02171584", \
                        "0.02049714, 0.02060313, 0.02083657, 0.02115687, 0.02138988, 0.0214919, 0.02150372", \
                        "0.02038727, 0.0204707, 0.02067563, 0.02099923, 0.02128008, 0.02142004, 0.02145051", \
                        "0.02093296, 0.02096924, 0.02110304, 0.02139149, 0.02171694, 0.02191585, 0.02198013", \
                        "0.02320194, 0.02315694, 0.02315178, 0.02331031, 0.02360842, 0.02385434, 0.02396062", \
                        "0.02950362, 0.0293286, 0.02908202, 0.02897144, 0.02911103, 0.02934358, 0.02948217", \
                        "0.04542141, 0.04506855, 0.04441307, 0.04372728, 0.0434473, 0.04349848, 0.04361096");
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
            capacitance : 0.004866916;
            rise_capacitance : 0.004775422;
            fall_capacitance : 0.004866916;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1435547, 0.1845703, 0.3320312");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1982422, 0.2080078, 0.2998047");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002134975;
            rise_capacitance : 0.002128171;
            fall_capacitance : 0.002134975;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1064453, 0.07714844, 0.05883789", \
                        "0.1437988, 0.1137695, 0.09472656", \
                        "0.1826172, 0.1525879, 0.1320801");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1027832, 0.06616211, 0.03540039", \
                        "0.1364746, 0.09985352, 0.06835937", \
                        "0.1767578, 0.1401367, 0.1086426");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.04296875, -0.0246582, -0.01147461", \
                        "-0.07666016, -0.05834961, -0.04370117", \
                        "-0.1088867, -0.09057617, -0.07666016");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.001220703, 0.02661133, 0.05444336", \
                        "-0.02905273, -0.001220703, 0.02661133", \
                        "-0.05688477, -0.02978516, -0.002685547");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005660929;
            rise_capacitance : 0.005660929;
            fall_capacitance : 0.005648316;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1491699, -0.1850586, -0.2194824", \
                        "-0.1176758, -0.1572266, -0.1945801", \
                        "-0.02319336, -0.06713867, -0.1066895");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1738281, 0.2075195, 0.2397461", \
                        "0.1862793, 0.2192383, 0.2521973", \
                        "0.2141113, 0.2470703, 0.2785645");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1914062, 0.2216797, 0.3027344");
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
                    values("0.2762621, 0.285064, 0.3038789, 0.3429754, 0.428056, 0.629413, 1.122564", \
                        "0.2832012, 0.2919947, 0.3108174, 0.3499116, 0.4349971, 0.6363628, 1.129515", \
                        "0.2960607, 0.3048612, 0.3236769, 0.3627696, 0.4478603, 0.6492364, 1.1424", \
                        "0.3175646, 0.3263586, 0.3451407, 0.3842316, 0.4693179, 0.6707238, 1.163924", \
                        "0.3506854, 0.3594705, 0.3782654, 0.4173051, 0.5023772, 0.7038058, 1.197082", \
                        "0.3983672, 0.407153, 0.425948, 0.4650036, 0.5500583, 0.7515249, 1.244865", \
                        "0.4606097, 0.469399, 0.4882102, 0.5272685, 0.6123714, 0.8138883, 1.307283");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04713986, 0.05539423, 0.07453459, 0.120802, 0.2396264, 0.5439608, 1.3005", \
                        "0.04711714, 0.05540891, 0.07454279, 0.1208054, 0.23963, 0.5439639, 1.300501", \
                        "0.04713144, 0.05541377, 0.07454533, 0.1208287, 0.2396265, 0.5439633, 1.300502", \
                        "0.04706947, 0.05537532, 0.07448435, 0.1208237, 0.2396266, 0.5439595, 1.300501", \
                        "0.0470469, 0.05533532, 0.07449155, 0.1207637, 0.2395524, 0.5438982, 1.300482", \
                        "0.04708278, 0.05535003, 0.07449599, 0.1207284, 0.239478, 0.5437717, 1.30035", \
                        "0.04713618, 0.05542014, 0.07452838, 0.1208007, 0.2394902, 0.5437042, 1.300178");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.288642, 0.2957054, 0.3108203, 0.3419121, 0.4082848, 0.5631258, 0.9407428", \
                        "0.2954116, 0.3024993, 0.3175907, 0.3486826, 0.4150512, 0.5698932, 0.9475149", \
                        "0.3085486, 0.3156244, 0.3307267, 0.3618176, 0.4281794, 0.5830095, 0.9606402", \
                        "0.3308226, 0.3379052, 0.3529893, 0.3840986, 0.45046, 0.6052648, 0.9828933", \
                        "0.3649381, 0.3720299, 0.3871461, 0.4182409, 0.4845809, 0.6393532, 1.016988", \
                        "0.414287, 0.4213806, 0.4365038, 0.4675966, 0.5339041, 0.6886117, 1.066252", \
                        "0.4795869, 0.4866485, 0.5017745, 0.5328465, 0.5991291, 0.7537713, 1.131388");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0335622, 0.03936106, 0.05269494, 0.08407737, 0.1625578, 0.364517, 0.8697933", \
                        "0.03356288, 0.03934822, 0.05269819, 0.08407572, 0.1625699, 0.3645196, 0.8697964", \
                        "0.03356979, 0.03934642, 0.05271485, 0.08407778, 0.1625707, 0.3645073, 0.8697966", \
                        "0.03354987, 0.03932043, 0.0526968, 0.08408632, 0.1625555, 0.364515, 0.8697949", \
                        "0.03359166, 0.03936559, 0.0527092, 0.0841049, 0.1626001, 0.3645605, 0.8698149", \
                        "0.03358792, 0.0393653, 0.05274201, 0.08411592, 0.1626653, 0.3646289, 0.8698902", \
                        "0.03358856, 0.03937199, 0.05270845, 0.08412877, 0.1626763, 0.3646571, 0.8699746");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04745284, 0.04745335, 0.04748551, 0.04759244, 0.04774763, 0.04782113, 0.04779865", \
                        "0.04721093, 0.04721023, 0.04724417, 0.04735056, 0.04750364, 0.04758196, 0.04755921", \
                        "0.04685904, 0.04685701, 0.04688885, 0.04699395, 0.04714344, 0.04722209, 0.04720702", \
                        "0.0466888, 0.04668626, 0.04671138, 0.04681118, 0.04695613, 0.04704233, 0.04703241", \
                        "0.04777155, 0.04776835, 0.04779014, 0.04787878, 0.04801604, 0.04810929, 0.0481217", \
                        "0.05290769, 0.05290198, 0.05291941, 0.05300067, 0.05312966, 0.05323049, 0.05327082", \
                        "0.06842542, 0.06841807, 0.06842874, 0.06849904, 0.06861989, 0.0687182, 0.06877212");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05132008, 0.0513571, 0.05144604, 0.05161666, 0.05187198, 0.05215738, 0.05241353", \
                        "0.05103979, 0.0510773, 0.05116596, 0.05133628, 0.05158746, 0.05187548, 0.05213273", \
                        "0.05068413, 0.05071894, 0.0508071, 0.05097386, 0.05121961, 0.05150368, 0.05176336", \
                        "0.05063434, 0.05066688, 0.05075352, 0.05091549, 0.0511503, 0.05142007, 0.05167912", \
                        "0.05206216, 0.0520921, 0.05216971, 0.05232353, 0.05253571, 0.05277377, 0.05302195", \
                        "0.05779029, 0.05781704, 0.05788837, 0.05802296, 0.05820383, 0.05838894, 0.05861414", \
                        "0.07401178, 0.07403547, 0.07409874, 0.07421636, 0.07436015, 0.07450123, 0.07468412");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.097211, 0.1040358, 0.1186424, 0.1489461, 0.2147039, 0.3716137, 0.7488684", \
                        "0.1023499, 0.1091626, 0.1237815, 0.1541068, 0.219887, 0.3768021, 0.7540503", \
                        "0.1132698, 0.1201291, 0.1348301, 0.1653138, 0.231235, 0.3881716, 0.7654061", \
                        "0.134931, 0.1419341, 0.1569131, 0.18781, 0.2541473, 0.4112066, 0.7884029", \
                        "0.1692216, 0.176764, 0.1927768, 0.2251979, 0.2929854, 0.4503351, 0.8274923", \
                        "0.2137699, 0.2224237, 0.2405053, 0.2761459, 0.3472651, 0.5057028, 0.8828474", \
                        "0.2632697, 0.2737, 0.2954, 0.337009, 0.4152695, 0.5774355, 0.9544942");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03101427, 0.03687257, 0.05039043, 0.08225786, 0.1627512, 0.3668221, 0.8693173", \
                        "0.03105428, 0.03691195, 0.05042937, 0.08228025, 0.1627959, 0.3668081, 0.8693014", \
                        "0.03143748, 0.03729011, 0.05079578, 0.08257578, 0.1629653, 0.3668073, 0.8692572", \
                        "0.0328893, 0.03869011, 0.05207905, 0.08362013, 0.1636958, 0.3668869, 0.8691571", \
                        "0.03745394, 0.04331728, 0.05666814, 0.08771525, 0.1663462, 0.3673895, 0.8691037", \
                        "0.04682017, 0.05286798, 0.06638052, 0.0969665, 0.1729742, 0.3695419, 0.8693885", \
                        "0.06309844, 0.06985174, 0.08444338, 0.1153969, 0.1881267, 0.3761506, 0.870437");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05256009, 0.05261208, 0.05272225, 0.0528664, 0.05302549, 0.0531672, 0.0532913", \
                        "0.0523779, 0.0524316, 0.05253797, 0.05268633, 0.05284683, 0.05299059, 0.05311499", \
                        "0.0521537, 0.05220184, 0.05229936, 0.05245187, 0.05262172, 0.05277306, 0.05289907", \
                        "0.05208966, 0.05211508, 0.0521889, 0.05233513, 0.05251522, 0.05267955, 0.05281389", \
                        "0.05295689, 0.05294076, 0.05295139, 0.05303689, 0.05319114, 0.05335019, 0.05348251", \
                        "0.05721736, 0.05712971, 0.05702655, 0.05697315, 0.05701583, 0.05711348, 0.05721898", \
                        "0.07062219, 0.07042931, 0.07013571, 0.0698429, 0.06967219, 0.06963665, 0.06967714");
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
            capacitance : 0.002947981;
            rise_capacitance : 0.002947981;
            fall_capacitance : 0.002854862;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002519016;
            rise_capacitance : 0.002519016;
            fall_capacitance : 0.002382347;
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
                    values("0.1081243, 0.1180199, 0.139361, 0.1852345, 0.2844709, 0.5005551, 0.9726931", \
                        "0.114086, 0.1239566, 0.1453272, 0.1912552, 0.2905783, 0.5067338, 0.9789041", \
                        "0.1243427, 0.1342434, 0.1555874, 0.2015995, 0.3010721, 0.5173688, 0.9896236", \
                        "0.140037, 0.1498765, 0.1711893, 0.2172119, 0.3168562, 0.5333876, 1.00581", \
                        "0.1608848, 0.1707591, 0.1920754, 0.2380493, 0.3377825, 0.5545405, 1.027217", \
                        "0.1842028, 0.1942976, 0.2157642, 0.2617603, 0.3614481, 0.5783513, 1.051311", \
                        "0.1998314, 0.2108009, 0.233368, 0.2800633, 0.3799971, 0.5971145, 1.07031");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06792289, 0.08115387, 0.1103566, 0.1742503, 0.3142643, 0.6206803, 1.291175", \
                        "0.06796072, 0.08121504, 0.1103642, 0.1742634, 0.3142636, 0.6206819, 1.291174", \
                        "0.06809508, 0.08133132, 0.1104401, 0.1742978, 0.314269, 0.6206827, 1.291175", \
                        "0.06843707, 0.08162256, 0.1106484, 0.1744221, 0.3143384, 0.6207085, 1.291173", \
                        "0.06933832, 0.08232304, 0.111071, 0.1746604, 0.3144893, 0.6208206, 1.291222", \
                        "0.0721197, 0.0846114, 0.1126484, 0.1753501, 0.3147543, 0.6210084, 1.291373", \
                        "0.08093973, 0.09243944, 0.1186079, 0.1788351, 0.3162151, 0.6217032, 1.291688");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09758412, 0.1019325, 0.1109067, 0.1291309, 0.166593, 0.2462419, 0.4193149", \
                        "0.1030063, 0.1073563, 0.1163385, 0.1345636, 0.172032, 0.2516749, 0.4247637", \
                        "0.1153697, 0.119758, 0.1288013, 0.1471255, 0.1846946, 0.2643827, 0.4374773", \
                        "0.1408234, 0.1452952, 0.154505, 0.1730452, 0.2107758, 0.2905517, 0.4637317", \
                        "0.1843615, 0.1891195, 0.1987935, 0.218023, 0.2563981, 0.3365757, 0.509834", \
                        "0.2531174, 0.2584052, 0.269012, 0.2895854, 0.3293511, 0.4101607, 0.583825", \
                        "0.3636883, 0.3700001, 0.3824552, 0.405776, 0.4486421, 0.531427, 0.7053374");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03545053, 0.0399597, 0.04967691, 0.07076028, 0.1174285, 0.2220254, 0.4536032", \
                        "0.03548791, 0.04000367, 0.04969967, 0.0707791, 0.117451, 0.2220486, 0.4536039", \
                        "0.03581151, 0.04031139, 0.05002354, 0.07101836, 0.1176308, 0.222094, 0.4536062", \
                        "0.03699794, 0.04146234, 0.05101883, 0.07189176, 0.1181507, 0.2223582, 0.4537241", \
                        "0.04054101, 0.0449695, 0.05441569, 0.07484678, 0.1202064, 0.2233858, 0.4540665", \
                        "0.04784295, 0.05223246, 0.06150307, 0.08109548, 0.1248194, 0.2258677, 0.4553565", \
                        "0.06080967, 0.06550164, 0.07494261, 0.09397259, 0.1351264, 0.2316734, 0.4575339");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.00875377, 0.008799432, 0.008870089, 0.008951016, 0.009015257, 0.00905298, 0.009071306", \
                        "0.008601967, 0.008646114, 0.008713686, 0.008787591, 0.008873402, 0.008899976, 0.007194131", \
                        "0.008397396, 0.008437632, 0.008506257, 0.008598316, 0.008689509, 0.008745911, 0.008784524", \
                        "0.008247187, 0.008282515, 0.008345186, 0.008438665, 0.008543439, 0.008628163, 0.008649209", \
                        "0.00842778, 0.008457675, 0.008512895, 0.008597722, 0.008707314, 0.008812483, 0.008886443", \
                        "0.009516401, 0.009542335, 0.009588531, 0.009663238, 0.009766439, 0.009882434, 0.009981565", \
                        "0.01285278, 0.01287384, 0.01291142, 0.01297474, 0.01306612, 0.01318079, 0.01329741");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01599027, 0.01603093, 0.01609278, 0.0161649, 0.01624158, 0.01630562, 0.01635906", \
                        "0.01580897, 0.01585053, 0.01591226, 0.0159869, 0.01606214, 0.01613016, 0.01618494", \
                        "0.01563163, 0.01567278, 0.01573646, 0.01581631, 0.01589694, 0.01596979, 0.01602632", \
                        "0.0155846, 0.01562442, 0.01568859, 0.01577475, 0.01586903, 0.01595238, 0.01601758", \
                        "0.01592657, 0.01595874, 0.01601577, 0.0161012, 0.01620358, 0.01629876, 0.01637532", \
                        "0.01723574, 0.01725481, 0.0172922, 0.01735797, 0.01745097, 0.01755006, 0.01763465", \
                        "0.02091673, 0.02091536, 0.02091895, 0.02094142, 0.02099525, 0.02107509, 0.02115735");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.0591902, 0.06917067, 0.09054889, 0.1363791, 0.2355623, 0.4516234, 0.9237622", \
                        "0.06281522, 0.07286132, 0.09444215, 0.1406712, 0.2402905, 0.4566914, 0.929032", \
                        "0.07271398, 0.08285399, 0.1048796, 0.1518611, 0.2518782, 0.4687582, 0.9414606", \
                        "0.09397216, 0.1053466, 0.1289165, 0.1773229, 0.2795393, 0.4973816, 0.9704955", \
                        "0.1292025, 0.1440012, 0.1736169, 0.2301749, 0.3391831, 0.5624642, 1.038431", \
                        "0.1850338, 0.2052095, 0.2451608, 0.3198014, 0.4543861, 0.6994352, 1.189149", \
                        "0.2805692, 0.3075261, 0.3610045, 0.4616212, 0.6419064, 0.9528741, 1.502315");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.06739333, 0.08082697, 0.1102198, 0.174248, 0.3142527, 0.6206804, 1.291174", \
                        "0.06789002, 0.08121416, 0.1104222, 0.17421, 0.3142638, 0.6206824, 1.291175", \
                        "0.07045637, 0.08359715, 0.1124766, 0.1755745, 0.3146236, 0.6206805, 1.291175", \
                        "0.08151735, 0.09408105, 0.1211336, 0.182152, 0.3189494, 0.6223379, 1.291173", \
                        "0.1060623, 0.1203247, 0.1485888, 0.2075692, 0.3374177, 0.6340369, 1.296196", \
                        "0.1475128, 0.1654882, 0.2007743, 0.2691808, 0.4010295, 0.6820261, 1.325861", \
                        "0.2192691, 0.2420244, 0.2877823, 0.3758999, 0.5356192, 0.8318209, 1.444283");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.0285537, 0.03215556, 0.03990229, 0.05659355, 0.09281563, 0.1718224, 0.3445491", \
                        "0.0341302, 0.03814603, 0.04654809, 0.06378711, 0.1001006, 0.1791686, 0.3519344", \
                        "0.04287857, 0.04787878, 0.05776805, 0.0773097, 0.1161388, 0.1958033, 0.3685907", \
                        "0.05453237, 0.06128233, 0.0744334, 0.09919599, 0.1446159, 0.2316402, 0.4069666", \
                        "0.06770437, 0.07723138, 0.09574766, 0.1296398, 0.1890262, 0.2936623, 0.4874279", \
                        "0.07817063, 0.09179421, 0.1180642, 0.1663428, 0.2491759, 0.388076, 0.6253247", \
                        "0.07121415, 0.0913816, 0.1302474, 0.1999231, 0.3181539, 0.5133839, 0.831056");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02087038, 0.02538865, 0.03537919, 0.05747248, 0.1057438, 0.2116257, 0.4433657", \
                        "0.02306524, 0.0275641, 0.037286, 0.05859575, 0.1059972, 0.2116094, 0.4433701", \
                        "0.02865117, 0.03325609, 0.04328669, 0.06453808, 0.1104094, 0.212997, 0.443369", \
                        "0.04025823, 0.04558214, 0.05683765, 0.07921603, 0.125801, 0.2255395, 0.448076", \
                        "0.06166796, 0.06854262, 0.08259216, 0.1089836, 0.1604967, 0.2622991, 0.4798954", \
                        "0.1005665, 0.1101155, 0.1287502, 0.1630089, 0.226242, 0.3416715, 0.5660886", \
                        "0.1732748, 0.18712, 0.2133587, 0.260499, 0.3434813, 0.4882419, 0.7463582");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.009211574, 0.009265614, 0.009340053, 0.009416502, 0.009475789, 0.009509931, 0.009528102", \
                        "0.009002555, 0.00906572, 0.009164208, 0.009286092, 0.009394227, 0.009467261, 0.009507556", \
                        "0.008840784, 0.008885414, 0.008969575, 0.009099556, 0.009251688, 0.009379234, 0.009460264", \
                        "0.008861762, 0.008872474, 0.008900023, 0.008968244, 0.00909251, 0.009247364, 0.009377755", \
                        "0.009276668, 0.009245546, 0.009196356, 0.009142149, 0.009120218, 0.009173814, 0.009287056", \
                        "0.01062025, 0.01052971, 0.01037261, 0.0101374, 0.009845841, 0.009578762, 0.009433009", \
                        "0.01425717, 0.01406076, 0.01371719, 0.01318815, 0.01246147, 0.01158661, 0.01072744");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-9.006826e-05, -5.065103e-05, 1.815227e-06, 5.40137e-05, 9.01099e-05, 0.0001113961, 0.0001223554", \
                        "-0.0001978825, -0.0001389375, -5.413383e-05, 3.376981e-05, 9.301762e-05, 0.0001261833, 8.808488e-05", \
                        "-0.0003869531, -0.0003124055, -0.0001973996, -5.811024e-05, 6.627872e-05, 0.00015107, 0.0002025062", \
                        "-0.0005515826, -0.0004917536, -0.00038163, -0.0002195842, -4.305309e-05, 9.589895e-05, 0.000171533", \
                        "-0.0003841426, -0.0003806093, -0.000354557, -0.0002756032, -0.0001299925, 3.044304e-05, 0.0001491958", \
                        "0.0007558516, 0.0006681928, 0.0005265798, 0.0003555066, 0.0002325759, 0.0002115881, 0.0002474893", \
                        "0.004219719, 0.004014623, 0.003641236, 0.003055713, 0.002314762, 0.001614315, 0.001116067");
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
