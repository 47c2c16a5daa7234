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
