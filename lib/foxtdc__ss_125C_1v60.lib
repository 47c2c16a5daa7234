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
