/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__ss_n40C_1v60") {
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
    nom_temperature : -40;
    operating_conditions ("ss_n40C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : -40;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        values("0, 0.0002878104, 0.0008126411, 0.00160459, 0.003064334, 0.004490218, 0.005942438, 0.007454853, 0.00907073, 0.01085403, 0.01306433, 0.01688111, 0.02149172, 0.02624153, 0.03206922", \
            "0, 0.0006634029, 0.001873138, 0.00369858, 0.00706329, 0.01034995, 0.01369732, 0.01718344, 0.02090803, 0.02501853, 0.03011329, 0.03891097, 0.04953842, 0.06048674, 0.07391956", \
            "0, 0.001529137, 0.004317562, 0.008525186, 0.01628081, 0.02385653, 0.03157217, 0.03960764, 0.04819279, 0.05766744, 0.06941081, 0.08968936, 0.1141855, 0.1394213, 0.1703838", \
            "0, 0.003525677, 0.009954853, 0.01965623, 0.03753809, 0.05500517, 0.07279486, 0.09132195, 0.1111164, 0.1329618, 0.1600381, 0.2067936, 0.2632736, 0.3214588, 0.392848", \
            "0, 0.008124887, 0.02294086, 0.04529757, 0.08650615, 0.1267589, 0.167755, 0.2104505, 0.2560667, 0.3064091, 0.3688062, 0.4765538, 0.6067113, 0.7407985, 0.9053142", \
            "0, 0.01872782, 0.05287856, 0.1044107, 0.1993962, 0.2921785, 0.3866744, 0.4850873, 0.5902324, 0.7062714, 0.8500962, 1.098454, 1.398466, 1.707537, 2.086744", \
            "0, 0.04317156, 0.1218962, 0.2406885, 0.4596501, 0.6735327, 0.8913657, 1.118228, 1.360609, 1.628104, 1.95965, 2.532167, 3.223758, 3.93623, 4.810384");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.000479103, 0.001335372, 0.002572205, 0.004672103, 0.006503568, 0.00820931, 0.009853891, 0.0114577, 0.01303772, 0.0146721, 0.01674822, 0.0185457, 0.02094461, 0.02698947", \
            "0, 0.001104332, 0.003078033, 0.005928933, 0.0107692, 0.01499072, 0.01892246, 0.02271322, 0.02640999, 0.03005194, 0.0338192, 0.03860464, 0.04274784, 0.04827734, 0.06221072", \
            "0, 0.002545474, 0.007094832, 0.01366613, 0.02482288, 0.03455346, 0.04361607, 0.05235372, 0.06087474, 0.06926939, 0.07795288, 0.08898327, 0.09853331, 0.1112787, 0.143395", \
            "0, 0.005869011, 0.01635831, 0.03150951, 0.05723327, 0.07966871, 0.1005641, 0.1207102, 0.1403568, 0.159712, 0.1797333, 0.2051656, 0.2271848, 0.2565715, 0.330621", \
            "0, 0.01352508, 0.03769755, 0.07261335, 0.1318935, 0.1835957, 0.2317488, 0.2781753, 0.3234508, 0.3680547, 0.4141935, 0.4728021, 0.5235452, 0.5912665, 0.7619126", \
            "0, 0.03117523, 0.08689266, 0.1673734, 0.3040138, 0.4231872, 0.5341798, 0.6411927, 0.7455523, 0.8483642, 0.9547138, 1.089806, 1.206769, 1.362866, 1.756205", \
            "0, 0.07186544, 0.2003058, 0.3858308, 0.7008155, 0.9755352, 1.231397, 1.478084, 1.718654, 1.955657, 2.200815, 2.512232, 2.781855, 3.141692, 4.04842");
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
            capacitance : 0.0031482;
            rise_capacitance : 0.0031482;
            fall_capacitance : 0.003049513;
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
                    values("0.0730713, 0.07914343, 0.0956644, 0.1407707, 0.265521, 0.6150989, 1.599228", \
                        "0.0818558, 0.08790094, 0.1043807, 0.1495134, 0.2743974, 0.6240295, 1.608161", \
                        "0.09883529, 0.1048923, 0.1213489, 0.1664762, 0.2915066, 0.6412955, 1.625463", \
                        "0.1290634, 0.1351473, 0.1515966, 0.1966824, 0.3218918, 0.6718821, 1.656156", \
                        "0.1809431, 0.1871793, 0.2037332, 0.2487549, 0.3739488, 0.7242804, 1.708717", \
                        "0.2681029, 0.2748893, 0.2920933, 0.3370984, 0.4620435, 0.8124851, 1.797271", \
                        "0.4071871, 0.4157625, 0.4355968, 0.4818593, 0.6062123, 0.9563341, 1.941289");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.03017448, 0.03784042, 0.05977589, 0.122259, 0.2990381, 0.797086, 2.200261", \
                        "0.03022292, 0.03787926, 0.05983482, 0.1222776, 0.299033, 0.7970868, 2.20026", \
                        "0.03059875, 0.03821301, 0.06005316, 0.1223652, 0.299038, 0.7970862, 2.20026", \
                        "0.03147041, 0.0388989, 0.06049471, 0.1226271, 0.2992033, 0.7970865, 2.200261", \
                        "0.03349349, 0.04066638, 0.06161811, 0.1231042, 0.2995489, 0.7973178, 2.200261", \
                        "0.03917837, 0.04561569, 0.06495834, 0.1243605, 0.3000329, 0.7977666, 2.200497", \
                        "0.05378648, 0.05939296, 0.07561795, 0.1290835, 0.3009893, 0.7983815, 2.201012");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.09592958, 0.09994592, 0.1095868, 0.131565, 0.1841923, 0.3248665, 0.7183163", \
                        "0.1027828, 0.1068001, 0.1164384, 0.1384306, 0.1910734, 0.331796, 0.725342", \
                        "0.1196821, 0.1236887, 0.1333316, 0.1553623, 0.2080441, 0.3488693, 0.7426498", \
                        "0.1576973, 0.1617737, 0.1715934, 0.1939349, 0.2468869, 0.3878754, 0.7821546", \
                        "0.2348754, 0.239292, 0.2497544, 0.2730009, 0.3268317, 0.4682262, 0.8632933", \
                        "0.3776205, 0.3830852, 0.395598, 0.421768, 0.4781699, 0.6204238, 1.01634", \
                        "0.6295294, 0.6371031, 0.6541487, 0.6877783, 0.7513972, 0.8961167, 1.292463");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.0207086, 0.02381482, 0.03202549, 0.05362009, 0.1143498, 0.2928015, 0.8023993", \
                        "0.02073098, 0.02383341, 0.03203401, 0.05361984, 0.114353, 0.2928019, 0.8024012", \
                        "0.02079621, 0.0239032, 0.03209212, 0.05364678, 0.1143479, 0.292806, 0.8024022", \
                        "0.02159842, 0.024687, 0.03283273, 0.05427842, 0.1146398, 0.2928374, 0.8024018", \
                        "0.02455799, 0.02758504, 0.03555129, 0.05650415, 0.1159748, 0.2932708, 0.8024387", \
                        "0.03311175, 0.03625777, 0.04404061, 0.0639598, 0.1207303, 0.2949345, 0.80295", \
                        "0.05075033, 0.05452552, 0.06337574, 0.08300568, 0.1341964, 0.2999163, 0.8047365");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.00754888, 0.007628474, 0.007788309, 0.008011236, 0.008066827, 0.00586573, -0.006822633", \
                        "0.007442958, 0.007514076, 0.007667319, 0.007898593, 0.007959576, 0.005935013, -0.00657543", \
                        "0.007266849, 0.007331705, 0.007463827, 0.007690168, 0.007862588, 0.006144356, -0.005852775", \
                        "0.00702291, 0.007079817, 0.007193357, 0.007397474, 0.007625889, 0.006558893, -0.004176001", \
                        "0.006764562, 0.006812972, 0.006910822, 0.007086222, 0.007326748, 0.00709227, -0.0007705633", \
                        "0.006559227, 0.006600793, 0.00668344, 0.006827877, 0.007046051, 0.007253219, 0.003965846", \
                        "0.006413919, 0.006448318, 0.006518269, 0.006635385, 0.006819531, 0.007057252, 0.006874938");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01545937, 0.01556303, 0.01573185, 0.01589101, 0.0159743, 0.01602248, 0.0160781", \
                        "0.0153138, 0.01541502, 0.01558586, 0.01575179, 0.01583754, 0.01589788, 0.01597562", \
                        "0.01512174, 0.01521636, 0.01538562, 0.0155679, 0.01567102, 0.01575375, 0.01588767", \
                        "0.01490859, 0.01499313, 0.01515556, 0.0153604, 0.01550567, 0.01561652, 0.0158553", \
                        "0.01469449, 0.01476709, 0.01491388, 0.01513501, 0.01533675, 0.01546954, 0.01580977", \
                        "0.0145169, 0.01457702, 0.01470226, 0.01491346, 0.01515761, 0.01533198, 0.01560373", \
                        "0.01440949, 0.01445589, 0.01455712, 0.01474095, 0.01499525, 0.01523063, 0.01539051");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.002308516;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.002303169;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.002306899;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 0.002304557;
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
            value : 0.001808587;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.00181285;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 0.001872635;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 0.002769418;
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
            capacitance : 0.004579982;
            rise_capacitance : 0.004579982;
            fall_capacitance : 0.004549623;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.28125, 0.2910156, 0.3974609");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.4013672, 0.4033203, 0.4863281");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.001978;
            rise_capacitance : 0.001978;
            fall_capacitance : 0.001943799;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1884766, 0.1313477, 0.0859375", \
                        "0.2470703, 0.1899414, 0.1445312", \
                        "0.3203125, 0.2631836, 0.217041");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.25, 0.1928711, 0.1254883", \
                        "0.3071289, 0.25, 0.1818848", \
                        "0.395752, 0.338623, 0.2712402");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.05615234, -0.03125, -0.006347656", \
                        "-0.1140137, -0.08618164, -0.05834961", \
                        "-0.1835938, -0.1550293, -0.1242676");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.01733398, 0.02368164, 0.07495117", \
                        "-0.07080078, -0.02832031, 0.02075195", \
                        "-0.1447754, -0.1030273, -0.0546875");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005513474;
            rise_capacitance : 0.005513474;
            fall_capacitance : 0.00528963;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.2260742, -0.2824707, -0.3483887", \
                        "-0.2150879, -0.2714844, -0.3359375", \
                        "-0.1594238, -0.2209473, -0.2897949");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.3129883, 0.362793, 0.4221191", \
                        "0.3356934, 0.385498, 0.4448242", \
                        "0.390625, 0.4411621, 0.4997559");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.3740234, 0.4316406, 0.5566406");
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
                    values("0.4923792, 0.5062576, 0.5373105, 0.6076452, 0.7747594, 1.181868, 2.179956", \
                        "0.5022609, 0.5161385, 0.5471888, 0.6175322, 0.7846511, 1.191772, 2.189878", \
                        "0.5219541, 0.5358283, 0.5668804, 0.6372197, 0.8043501, 1.211496, 2.209629", \
                        "0.5562966, 0.5701784, 0.6012253, 0.6715659, 0.8386957, 1.245842, 2.244031", \
                        "0.6173605, 0.6312242, 0.6622542, 0.7325763, 0.8996697, 1.306834, 2.305152", \
                        "0.7235433, 0.7373976, 0.7684194, 0.8387047, 1.005729, 1.412827, 2.411316", \
                        "0.9004288, 0.9142964, 0.9453234, 1.015609, 1.182613, 1.589685, 2.588204");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.06767176, 0.08206555, 0.117666, 0.2082781, 0.4395764, 1.015397, 2.431927", \
                        "0.06764396, 0.08206215, 0.1176714, 0.2082731, 0.439576, 1.015397, 2.431927", \
                        "0.06766144, 0.08206589, 0.1176715, 0.2082762, 0.4395768, 1.015394, 2.431927", \
                        "0.06764003, 0.08209597, 0.1176762, 0.2082927, 0.4395774, 1.015397, 2.431927", \
                        "0.06764357, 0.08200825, 0.1176235, 0.2082617, 0.439563, 1.015395, 2.431925", \
                        "0.06763336, 0.08205569, 0.1176028, 0.2081744, 0.4394038, 1.01525, 2.431885", \
                        "0.06765942, 0.08203932, 0.1176035, 0.2081569, 0.4393027, 1.015048, 2.431618");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.4939996, 0.5032279, 0.5226464, 0.5620009, 0.6446844, 0.8350523, 1.29804", \
                        "0.502594, 0.5118244, 0.531243, 0.5705986, 0.6532738, 0.8436483, 1.306652", \
                        "0.5212286, 0.5304544, 0.5498706, 0.5892217, 0.6718911, 0.8622659, 1.325292", \
                        "0.5558385, 0.5650634, 0.5844795, 0.6238339, 0.7064888, 0.8968471, 1.359923", \
                        "0.6173125, 0.6265457, 0.6459672, 0.6853287, 0.7679618, 0.9582692, 1.421414", \
                        "0.7231873, 0.7324255, 0.7518575, 0.7912258, 0.8738347, 1.064069, 1.52729", \
                        "0.8999563, 0.9091931, 0.9286262, 0.9679871, 1.050569, 1.240716, 1.703936");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04428043, 0.05142437, 0.06782272, 0.1056923, 0.198871, 0.438818, 1.042464", \
                        "0.04428157, 0.05142344, 0.06781233, 0.1057032, 0.1988919, 0.4388118, 1.042465", \
                        "0.04428308, 0.05142482, 0.06780802, 0.105708, 0.1988944, 0.4388146, 1.042464", \
                        "0.04428676, 0.05142429, 0.06781059, 0.1057166, 0.1988951, 0.4388203, 1.042464", \
                        "0.04427977, 0.05142133, 0.0678208, 0.105701, 0.1988911, 0.4388245, 1.042467", \
                        "0.04429144, 0.05142553, 0.06781859, 0.1057233, 0.1989156, 0.4388683, 1.042499", \
                        "0.04429903, 0.05143144, 0.06781748, 0.1057368, 0.1989434, 0.4389016, 1.042555");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03574537, 0.03579952, 0.0358925, 0.03602139, 0.03609918, 0.03568283, 0.03391651", \
                        "0.03563767, 0.03568936, 0.03577909, 0.03590663, 0.03599424, 0.03559802, 0.03385037", \
                        "0.03541767, 0.03546445, 0.0355476, 0.03567324, 0.03577656, 0.03542862, 0.03372856", \
                        "0.03507518, 0.03511534, 0.03518977, 0.03531082, 0.03543928, 0.03519504, 0.03362317", \
                        "0.03464256, 0.03467797, 0.0347448, 0.03485943, 0.03500357, 0.03493466, 0.03368954", \
                        "0.03418667, 0.03422014, 0.03428383, 0.03439134, 0.03453122, 0.03460387, 0.03398288", \
                        "0.03378231, 0.0338146, 0.0338752, 0.03397672, 0.03410741, 0.03420107, 0.03413047");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0380555, 0.03811742, 0.03821776, 0.0383379, 0.03847501, 0.03862921, 0.03878202", \
                        "0.03789399, 0.0379551, 0.03805316, 0.03817249, 0.03830688, 0.03846213, 0.03862105", \
                        "0.03762045, 0.03768022, 0.0377758, 0.03789536, 0.03802478, 0.03817746, 0.03833924", \
                        "0.03726954, 0.03732629, 0.0374181, 0.03753394, 0.03765647, 0.03780429, 0.03796948", \
                        "0.03691621, 0.03696998, 0.03705823, 0.03716672, 0.03727778, 0.03740961, 0.03757447", \
                        "0.03667604, 0.03672824, 0.03681198, 0.03691201, 0.0370058, 0.03711095, 0.03726547", \
                        "0.0366198, 0.03667004, 0.03675027, 0.03684156, 0.0369184, 0.03699269, 0.03712626");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1836621, 0.1927559, 0.2118636, 0.2506406, 0.3325001, 0.5241728, 0.990763", \
                        "0.1909284, 0.200041, 0.2191679, 0.2579574, 0.3398126, 0.5314902, 0.9980606", \
                        "0.2078807, 0.2169903, 0.236135, 0.2749592, 0.3568324, 0.5485293, 1.015069", \
                        "0.248013, 0.2571267, 0.2763115, 0.3152251, 0.3971832, 0.5890357, 1.055435", \
                        "0.3356186, 0.3449597, 0.364554, 0.4040732, 0.4866417, 0.6790313, 1.145033", \
                        "0.5111133, 0.5213378, 0.5424404, 0.5839353, 0.6682828, 0.8619136, 1.327525", \
                        "0.8337721, 0.8465322, 0.8719833, 0.9193123, 1.009219, 1.205008, 1.671499");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04322092, 0.05030353, 0.06664279, 0.104517, 0.1985442, 0.4443474, 1.045557", \
                        "0.04320888, 0.05029681, 0.06663375, 0.1044983, 0.1985432, 0.4443469, 1.045548", \
                        "0.04325373, 0.05032714, 0.06665481, 0.1044793, 0.1985496, 0.4443471, 1.045535", \
                        "0.04346002, 0.05052851, 0.06678135, 0.1045868, 0.1986179, 0.4443381, 1.045462", \
                        "0.04533023, 0.05234474, 0.06847829, 0.1059725, 0.1995937, 0.4445157, 1.045259", \
                        "0.05165043, 0.05858849, 0.0743947, 0.1109802, 0.2030062, 0.4457715, 1.045238", \
                        "0.06894115, 0.07603879, 0.09164145, 0.1266485, 0.2141714, 0.4507953, 1.046684");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03850681, 0.03857214, 0.03867245, 0.03876674, 0.0388432, 0.03890152, 0.03895063", \
                        "0.03842023, 0.03848737, 0.03858919, 0.03868441, 0.03875927, 0.03881635, 0.03886283", \
                        "0.03828513, 0.03835051, 0.038451, 0.03855, 0.03862772, 0.03868196, 0.03872655", \
                        "0.03810062, 0.03815951, 0.03825597, 0.03836221, 0.0384495, 0.03850674, 0.03855125", \
                        "0.03788898, 0.0379394, 0.0380262, 0.03813869, 0.03824537, 0.0383166, 0.038365", \
                        "0.03764779, 0.03768835, 0.03776164, 0.03787087, 0.03799431, 0.03808883, 0.03814869", \
                        "0.03739027, 0.03741991, 0.03747513, 0.0375647, 0.0376848, 0.03779833, 0.03787755");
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
            capacitance : 0.002794469;
            rise_capacitance : 0.002794469;
            fall_capacitance : 0.002702159;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002373365;
            rise_capacitance : 0.002373365;
            fall_capacitance : 0.002230204;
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
                    values("0.2051486, 0.2284803, 0.2789796, 0.3880827, 0.6250253, 1.142031, 2.27251", \
                        "0.2140192, 0.237327, 0.2878972, 0.3971937, 0.6343485, 1.151452, 2.281936", \
                        "0.2323169, 0.2555841, 0.306162, 0.415639, 0.6531731, 1.170565, 2.301144", \
                        "0.2656915, 0.2889081, 0.3394175, 0.4489221, 0.6867919, 1.204666, 2.335541", \
                        "0.3250869, 0.3482225, 0.3986089, 0.5080493, 0.7460983, 1.264441, 2.395837", \
                        "0.4308049, 0.453842, 0.5040803, 0.6133538, 0.8513052, 1.369988, 2.501957", \
                        "0.6143691, 0.6373663, 0.6874957, 0.7965582, 1.034291, 1.552977, 2.68538");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1354115, 0.1645201, 0.2283615, 0.3678753, 0.673204, 1.34138, 2.803419", \
                        "0.1354126, 0.1645289, 0.2283618, 0.3678653, 0.6731997, 1.34138, 2.803418", \
                        "0.1353801, 0.1645236, 0.2283594, 0.3678737, 0.6732052, 1.341379, 2.803418", \
                        "0.1355411, 0.164654, 0.2284487, 0.3679102, 0.6731987, 1.34138, 2.803417", \
                        "0.1356631, 0.1648046, 0.2285859, 0.3680806, 0.6733153, 1.341407, 2.803417", \
                        "0.1359408, 0.1650001, 0.228784, 0.368263, 0.6735336, 1.341573, 2.803476", \
                        "0.1367752, 0.1656581, 0.2291974, 0.3685223, 0.673785, 1.341819, 2.803688");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1773492, 0.1830971, 0.1947995, 0.2180819, 0.2648659, 0.3628562, 0.5752221", \
                        "0.1848784, 0.1906191, 0.2023233, 0.2256018, 0.2723844, 0.3703703, 0.5827349", \
                        "0.2038787, 0.2096171, 0.2213322, 0.2446202, 0.2914044, 0.3893873, 0.6017512", \
                        "0.2500199, 0.255794, 0.26752, 0.2908492, 0.3376597, 0.4356568, 0.6480205", \
                        "0.3508668, 0.3567613, 0.3687319, 0.3923754, 0.4395034, 0.5376902, 0.7500345", \
                        "0.5585401, 0.5648245, 0.5774132, 0.6019462, 0.6498974, 0.7485289, 0.9610167", \
                        "0.969474, 0.9767805, 0.9911541, 1.018086, 1.068437, 1.1682, 1.380995");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.04172558, 0.04725805, 0.05897572, 0.08389042, 0.1385818, 0.2621262, 0.5381465", \
                        "0.04171699, 0.04725734, 0.05896147, 0.08388593, 0.1385918, 0.2621142, 0.5381462", \
                        "0.0417184, 0.0472639, 0.05897565, 0.08388847, 0.1385893, 0.2621269, 0.5381407", \
                        "0.04184788, 0.04737218, 0.0590498, 0.08394663, 0.1386062, 0.2621298, 0.538147", \
                        "0.0431277, 0.04864921, 0.06030349, 0.08504621, 0.1394639, 0.2625439, 0.5382043", \
                        "0.04714322, 0.05262844, 0.06415297, 0.08841193, 0.1419003, 0.2638275, 0.5388358", \
                        "0.0579214, 0.06354377, 0.07492181, 0.09831737, 0.149274, 0.2677207, 0.5404384");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.00611258, 0.006144126, 0.00618875, 0.006233512, 0.006264817, 0.006279355, 0.005939512", \
                        "0.006069073, 0.006099041, 0.006141585, 0.006186876, 0.006180934, 0.006205051, 0.006256741", \
                        "0.00599096, 0.006018017, 0.006060999, 0.006117313, 0.006168957, 0.006197184, 0.006205154", \
                        "0.005870791, 0.00589287, 0.005931703, 0.005988508, 0.006051543, 0.006096447, 0.005744872", \
                        "0.005721221, 0.005740436, 0.005773914, 0.005825814, 0.005893286, 0.005955433, 0.005992008", \
                        "0.005585591, 0.005600291, 0.00562724, 0.005671823, 0.005734651, 0.005805692, 0.005856546", \
                        "0.005478091, 0.005489593, 0.005511157, 0.005547021, 0.005600943, 0.00567, 0.005740361");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01149383, 0.01152386, 0.01156685, 0.01161357, 0.01165836, 0.01170391, 0.01174505", \
                        "0.0114104, 0.01144069, 0.01148052, 0.01152751, 0.01157376, 0.01161759, 0.01165887", \
                        "0.01130373, 0.01133382, 0.01137545, 0.01142324, 0.01146976, 0.01151402, 0.01155556", \
                        "0.01119611, 0.01122708, 0.01127124, 0.01132372, 0.01137574, 0.01142127, 0.01146313", \
                        "0.01109639, 0.01112759, 0.01117492, 0.01123491, 0.01129561, 0.0113486, 0.01139406", \
                        "0.01100402, 0.01103223, 0.01107871, 0.01114385, 0.01121714, 0.01128309, 0.01133662", \
                        "0.01093453, 0.01095616, 0.01099482, 0.01105701, 0.01113682, 0.01121671, 0.01128302");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1388061, 0.1620541, 0.2123627, 0.3211924, 0.5579771, 1.07499, 2.205533", \
                        "0.1435861, 0.1670427, 0.2177789, 0.3272561, 0.5646931, 1.082176, 2.212991", \
                        "0.158972, 0.1823659, 0.2331821, 0.343111, 0.5813505, 1.099627, 2.230981", \
                        "0.2000759, 0.2232755, 0.2737211, 0.3834021, 0.621957, 1.141092, 2.273322", \
                        "0.291999, 0.3170537, 0.3700273, 0.4817875, 0.7196847, 1.238905, 2.371963", \
                        "0.4812664, 0.5125985, 0.5751476, 0.6988422, 0.948313, 1.468819, 2.601593", \
                        "0.8523865, 0.8987608, 0.9871381, 1.146316, 1.436485, 1.993235, 3.136151");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1354044, 0.1645273, 0.2283566, 0.3678737, 0.6732053, 1.341381, 2.803418", \
                        "0.135382, 0.1645345, 0.2283608, 0.3678732, 0.673203, 1.341379, 2.803418", \
                        "0.1353034, 0.1644977, 0.2283567, 0.367873, 0.6732005, 1.341381, 2.803418", \
                        "0.1379048, 0.1664767, 0.2292606, 0.3678163, 0.6732008, 1.341381, 2.803418", \
                        "0.1526328, 0.1803314, 0.241088, 0.3744889, 0.6745853, 1.341382, 2.803418", \
                        "0.1965975, 0.2234102, 0.2823159, 0.411448, 0.6983263, 1.348348, 2.803418", \
                        "0.2978573, 0.3285731, 0.3918933, 0.5194939, 0.7942274, 1.414774, 2.825646");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03374441, 0.03804574, 0.04738946, 0.06768968, 0.111999, 0.2088575, 0.4207418", \
                        "0.04262878, 0.04721333, 0.05685454, 0.07719496, 0.1215183, 0.2183879, 0.4302789", \
                        "0.05851265, 0.06406691, 0.07540735, 0.09803177, 0.143377, 0.2401978, 0.4520594", \
                        "0.08640762, 0.09385935, 0.1084573, 0.1358158, 0.1884986, 0.2905217, 0.5022132", \
                        "0.134566, 0.1452126, 0.1654069, 0.2029504, 0.2694383, 0.3897069, 0.6174491", \
                        "0.2166818, 0.2330094, 0.2642864, 0.3196023, 0.4112971, 0.5680553, 0.8389178", \
                        "0.3547097, 0.3821587, 0.4329553, 0.5190953, 0.6593515, 0.8782597, 1.237051");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02496504, 0.03042655, 0.04251318, 0.06897838, 0.126805, 0.2534622, 0.5306821", \
                        "0.02708889, 0.03220005, 0.04370163, 0.06935275, 0.1268028, 0.2534617, 0.5306842", \
                        "0.0327273, 0.03823467, 0.05003463, 0.07483565, 0.1293526, 0.2535856, 0.5306843", \
                        "0.04428391, 0.05041216, 0.06342569, 0.09011643, 0.1449117, 0.2622679, 0.5316553", \
                        "0.06643888, 0.07405603, 0.08974335, 0.1202819, 0.1802043, 0.3007255, 0.5557425", \
                        "0.110002, 0.1202555, 0.1402484, 0.1770879, 0.2485611, 0.3809185, 0.6470819", \
                        "0.1955135, 0.2099201, 0.236943, 0.2874989, 0.375754, 0.536159, 0.8290253");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.006959555, 0.006985495, 0.0070204, 0.007055079, 0.007079917, 0.007094927, 0.007100902", \
                        "0.006854429, 0.006888759, 0.006939253, 0.006996376, 0.007044805, 0.00707506, 0.007091056", \
                        "0.006744234, 0.006774577, 0.006826763, 0.006899284, 0.006975943, 0.007036028, 0.007071172", \
                        "0.00665576, 0.006677898, 0.006718, 0.0067832, 0.006871654, 0.006962022, 0.007028391", \
                        "0.006592684, 0.006608642, 0.006636809, 0.006684449, 0.006756766, 0.006853985, 0.006951535", \
                        "0.006543841, 0.006556287, 0.00657752, 0.006612376, 0.006664749, 0.00674092, 0.006841135", \
                        "0.006505304, 0.006515241, 0.006532327, 0.006559132, 0.00659813, 0.006653257, 0.006730172");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("7.343623e-05, 8.30057e-05, 9.349618e-05, 0.0001028732, 0.0001093329, 0.0001129003, -0.0001740359", \
                        "5.876677e-05, 7.610086e-05, 9.58067e-05, 0.0001123857, 0.0001259661, 0.0001342753, 0.0001451981", \
                        "5.154287e-07, 3.278697e-05, 7.442896e-05, 0.0001126856, 0.0001436591, 0.0001619792, 0.0001714056", \
                        "-0.0001226336, -7.508985e-05, -8.005256e-06, 6.468778e-05, 0.0001231354, 0.0001606141, 0.0001113856", \
                        "-0.0002906213, -0.0002401932, -0.0001571002, -4.936312e-05, 5.441672e-05, 0.0001278198, 0.0001708205", \
                        "-0.0004423879, -0.0004048198, -0.0003352082, -0.0002233994, -8.250297e-05, 4.348016e-05, 0.000124101", \
                        "-0.0005467426, -0.0005234914, -0.0004780623, -0.0003971429, -0.0002677381, -0.0001072025, 3.297438e-05");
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
