/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__ss_125C_1v60") {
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
    nom_voltage : 1.6;
    nom_temperature : 125;
    operating_conditions ("ss_125C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 125;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map (VPWR, 1.6);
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
        values("0, 0.0004464098, 0.001164456, 0.002139398, 0.003752369, 0.005198989, 0.006603495, 0.008035376, 0.009572542, 0.01137713, 0.01375237, 0.01770267, 0.02206359, 0.02889661, 0.03606233", \
            "0, 0.001028975, 0.00268407, 0.004931312, 0.00864921, 0.01198367, 0.01522106, 0.01852154, 0.02206471, 0.02622429, 0.03169921, 0.04080466, 0.05085658, 0.06660669, 0.08312367", \
            "0, 0.002371775, 0.006186753, 0.01136662, 0.01993634, 0.02762223, 0.03508437, 0.04269195, 0.05085891, 0.0604467, 0.07306634, 0.09405431, 0.1172239, 0.1535277, 0.1915992", \
            "0, 0.00546852, 0.01426458, 0.02620762, 0.04596652, 0.06368762, 0.08089282, 0.09843335, 0.1172636, 0.1393699, 0.1684665, 0.2168578, 0.270279, 0.3539835, 0.4417635", \
            "0, 0.01260215, 0.03287258, 0.0603952, 0.1059294, 0.1467675, 0.1864167, 0.2268387, 0.2702328, 0.3211764, 0.3882294, 0.4997465, 0.6228552, 0.8157513, 1.01804", \
            "0, 0.02904788, 0.07577113, 0.1392106, 0.2441666, 0.3382982, 0.4296895, 0.5228619, 0.6228853, 0.74031, 0.8948666, 1.151913, 1.435678, 1.880302, 2.346576", \
            "0, 0.06696147, 0.1746684, 0.3209097, 0.5628553, 0.7798484, 0.9905243, 1.205306, 1.435881, 1.70657, 2.062855, 2.655401, 3.309539, 4.334491, 5.409349");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005331412, 0.001423631, 0.002636888, 0.004677233, 0.006475504, 0.00815562, 0.009766571, 0.01134006, 0.01292219, 0.01467723, 0.01724496, 0.01970029, 0.02330259, 0.03907781", \
            "0, 0.00122889, 0.00328147, 0.006078026, 0.01078102, 0.01492604, 0.0187987, 0.02251195, 0.02613883, 0.02978565, 0.03383102, 0.03974963, 0.04540916, 0.05371248, 0.09007435", \
            "0, 0.002832579, 0.007563752, 0.01400978, 0.02485014, 0.03440435, 0.04333081, 0.05188979, 0.06024973, 0.0686556, 0.07798014, 0.09162246, 0.1046676, 0.1238067, 0.2076204", \
            "0, 0.00653098, 0.01743948, 0.03230187, 0.05729611, 0.07932493, 0.09990634, 0.1196405, 0.1389157, 0.1582968, 0.1797961, 0.2112507, 0.2413285, 0.2854568, 0.4787032", \
            "0, 0.01505058, 0.04018911, 0.07443934, 0.1320383, 0.1828035, 0.2302331, 0.2757103, 0.3201298, 0.3647934, 0.4143383, 0.4868251, 0.5561391, 0.6578322, 1.103167", \
            "0, 0.0346915, 0.09263568, 0.1715823, 0.3043476, 0.4213611, 0.5306862, 0.6355107, 0.7378976, 0.8408469, 0.9550476, 1.122129, 1.281898, 1.5163, 2.542793", \
            "0, 0.07997118, 0.2135447, 0.3955331, 0.701585, 0.9713256, 1.223343, 1.464986, 1.701009, 1.938329, 2.201585, 2.586744, 2.955043, 3.495389, 5.861671");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 8.790841;
        leakage_power () {
            when : "!A";
            value : 9.119859;
        }
        leakage_power () {
            when : "A";
            value : 8.461824;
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
            capacitance : 0.003606373;
            rise_capacitance : 0.003606373;
            fall_capacitance : 0.00360537;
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
                    values("0.07483255, 0.07995552, 0.09327185, 0.1279181, 0.2225031, 0.4872097, 1.232238", \
                        "0.08265008, 0.08776968, 0.1010543, 0.1357467, 0.2303874, 0.4951229, 1.240162", \
                        "0.09749562, 0.1026674, 0.1160317, 0.1508127, 0.2455844, 0.5104118, 1.255481", \
                        "0.1232303, 0.1285896, 0.1422049, 0.177143, 0.2721034, 0.537119, 1.282248", \
                        "0.1641411, 0.1699696, 0.1843728, 0.2198352, 0.3149375, 0.5802004, 1.325476", \
                        "0.2266603, 0.233773, 0.2502399, 0.2875444, 0.3829436, 0.6484298, 1.393968", \
                        "0.3193604, 0.3288585, 0.3503649, 0.3938551, 0.4918962, 0.7582756, 1.504414");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02820209, 0.03390922, 0.0502938, 0.09828774, 0.2366138, 0.6278977, 1.730315", \
                        "0.02834245, 0.0340313, 0.05039225, 0.09829768, 0.2366117, 0.6279039, 1.730315", \
                        "0.02915143, 0.03478315, 0.05096115, 0.09858208, 0.2366669, 0.6279003, 1.730314", \
                        "0.03125126, 0.03669159, 0.0523728, 0.09926063, 0.23693, 0.6279775, 1.730315", \
                        "0.03597238, 0.04108773, 0.05585309, 0.1010643, 0.237522, 0.6282967, 1.730399", \
                        "0.04570979, 0.0506665, 0.06415701, 0.1058968, 0.2390459, 0.6290073, 1.730766", \
                        "0.06291805, 0.06898589, 0.08310354, 0.1203441, 0.2451345, 0.6315148, 1.731941");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.0845972, 0.08920262, 0.1004564, 0.1266697, 0.191584, 0.3688338, 0.8664899", \
                        "0.09035275, 0.09496484, 0.1062273, 0.1324724, 0.1974134, 0.3746977, 0.8724072", \
                        "0.1028429, 0.1074865, 0.1188369, 0.145285, 0.2104188, 0.3878027, 0.8856423", \
                        "0.1277223, 0.1325191, 0.1441885, 0.1711575, 0.2366891, 0.4143577, 0.9124637", \
                        "0.167366, 0.1726751, 0.1853638, 0.2139814, 0.2809829, 0.4591627, 0.9577768", \
                        "0.2193711, 0.2257822, 0.240721, 0.2726277, 0.342784, 0.5221693, 1.021468", \
                        "0.275074, 0.2832895, 0.3022568, 0.3407534, 0.4175185, 0.5992689, 1.099358");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.02305802, 0.02686676, 0.03708311, 0.06480453, 0.1444846, 0.3766675, 1.035035", \
                        "0.02310744, 0.02693184, 0.03713252, 0.06483183, 0.1445166, 0.3766783, 1.035033", \
                        "0.02349169, 0.02733457, 0.03754468, 0.06515089, 0.144656, 0.376679, 1.035035", \
                        "0.02499572, 0.02881663, 0.03893024, 0.06619685, 0.1451586, 0.3768516, 1.035035", \
                        "0.02928017, 0.03315556, 0.04327651, 0.07005034, 0.1473737, 0.3774689, 1.035214", \
                        "0.03859663, 0.04261992, 0.05262005, 0.07848722, 0.1528196, 0.3797519, 1.036018", \
                        "0.05405539, 0.05879174, 0.06984217, 0.095281, 0.1649018, 0.3843483, 1.038401");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.008014511, 0.008103687, 0.008295425, 0.008562072, 0.008707217, 0.007941557, 0.003196736", \
                        "0.007851848, 0.007934717, 0.008115318, 0.008390786, 0.008552015, 0.007858534, 0.003177972", \
                        "0.007619318, 0.007687022, 0.007845117, 0.008111313, 0.008335457, 0.007810909, 0.003415064", \
                        "0.007408811, 0.007458712, 0.007579445, 0.007816851, 0.008081146, 0.007857046, 0.00406934", \
                        "0.007488149, 0.0075139, 0.007589278, 0.007768752, 0.008029933, 0.00813357, 0.005633204", \
                        "0.008422564, 0.008420793, 0.008438685, 0.008529391, 0.008725045, 0.008952629, 0.008194585", \
                        "0.01158886, 0.01155429, 0.01149623, 0.01146057, 0.011523, 0.01170443, 0.01181879");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01623648, 0.01635291, 0.01657009, 0.01682304, 0.0169903, 0.01706783, 0.01710573", \
                        "0.01606591, 0.01617774, 0.01639468, 0.01665719, 0.01683289, 0.0169197, 0.01696747", \
                        "0.01584765, 0.01594865, 0.01615554, 0.01643068, 0.01663702, 0.01674631, 0.01681917", \
                        "0.01570232, 0.01578597, 0.01596818, 0.01625209, 0.0165121, 0.01666753, 0.01679064", \
                        "0.01592975, 0.01598456, 0.01612184, 0.01638113, 0.01668453, 0.01689468, 0.01706922", \
                        "0.01711475, 0.01712791, 0.01719177, 0.01737702, 0.01767177, 0.0179309, 0.0181116", \
                        "0.02057888, 0.02052525, 0.02047246, 0.02052011, 0.02073065, 0.02099939, 0.02118535");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 19.50303;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 15.87685;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 15.88939;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 21.33295;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 24.34528;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 21.3401;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 18.31004;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 13.54126;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 13.55383;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 22.90379;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 22.01383;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 22.02616;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 22.90284;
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
            capacitance : 0.004117753;
            rise_capacitance : 0.003837579;
            fall_capacitance : 0.004117753;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2841797, 0.3261719, 0.4667969");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.3378906, 0.3408203, 0.4189453");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002373061;
            rise_capacitance : 0.002373061;
            fall_capacitance : 0.002370272;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1357422, 0.0925293, 0.04931641", \
                        "0.1884766, 0.1445312, 0.1020508", \
                        "0.2529297, 0.2075195, 0.1635742");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.09619141, 0.03540039, -0.03417969", \
                        "0.1379395, 0.07568359, 0.007568359", \
                        "0.1950684, 0.1320801, 0.06176758");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.05541992, -0.01806641, 0.02148438", \
                        "-0.1081543, -0.06860352, -0.02758789", \
                        "-0.1674805, -0.1279297, -0.0847168");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.05810547, 0.1130371, 0.1767578", \
                        "0.02294922, 0.07495117, 0.1386719", \
                        "-0.01513672, 0.03466797, 0.09692383");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005725944;
            rise_capacitance : 0.005485784;
            fall_capacitance : 0.005725944;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.2788086, -0.340332, -0.4135742", \
                        "-0.2685547, -0.3322754, -0.4084473", \
                        "-0.1843262, -0.2539062, -0.3359375");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.3166504, 0.3745117, 0.4455566", \
                        "0.3312988, 0.3891602, 0.4602051", \
                        "0.3649902, 0.4228516, 0.4924316");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2841797, 0.3222656, 0.4033203");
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
                    values("0.5171994, 0.5302501, 0.5578016, 0.614304, 0.7362246, 1.023971, 1.728326", \
                        "0.5257519, 0.538805, 0.5663575, 0.6228633, 0.744778, 1.032538, 1.736902", \
                        "0.5450278, 0.5580727, 0.5856295, 0.6421343, 0.7640563, 1.051828, 1.756208", \
                        "0.5838322, 0.5968826, 0.6244341, 0.6809338, 0.802858, 1.090651, 1.795071", \
                        "0.6541017, 0.6671466, 0.694688, 0.7511639, 0.8730685, 1.160901, 1.865419", \
                        "0.7726295, 0.785663, 0.8131926, 0.8696493, 0.9915253, 1.279377, 1.984011", \
                        "0.9651422, 0.9781915, 1.005719, 1.062183, 1.18407, 1.471943, 2.176701");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.06937977, 0.08050158, 0.106567, 0.1702172, 0.3344928, 0.7564772, 1.806443", \
                        "0.06938576, 0.08050363, 0.1065737, 0.1702004, 0.3344913, 0.7564766, 1.806444", \
                        "0.0693772, 0.08050432, 0.106565, 0.1702074, 0.3344981, 0.7564727, 1.806443", \
                        "0.06938259, 0.0805092, 0.1065694, 0.1702392, 0.3344963, 0.7564719, 1.806444", \
                        "0.06934156, 0.08046386, 0.10654, 0.170197, 0.3344766, 0.7564659, 1.806444", \
                        "0.06930203, 0.08043999, 0.1065051, 0.1701757, 0.3344176, 0.7563594, 1.806388", \
                        "0.06935048, 0.08047554, 0.1065472, 0.1701596, 0.3343597, 0.7562639, 1.806233");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.5556556, 0.5659455, 0.5879551, 0.6336536, 0.7329204, 0.9672609, 1.539614", \
                        "0.5640014, 0.5742869, 0.5962983, 0.6419997, 0.7412601, 0.9755973, 1.547955", \
                        "0.5831527, 0.5934416, 0.6154525, 0.6611514, 0.7604035, 0.9947328, 1.567111", \
                        "0.6228559, 0.633154, 0.6551502, 0.7008556, 0.8001036, 1.03441, 1.606818", \
                        "0.6953166, 0.7056144, 0.7276296, 0.7733461, 0.872587, 1.106847, 1.679278", \
                        "0.8178448, 0.828148, 0.8501673, 0.8958953, 0.9951356, 1.22933, 1.801793", \
                        "1.016887, 1.02719, 1.049216, 1.09494, 1.194166, 1.428301, 2.000724");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04926607, 0.0577135, 0.07750268, 0.1249415, 0.2448589, 0.5519785, 1.31683", \
                        "0.04927278, 0.05771128, 0.07749735, 0.1249395, 0.2448632, 0.5519787, 1.31683", \
                        "0.04926463, 0.05773561, 0.0775105, 0.1249496, 0.2448641, 0.5519791, 1.31683", \
                        "0.04927095, 0.05770562, 0.0775468, 0.1249537, 0.2448637, 0.5519776, 1.316828", \
                        "0.04928465, 0.05772046, 0.07754228, 0.1249559, 0.2448566, 0.5519827, 1.316831", \
                        "0.04929426, 0.05774148, 0.07755684, 0.1249403, 0.2449053, 0.5520436, 1.316879", \
                        "0.04930058, 0.05773903, 0.07755091, 0.1249722, 0.2449376, 0.5521013, 1.316958");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03522037, 0.0352802, 0.03538834, 0.03554869, 0.0357097, 0.03570846, 0.03535081", \
                        "0.03517909, 0.03523085, 0.03533309, 0.03548933, 0.03565225, 0.03565809, 0.03530542", \
                        "0.03504334, 0.0350869, 0.03517688, 0.03532796, 0.03549251, 0.03551047, 0.03517521", \
                        "0.03479808, 0.03483176, 0.03490853, 0.03504815, 0.03521443, 0.03526064, 0.03496203", \
                        "0.03450769, 0.03453526, 0.03460125, 0.03472716, 0.03488525, 0.03497041, 0.03476698", \
                        "0.03446863, 0.03449229, 0.0345506, 0.03466261, 0.03480324, 0.03490709, 0.03486008", \
                        "0.03532289, 0.03534421, 0.0353962, 0.0354971, 0.03562269, 0.03571746, 0.03576937");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0384785, 0.03855001, 0.03867595, 0.03887172, 0.03908959, 0.03933893, 0.03959341", \
                        "0.03840824, 0.03847586, 0.03860628, 0.03879432, 0.03901485, 0.03925829, 0.03951341", \
                        "0.03824704, 0.0383099, 0.03843315, 0.03861508, 0.03883005, 0.03907305, 0.03933074", \
                        "0.03804101, 0.03809862, 0.03821209, 0.03838597, 0.03859152, 0.03882803, 0.03908802", \
                        "0.03793391, 0.03798767, 0.03809219, 0.03825201, 0.03844322, 0.03866208, 0.03891821", \
                        "0.03829347, 0.03834389, 0.0384398, 0.03858561, 0.03875391, 0.03894081, 0.03918129", \
                        "0.03975401, 0.03980152, 0.03989179, 0.04002471, 0.0401679, 0.04031376, 0.04052078");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1503495, 0.1603596, 0.1817627, 0.2264648, 0.3250894, 0.5631906, 1.135077", \
                        "0.1566917, 0.1666976, 0.1881207, 0.2328453, 0.3314871, 0.5695851, 1.141463", \
                        "0.1707805, 0.1808192, 0.202291, 0.2470975, 0.345819, 0.5839353, 1.15579", \
                        "0.1998902, 0.2099968, 0.2316615, 0.2768258, 0.375973, 0.6141844, 1.185993", \
                        "0.2543948, 0.265001, 0.2874944, 0.3337607, 0.4339065, 0.672394, 1.244167", \
                        "0.3369744, 0.3488841, 0.3737219, 0.4232733, 0.5264615, 0.7659838, 1.337712", \
                        "0.4365087, 0.4512829, 0.4812042, 0.5378286, 0.6478762, 0.8903686, 1.462229");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04662926, 0.05505156, 0.07495092, 0.1228907, 0.2457916, 0.5562071, 1.316252", \
                        "0.04664718, 0.05508806, 0.07495955, 0.1228936, 0.2458219, 0.5561966, 1.316238", \
                        "0.04693656, 0.05533316, 0.0751706, 0.1229894, 0.2458921, 0.5561825, 1.316189", \
                        "0.04783278, 0.05622445, 0.07599931, 0.123727, 0.2464406, 0.5561884, 1.316061", \
                        "0.05160142, 0.0599394, 0.07937179, 0.1264314, 0.2480698, 0.5563919, 1.315891", \
                        "0.06152553, 0.06984257, 0.08904331, 0.1349864, 0.2538054, 0.5580057, 1.31595", \
                        "0.08216886, 0.09079871, 0.1100753, 0.1543171, 0.2675968, 0.5633383, 1.316926");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04085884, 0.04093278, 0.04105464, 0.04120045, 0.04134294, 0.04146466, 0.04158592", \
                        "0.04077069, 0.04084336, 0.0409635, 0.04111274, 0.04125227, 0.04137627, 0.04149462", \
                        "0.04062101, 0.04068646, 0.04080318, 0.04095441, 0.04109681, 0.04122297, 0.04134016", \
                        "0.04041792, 0.04047228, 0.04057587, 0.04072882, 0.04088479, 0.04101655, 0.04113795", \
                        "0.04026264, 0.04030063, 0.04038366, 0.04052524, 0.04069212, 0.04084047, 0.04096725", \
                        "0.04048161, 0.04049625, 0.04054056, 0.0406399, 0.04078876, 0.04094119, 0.04106993", \
                        "0.04212934, 0.04210814, 0.04209313, 0.04211385, 0.04219189, 0.0423005, 0.04240008");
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
