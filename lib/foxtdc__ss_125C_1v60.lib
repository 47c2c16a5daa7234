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
            capacitance : 0.003250046;
            rise_capacitance : 0.003250046;
            fall_capacitance : 0.003222105;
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
        cell_leakage_power : 23.70272;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 20.07655;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 20.08909;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 25.53265;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 28.54497;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 25.5398;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 22.50973;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 17.74095;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 17.75352;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 27.10349;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 26.21351;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 26.22585;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 27.10254;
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
            capacitance : 0.004715988;
            rise_capacitance : 0.004678089;
            fall_capacitance : 0.004715988;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2314453, 0.2529297, 0.3789063");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.3242188, 0.3183594, 0.3847656");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00205068;
            rise_capacitance : 0.00205068;
            fall_capacitance : 0.002048691;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1796875, 0.1357422, 0.1035156", \
                        "0.2331543, 0.189209, 0.15625", \
                        "0.296875, 0.2529297, 0.2192383");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.189209, 0.1357422, 0.08154297", \
                        "0.2316895, 0.1789551, 0.1240234", \
                        "0.2880859, 0.2353516, 0.1804199");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.06567383, -0.04150391, -0.02026367", \
                        "-0.1184082, -0.09204102, -0.06860352", \
                        "-0.1762695, -0.1499023, -0.125");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.001953125, 0.03686523, 0.08007812", \
                        "-0.0378418, 0.0009765625, 0.04272461", \
                        "-0.07958984, -0.04077148, 0.0002441406");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005576251;
            rise_capacitance : 0.005576251;
            fall_capacitance : 0.005478735;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.2150879, -0.2641602, -0.3168945", \
                        "-0.1945801, -0.2473145, -0.3037109", \
                        "-0.1044922, -0.1616211, -0.2224121");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.2529297, 0.2990723, 0.3496094", \
                        "0.2668457, 0.3137207, 0.3635254", \
                        "0.302002, 0.3474121, 0.3972168");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2851562, 0.3222656, 0.4023438");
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
                    values("0.4432553, 0.4563147, 0.483879, 0.5403884, 0.6622772, 0.9499185, 1.654228", \
                        "0.4518918, 0.4649554, 0.4925195, 0.5490304, 0.6709244, 0.958578, 1.662892", \
                        "0.4692897, 0.4823539, 0.5099119, 0.5664251, 0.6883275, 0.9760007, 1.68033", \
                        "0.5000419, 0.5131032, 0.5406532, 0.5971606, 0.7190544, 1.006757, 1.711119", \
                        "0.5514409, 0.5644953, 0.5920337, 0.6485175, 0.77038, 1.058138, 1.762597", \
                        "0.6330125, 0.6460574, 0.6736025, 0.730066, 0.8519109, 1.139714, 1.84429", \
                        "0.7577468, 0.770795, 0.7983293, 0.8547865, 0.9766645, 1.264504, 1.9692");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.06941808, 0.0805443, 0.1065839, 0.1702294, 0.3344678, 0.7564703, 1.806445", \
                        "0.06942178, 0.08053754, 0.1065874, 0.1702275, 0.3344699, 0.7564703, 1.806445", \
                        "0.06942792, 0.08054082, 0.106592, 0.1702283, 0.3344676, 0.7564669, 1.806445", \
                        "0.0694235, 0.0805298, 0.1065949, 0.1702341, 0.3344624, 0.7564681, 1.806446", \
                        "0.06937155, 0.08047224, 0.1065431, 0.1701798, 0.334438, 0.7564548, 1.806443", \
                        "0.06934707, 0.0804873, 0.1065439, 0.1701466, 0.3343527, 0.7563243, 1.806369", \
                        "0.06935883, 0.08048189, 0.1064989, 0.1701393, 0.3343091, 0.7562006, 1.806175");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.4469353, 0.4572241, 0.4792059, 0.5248931, 0.624186, 0.8585846, 1.430969", \
                        "0.4550395, 0.4653196, 0.4873048, 0.5329898, 0.6322766, 0.8666723, 1.439063", \
                        "0.4721077, 0.4823932, 0.5043727, 0.5500603, 0.6493338, 0.8837231, 1.456133", \
                        "0.5035941, 0.5138846, 0.5358752, 0.581564, 0.6808308, 0.9151944, 1.487625", \
                        "0.5565149, 0.5668055, 0.588813, 0.6345056, 0.7337672, 0.9680739, 1.540518", \
                        "0.6402726, 0.6505703, 0.6725846, 0.7183013, 0.8175338, 1.051753, 1.624224", \
                        "0.7687544, 0.7790501, 0.8010688, 0.8467716, 0.9459586, 1.18008, 1.752537");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04916387, 0.05760778, 0.07745489, 0.1248626, 0.2447788, 0.5519552, 1.316828", \
                        "0.04916529, 0.05760776, 0.07744815, 0.124867, 0.2447801, 0.5519554, 1.316828", \
                        "0.04916486, 0.05760793, 0.07745155, 0.1248165, 0.2447835, 0.5519552, 1.316827", \
                        "0.04917477, 0.05760766, 0.07740513, 0.1248633, 0.2447871, 0.5519562, 1.316828", \
                        "0.04919453, 0.05761335, 0.07743154, 0.1248807, 0.2448078, 0.5519708, 1.31683", \
                        "0.04918446, 0.05762969, 0.07746635, 0.1248703, 0.2448716, 0.5520433, 1.316893", \
                        "0.04920853, 0.0576757, 0.07747364, 0.1248897, 0.2448865, 0.5521155, 1.317007");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03744726, 0.03749271, 0.03757716, 0.03772527, 0.03788064, 0.03787715, 0.03752409", \
                        "0.03731407, 0.03735679, 0.03744071, 0.03758528, 0.03774348, 0.03774513, 0.03740043", \
                        "0.03704787, 0.03708377, 0.03716202, 0.03730046, 0.03746138, 0.03747826, 0.03714878", \
                        "0.03667072, 0.03670283, 0.03677012, 0.03690573, 0.03706214, 0.03710565, 0.03681725", \
                        "0.03640996, 0.03643564, 0.03649808, 0.03662084, 0.03677106, 0.03684829, 0.03665742", \
                        "0.03684875, 0.03687196, 0.03692859, 0.03703994, 0.03717764, 0.03727316, 0.03723206", \
                        "0.03945447, 0.03947628, 0.03952817, 0.03962922, 0.03975454, 0.03984454, 0.03989181");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04001028, 0.04007226, 0.04018685, 0.04036223, 0.04058231, 0.04082251, 0.04105803", \
                        "0.0398307, 0.0398926, 0.04000549, 0.04018056, 0.0403949, 0.04063706, 0.04087245", \
                        "0.03952004, 0.03957947, 0.03969045, 0.03986124, 0.04007113, 0.04031049, 0.04054958", \
                        "0.03915632, 0.03921191, 0.03931945, 0.03948458, 0.03968865, 0.03992026, 0.0401591", \
                        "0.03906045, 0.03911245, 0.03921448, 0.03937079, 0.0395594, 0.0397707, 0.0400048", \
                        "0.03987174, 0.03992211, 0.04001781, 0.04016163, 0.04032681, 0.04050352, 0.04072158", \
                        "0.04305668, 0.04310487, 0.04319564, 0.04332675, 0.04346602, 0.04360124, 0.0437872");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1495035, 0.1594077, 0.1806862, 0.2252801, 0.3237645, 0.5617085, 1.133463", \
                        "0.1558622, 0.1657765, 0.1870639, 0.2316763, 0.3301712, 0.5681234, 1.139866", \
                        "0.1699496, 0.1798883, 0.2012322, 0.2459318, 0.3445112, 0.5824843, 1.154206", \
                        "0.1990134, 0.2090332, 0.2305697, 0.2756123, 0.3746204, 0.6127084, 1.184391", \
                        "0.2532774, 0.2637607, 0.2861428, 0.3323093, 0.4323239, 0.6707183, 1.242395", \
                        "0.3350286, 0.3468493, 0.3715715, 0.4210392, 0.5240837, 0.763566, 1.335256", \
                        "0.4327779, 0.4474352, 0.4772317, 0.5337893, 0.6437121, 0.8862253, 1.458137");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04599727, 0.05452774, 0.07453821, 0.1225852, 0.2454498, 0.5560771, 1.316301", \
                        "0.0460008, 0.05452409, 0.0745409, 0.1225704, 0.2454695, 0.5560677, 1.316281", \
                        "0.04625929, 0.05475814, 0.07474795, 0.122677, 0.2455643, 0.5560459, 1.316225", \
                        "0.04717932, 0.05566374, 0.07557445, 0.1234245, 0.2461181, 0.5560671, 1.316097", \
                        "0.0508559, 0.05925436, 0.0789433, 0.1261506, 0.2477637, 0.5563004, 1.315934", \
                        "0.06048675, 0.06899921, 0.08847618, 0.1346501, 0.2535061, 0.5579614, 1.316008", \
                        "0.08051926, 0.08948526, 0.1093029, 0.1539291, 0.2672528, 0.5633537, 1.317038");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04072111, 0.04079537, 0.04091418, 0.04105751, 0.04119766, 0.04133017, 0.04145037", \
                        "0.04064003, 0.0407119, 0.04082876, 0.04097506, 0.0411151, 0.04124379, 0.04136645", \
                        "0.04050011, 0.04056553, 0.04067975, 0.04083019, 0.04097136, 0.04110221, 0.04122443", \
                        "0.04030283, 0.04035779, 0.04046266, 0.04061404, 0.04076765, 0.04090566, 0.04103234", \
                        "0.04013842, 0.04017678, 0.04025918, 0.04040045, 0.0405681, 0.04072289, 0.04085972", \
                        "0.04033701, 0.04035224, 0.0403973, 0.04049921, 0.0406504, 0.04081101, 0.04095727", \
                        "0.04195978, 0.04194089, 0.04192901, 0.04195477, 0.04203798, 0.04215673, 0.04228392");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.04104234;
        leakage_power () {
            when : "!T&!TN";
            value : 0.0475995;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.03686701;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.03299229;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.04671057;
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
            capacitance : 0.002870904;
            rise_capacitance : 0.002870904;
            fall_capacitance : 0.002770902;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002435164;
            rise_capacitance : 0.002435164;
            fall_capacitance : 0.002294679;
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
                    values("0.1702152, 0.1856596, 0.2190033, 0.2908776, 0.4467597, 0.7866949, 1.529847", \
                        "0.1783307, 0.1937805, 0.2271634, 0.2991207, 0.4550937, 0.7950799, 1.53824", \
                        "0.1943665, 0.2097844, 0.2431922, 0.3152815, 0.4714549, 0.8115887, 1.554818", \
                        "0.2228896, 0.2382874, 0.2716945, 0.3439006, 0.5003364, 0.8407515, 1.58415", \
                        "0.2694119, 0.284803, 0.3181805, 0.3903758, 0.5470213, 0.8878244, 1.631519", \
                        "0.3411537, 0.3565923, 0.3899743, 0.4621226, 0.6188447, 0.9599635, 1.704065", \
                        "0.4428217, 0.4587578, 0.4925968, 0.5648408, 0.7214384, 1.062642, 1.807121");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1018325, 0.1219772, 0.1661473, 0.2627844, 0.4743842, 0.9374112, 1.950541", \
                        "0.1018675, 0.1219745, 0.1661503, 0.2627974, 0.4743857, 0.9374119, 1.950542", \
                        "0.101949, 0.1220509, 0.1661675, 0.2627995, 0.4743821, 0.9374084, 1.950542", \
                        "0.1021922, 0.1222432, 0.1663438, 0.2629094, 0.4744333, 0.9374087, 1.950542", \
                        "0.10275, 0.122745, 0.166678, 0.2631181, 0.4745973, 0.9375034, 1.950558", \
                        "0.1043578, 0.1240252, 0.1675274, 0.2635515, 0.4748459, 0.9377424, 1.950696", \
                        "0.1098424, 0.1287243, 0.1707528, 0.2650376, 0.4753181, 0.9380739, 1.95098");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1520634, 0.1585005, 0.1718516, 0.1991366, 0.2556513, 0.3764131, 0.6389208", \
                        "0.1589289, 0.1653781, 0.1787419, 0.2060206, 0.2625562, 0.383315, 0.6458238", \
                        "0.1750618, 0.1815261, 0.1949067, 0.2222416, 0.2787937, 0.3995644, 0.6620742", \
                        "0.2095576, 0.2160876, 0.2296217, 0.2571229, 0.3138751, 0.4347841, 0.6973037", \
                        "0.2773274, 0.2841063, 0.2979919, 0.3260081, 0.3832248, 0.5042987, 0.7669852", \
                        "0.393456, 0.4007514, 0.415566, 0.4449286, 0.5034564, 0.625256, 0.8882903", \
                        "0.578394, 0.5868676, 0.6037029, 0.6359257, 0.6972828, 0.8204484, 1.083913");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.05125522, 0.05811383, 0.07288695, 0.1048439, 0.1758802, 0.3346475, 0.6851699", \
                        "0.05125193, 0.05811936, 0.07287753, 0.1048246, 0.1758734, 0.3346471, 0.685172", \
                        "0.05148593, 0.05831892, 0.07299847, 0.1049601, 0.1759311, 0.3346549, 0.6851688", \
                        "0.05209344, 0.05889431, 0.07363345, 0.1054605, 0.1763404, 0.3348669, 0.6851953", \
                        "0.05460062, 0.06142636, 0.07592502, 0.1074498, 0.177544, 0.3353883, 0.68547", \
                        "0.06124003, 0.06797845, 0.08229835, 0.113074, 0.1816071, 0.3375916, 0.6864298", \
                        "0.07647546, 0.08310349, 0.09691845, 0.1261633, 0.1911999, 0.3425292, 0.6888949");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.006847213, 0.006878556, 0.006923814, 0.006970657, 0.007005379, 0.007023329, 0.005995716", \
                        "0.006767747, 0.006798512, 0.006838946, 0.006887262, 0.006912253, 0.006906453, 0.006965356", \
                        "0.006627564, 0.006656058, 0.006703291, 0.00676114, 0.006809374, 0.006838064, 0.006750941", \
                        "0.00644197, 0.006467551, 0.006512094, 0.006574419, 0.006637376, 0.006680841, 0.006675782", \
                        "0.006277567, 0.006299904, 0.00633966, 0.006399248, 0.006470884, 0.006531739, 0.00656482", \
                        "0.006239881, 0.006257585, 0.006291007, 0.006344595, 0.006416513, 0.006490898, 0.006546995", \
                        "0.006483152, 0.006498127, 0.006525413, 0.006570679, 0.006635925, 0.006713906, 0.006785752");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01245149, 0.01249235, 0.01255378, 0.01262246, 0.01269375, 0.01275426, 0.01280688", \
                        "0.01235913, 0.01240015, 0.01245862, 0.01252803, 0.01259782, 0.01265993, 0.01271206", \
                        "0.01222817, 0.01226716, 0.01232489, 0.01239533, 0.0124674, 0.01252984, 0.01258414", \
                        "0.01209036, 0.01212652, 0.01218465, 0.01225896, 0.01233592, 0.01240481, 0.01246125", \
                        "0.01199201, 0.01202514, 0.01207954, 0.01215742, 0.01224573, 0.0123254, 0.01238957", \
                        "0.01200939, 0.0120358, 0.01208363, 0.01215819, 0.01225214, 0.01234464, 0.01242065", \
                        "0.01229682, 0.01231625, 0.01235287, 0.01241558, 0.01250522, 0.01260495, 0.01269304");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09477021, 0.1101198, 0.1432617, 0.2148487, 0.3705118, 0.7103627, 1.453488", \
                        "0.09926073, 0.114817, 0.1483441, 0.2204177, 0.3765174, 0.7166595, 1.459948", \
                        "0.111747, 0.1276975, 0.1617152, 0.2342556, 0.3909984, 0.7316779, 1.475299", \
                        "0.1407746, 0.1574284, 0.1924438, 0.2672537, 0.425534, 0.7669139, 1.511119", \
                        "0.197398, 0.2174049, 0.2578648, 0.3382306, 0.5022709, 0.8492876, 1.594153", \
                        "0.2898018, 0.3182633, 0.3733773, 0.4761148, 0.6626854, 1.025616, 1.786589", \
                        "0.4295049, 0.4731813, 0.5566198, 0.7049314, 0.9566668, 1.387411, 2.190921");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1014596, 0.1217061, 0.1660534, 0.2627851, 0.4743794, 0.9374115, 1.950541", \
                        "0.1014787, 0.1216746, 0.1660025, 0.262768, 0.4743833, 0.937412, 1.950542", \
                        "0.1033346, 0.1233475, 0.1672297, 0.2631518, 0.4743809, 0.9374097, 1.950542", \
                        "0.1102643, 0.1298486, 0.1730725, 0.2679973, 0.4768671, 0.9374143, 1.950542", \
                        "0.1364539, 0.1553666, 0.1964698, 0.2860177, 0.4908893, 0.9454408, 1.951119", \
                        "0.1942752, 0.2159354, 0.2601394, 0.3495176, 0.5418437, 0.9817538, 1.972233", \
                        "0.3049971, 0.3339803, 0.3896095, 0.4939089, 0.6945993, 1.112742, 2.062509");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.04143581, 0.04681126, 0.05846163, 0.08364364, 0.1384541, 0.2581672, 0.5199682", \
                        "0.04948269, 0.05520168, 0.06716394, 0.09246896, 0.1473912, 0.267169, 0.5290062", \
                        "0.06372655, 0.07041281, 0.08396491, 0.1115885, 0.1676238, 0.2874684, 0.549349", \
                        "0.08713149, 0.09596918, 0.1133405, 0.1460142, 0.2089141, 0.3341234, 0.5959706", \
                        "0.1229998, 0.1355337, 0.1595946, 0.2036991, 0.2823422, 0.4248898, 0.7029181", \
                        "0.1750289, 0.1937827, 0.2293063, 0.2934414, 0.4016628, 0.5858801, 0.9062917", \
                        "0.2425808, 0.2716659, 0.3273738, 0.4253867, 0.5854898, 0.8432087, 1.263064");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03200958, 0.03896045, 0.05427211, 0.0876571, 0.1608188, 0.3209983, 0.6716013", \
                        "0.03385286, 0.04052709, 0.05534304, 0.08803511, 0.1608171, 0.320996, 0.6715952", \
                        "0.03936335, 0.04619921, 0.06117037, 0.09298319, 0.1632068, 0.3210903, 0.6715994", \
                        "0.05272706, 0.05995683, 0.07557726, 0.1080343, 0.1778345, 0.3294059, 0.6725333", \
                        "0.0786253, 0.08732587, 0.1058586, 0.1421786, 0.214451, 0.3659941, 0.6953727", \
                        "0.1271428, 0.1392736, 0.1631916, 0.2071817, 0.2920339, 0.4519278, 0.7835292", \
                        "0.2154094, 0.2333816, 0.2674709, 0.3282179, 0.4360218, 0.6266614, 0.9821578");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.007324049, 0.007351057, 0.007383394, 0.007413048, 0.007436435, 0.007450088, 0.007456008", \
                        "0.007206631, 0.007244724, 0.007298716, 0.00735604, 0.007403266, 0.007432359, 0.007448574", \
                        "0.007061606, 0.007101951, 0.007168632, 0.007255215, 0.007337143, 0.007395914, 0.007429384", \
                        "0.006939505, 0.006970704, 0.007026274, 0.007115105, 0.007224152, 0.007323452, 0.007389044", \
                        "0.006887045, 0.006902492, 0.006933667, 0.006992972, 0.00708877, 0.007208627, 0.007315469", \
                        "0.006955638, 0.006953846, 0.006954248, 0.006966816, 0.007007318, 0.007090564, 0.007206289", \
                        "0.007297388, 0.00727178, 0.007229399, 0.007172934, 0.007118649, 0.007096956, 0.007134297");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("8.734285e-05, 0.0001041934, 0.0001322853, 0.000154864, 0.0001717394, 0.0001808989, -0.00037571", \
                        "3.538196e-05, 7.010653e-05, 0.0001126618, 0.0001613922, 0.0001935, 0.0002097092, 0.0002318933", \
                        "-9.482674e-05, -3.896973e-05, 3.883383e-05, 0.000122118, 0.0001912572, 0.0002301854, 0.0002119575", \
                        "-0.0002980525, -0.0002346039, -0.0001293305, 1.167828e-06, 0.0001235798, 0.0002079061, 0.0002471749", \
                        "-0.0004890467, -0.0004398894, -0.000346447, -0.0001993581, -2.443894e-05, 0.0001212953, 0.0002114201", \
                        "-0.0005256983, -0.0005087612, -0.0004670308, -0.0003753828, -0.0002159071, -2.639089e-05, 0.0001273094", \
                        "-0.000230856, -0.0002511101, -0.0002785774, -0.0002961379, -0.0002636118, -0.0001471887, 1.685537e-05");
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
