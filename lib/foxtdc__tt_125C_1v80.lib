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
            capacitance : 0.003704767;
            rise_capacitance : 0.003704767;
            fall_capacitance : 0.00370326;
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
        cell_leakage_power : 102.0564;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 83.09878;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 83.11861;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 113.1439;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 128.2076;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 110.4537;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 95.32614;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 70.53314;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 70.56052;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 119.422;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 115.6835;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 115.7071;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 119.4213;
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
            capacitance : 0.004192422;
            rise_capacitance : 0.003914207;
            fall_capacitance : 0.004192422;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1748047, 0.2246094, 0.3691406");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2080078, 0.2294922, 0.3193359");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00244334;
            rise_capacitance : 0.002441215;
            fall_capacitance : 0.00244334;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.0793457, 0.05004883, 0.02514648", \
                        "0.1166992, 0.0859375, 0.06103516", \
                        "0.1555176, 0.1240234, 0.09692383");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.05151367, 0.01196289, -0.03051758", \
                        "0.0859375, 0.04492188, 0.002441406", \
                        "0.1262207, 0.08447266, 0.04125977");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.03344727, -0.007080078, 0.01635742", \
                        "-0.06713867, -0.04077148, -0.01733398", \
                        "-0.1008301, -0.07373047, -0.05029297");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.03393555, 0.07202148, 0.1108398", \
                        "0.007568359, 0.04492188, 0.08447266", \
                        "-0.01806641, 0.01782227, 0.05664062");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005866938;
            rise_capacitance : 0.005581206;
            fall_capacitance : 0.005866938;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1865234, -0.2304688, -0.2758789", \
                        "-0.1623535, -0.2092285, -0.2575684", \
                        "-0.07080078, -0.1206055, -0.1711426");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.2089844, 0.2507324, 0.2946777", \
                        "0.222168, 0.2631836, 0.3063965", \
                        "0.2492676, 0.2902832, 0.3327637");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1914062, 0.2226563, 0.3027344");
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
                    values("0.3177635, 0.3265585, 0.3453665, 0.3844585, 0.4695778, 0.6709955, 1.16417", \
                        "0.3246139, 0.3334125, 0.3522197, 0.3913092, 0.4764313, 0.6778556, 1.171036", \
                        "0.3391924, 0.3479883, 0.3667985, 0.4058859, 0.4910111, 0.6924472, 1.185635", \
                        "0.3655504, 0.3743434, 0.3931435, 0.4322181, 0.5173294, 0.7187865, 1.212009", \
                        "0.4087457, 0.4175206, 0.4363292, 0.4753948, 0.5604733, 0.7619496, 1.255256", \
                        "0.4746722, 0.4834586, 0.5022547, 0.5413155, 0.6263911, 0.8279015, 1.321267", \
                        "0.5694611, 0.578258, 0.5970635, 0.636134, 0.7212572, 0.9228012, 1.416218");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04711922, 0.05538076, 0.07455093, 0.1208234, 0.2396675, 0.543963, 1.300499", \
                        "0.04711883, 0.05537306, 0.0745536, 0.1208415, 0.239667, 0.5439635, 1.3005", \
                        "0.04711674, 0.05539606, 0.07455151, 0.1208254, 0.2396669, 0.5439624, 1.3005", \
                        "0.04711384, 0.05538712, 0.07453175, 0.120828, 0.2396573, 0.543965, 1.3005", \
                        "0.04705073, 0.0553542, 0.07446849, 0.1207702, 0.2395867, 0.5439198, 1.300491", \
                        "0.04709027, 0.0553623, 0.07450399, 0.1207368, 0.239545, 0.5438118, 1.300375", \
                        "0.04717668, 0.05546509, 0.0746012, 0.1208767, 0.2395416, 0.5437441, 1.300215");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.3489747, 0.3560487, 0.3711631, 0.4022627, 0.4686178, 0.6234448, 1.001053", \
                        "0.3557553, 0.3628388, 0.3779485, 0.4090493, 0.4753999, 0.6302234, 1.007832", \
                        "0.3705867, 0.3776631, 0.3927959, 0.423884, 0.4902263, 0.6450487, 1.022664", \
                        "0.3979807, 0.4050584, 0.4201781, 0.451281, 0.5176187, 0.6724166, 1.050044", \
                        "0.4427994, 0.4498751, 0.4650144, 0.4961181, 0.5624553, 0.7172188, 1.094845", \
                        "0.5114983, 0.5185879, 0.5337154, 0.5648174, 0.6311429, 0.7858409, 1.163473", \
                        "0.6116453, 0.6187314, 0.633854, 0.6649513, 0.7312532, 0.8859062, 1.263505");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03365003, 0.03943996, 0.05277642, 0.08414858, 0.1626197, 0.3645376, 0.869799", \
                        "0.03366552, 0.03943949, 0.05277803, 0.084172, 0.1626261, 0.364532, 0.869799", \
                        "0.03366166, 0.03943081, 0.05279737, 0.0841709, 0.1626266, 0.3645308, 0.869799", \
                        "0.03365147, 0.03943356, 0.05280146, 0.08416358, 0.1626168, 0.3645312, 0.869799", \
                        "0.03365293, 0.03943386, 0.05280248, 0.08418293, 0.1626353, 0.3645725, 0.8698058", \
                        "0.03365852, 0.03943562, 0.05280655, 0.08420238, 0.1626768, 0.3646229, 0.86988", \
                        "0.03365215, 0.03943449, 0.05279066, 0.08416941, 0.1627082, 0.3646567, 0.8699432");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04490714, 0.04491006, 0.04494824, 0.0450582, 0.04521638, 0.0453148, 0.0452954", \
                        "0.04478458, 0.04478805, 0.04482376, 0.04493065, 0.04508951, 0.04518818, 0.04517287", \
                        "0.04455126, 0.04455276, 0.04458719, 0.04469369, 0.04484998, 0.04494929, 0.04493729", \
                        "0.04434479, 0.04434373, 0.04437293, 0.04447252, 0.04462276, 0.04472262, 0.04472006", \
                        "0.04468116, 0.0446773, 0.04470173, 0.0447926, 0.04493224, 0.0450367, 0.04505586", \
                        "0.04707311, 0.04706681, 0.04708438, 0.04716432, 0.04729289, 0.04740071, 0.04744561", \
                        "0.05514361, 0.05513437, 0.05514451, 0.05521234, 0.0553311, 0.05543296, 0.05549158");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04967768, 0.04971482, 0.04980605, 0.04997901, 0.05023288, 0.05052203, 0.05080609", \
                        "0.0495326, 0.04956945, 0.0496647, 0.04983972, 0.05008267, 0.05037433, 0.0506507", \
                        "0.049313, 0.04934977, 0.0494395, 0.04961152, 0.04985107, 0.05013875, 0.05041815", \
                        "0.04923065, 0.04926305, 0.04934957, 0.04951478, 0.04974773, 0.05002097, 0.05030068", \
                        "0.04990919, 0.04993869, 0.05001777, 0.05017105, 0.05038265, 0.05062658, 0.05089842", \
                        "0.05287443, 0.05290041, 0.05297032, 0.05310568, 0.0532861, 0.05348102, 0.05373001", \
                        "0.06162277, 0.06164583, 0.06170773, 0.0618246, 0.06197127, 0.06211928, 0.06232486");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.09702648, 0.1038533, 0.1184553, 0.1487642, 0.2145822, 0.3715726, 0.7488075", \
                        "0.1021486, 0.1089744, 0.1235842, 0.1539149, 0.2197547, 0.3767462, 0.753977", \
                        "0.1130677, 0.1199153, 0.1346199, 0.1651108, 0.2310887, 0.3881065, 0.7653196", \
                        "0.1347376, 0.1417335, 0.1567172, 0.1876207, 0.2540159, 0.4111487, 0.7883238", \
                        "0.1690607, 0.1765769, 0.1926038, 0.2250301, 0.2928818, 0.4502879, 0.8274251", \
                        "0.2135983, 0.2222452, 0.2403283, 0.2759865, 0.3471778, 0.505681, 0.8828063", \
                        "0.2631045, 0.2735413, 0.2952434, 0.3368646, 0.4151938, 0.577444, 0.9544818");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03097523, 0.036832, 0.05038148, 0.08228786, 0.1629064, 0.366914, 0.8692966", \
                        "0.03103102, 0.03687587, 0.05042725, 0.08230268, 0.1629181, 0.3669082, 0.8692806", \
                        "0.03141006, 0.03726793, 0.05078358, 0.08261074, 0.1631023, 0.3668898, 0.8692429", \
                        "0.03286735, 0.03868635, 0.0520641, 0.08363475, 0.1637962, 0.3669656, 0.8691426", \
                        "0.03745208, 0.04332871, 0.05666125, 0.08778192, 0.1664785, 0.3674579, 0.8690863", \
                        "0.04683769, 0.05288202, 0.06640699, 0.09704287, 0.173117, 0.3696206, 0.8693687", \
                        "0.06309561, 0.06987297, 0.08447047, 0.1154615, 0.1882811, 0.3762452, 0.8704206");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.05251469, 0.05257024, 0.05267626, 0.05282151, 0.05297702, 0.05311925, 0.05324351", \
                        "0.05232005, 0.05237675, 0.052482, 0.05263041, 0.05278795, 0.0529307, 0.05305498", \
                        "0.05208337, 0.05213096, 0.05222797, 0.05238109, 0.05255117, 0.0526989, 0.05282566", \
                        "0.05202258, 0.05205011, 0.05212453, 0.05226832, 0.05244897, 0.05261068, 0.05274615", \
                        "0.05291397, 0.05289773, 0.05290808, 0.05299198, 0.05314475, 0.05330262, 0.05343474", \
                        "0.05719296, 0.05710473, 0.05700026, 0.05694483, 0.05698523, 0.0570818, 0.05718679", \
                        "0.07060827, 0.07041471, 0.07011946, 0.06982474, 0.06965161, 0.06961454, 0.06965416");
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
