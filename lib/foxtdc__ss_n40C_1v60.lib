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
            capacitance : 0.003443343;
            rise_capacitance : 0.003443343;
            fall_capacitance : 0.003441139;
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
        cell_leakage_power : 0.002442776;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.002437284;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.002440659;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 0.002439027;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 0.002463041;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 0.002454692;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 0.002427303;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 0.001943012;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.001946965;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 0.002007106;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 0.002903888;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 0.002907796;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 0.002942535;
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
            capacitance : 0.004002392;
            rise_capacitance : 0.003715701;
            fall_capacitance : 0.004002392;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.3300781, 0.3583984, 0.4902344");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.4248047, 0.4316406, 0.5458984");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002272175;
            rise_capacitance : 0.002272175;
            fall_capacitance : 0.002262785;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1379395, 0.0859375, 0.03320312", \
                        "0.1965332, 0.1445312, 0.0925293", \
                        "0.2697754, 0.2163086, 0.1643066");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1489258, 0.08154297, 0.00390625", \
                        "0.2023926, 0.1313477, 0.05957031", \
                        "0.291748, 0.2199707, 0.1430664");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.04882812, -0.01293945, 0.03027344", \
                        "-0.1074219, -0.06640625, -0.02319336", \
                        "-0.1777344, -0.1374512, -0.08837891");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.03833008, 0.1013184, 0.1804199", \
                        "-0.01074219, 0.0456543, 0.1196289", \
                        "-0.08398438, -0.02612305, 0.04345703");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005503955;
            rise_capacitance : 0.00530026;
            fall_capacitance : 0.005503955;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.2678223, -0.3461914, -0.4399414", \
                        "-0.2744141, -0.345459, -0.434082", \
                        "-0.2370605, -0.3125, -0.4047852");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.3708496, 0.4353027, 0.5158691", \
                        "0.3920898, 0.456543, 0.5371094", \
                        "0.4477539, 0.512207, 0.5927734");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.375, 0.4345703, 0.5585938");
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
                    values("0.564878, 0.5787488, 0.6098082, 0.6801672, 0.8472615, 1.254412, 2.252635", \
                        "0.5745255, 0.5884036, 0.6194607, 0.6898137, 0.8569181, 1.264078, 2.262311", \
                        "0.5961535, 0.6100348, 0.6410946, 0.7114459, 0.8785506, 1.285718, 2.283993", \
                        "0.6407836, 0.6546679, 0.6857296, 0.7560802, 0.9231829, 1.33036, 2.328695", \
                        "0.7225425, 0.7364169, 0.7674743, 0.8378181, 1.004896, 1.412064, 2.410499", \
                        "0.8699532, 0.8838295, 0.9148672, 0.9851929, 1.152222, 1.559329, 2.55792", \
                        "1.131479, 1.145351, 1.176394, 1.246699, 1.413686, 1.820808, 2.819384");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.06764523, 0.08206199, 0.1177026, 0.2083157, 0.4395859, 1.01539, 2.431926", \
                        "0.06764179, 0.08211291, 0.1176955, 0.2083158, 0.4395895, 1.015392, 2.431926", \
                        "0.06765071, 0.08211798, 0.1176808, 0.2083219, 0.4395928, 1.015392, 2.431926", \
                        "0.06763775, 0.08213028, 0.1176924, 0.2083259, 0.4395941, 1.015392, 2.431925", \
                        "0.06769863, 0.08212863, 0.1177004, 0.2083369, 0.4395917, 1.015392, 2.431925", \
                        "0.06760957, 0.08206058, 0.1176791, 0.2082491, 0.4394697, 1.015294, 2.431906", \
                        "0.06767883, 0.08207042, 0.1176654, 0.2082052, 0.4394158, 1.015141, 2.431678");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.6234199, 0.6326533, 0.652072, 0.6914347, 0.7740751, 0.9644111, 1.427375", \
                        "0.6325724, 0.6418178, 0.661229, 0.7005907, 0.7832298, 0.973563, 1.436541", \
                        "0.6535063, 0.6627416, 0.6821635, 0.7215187, 0.804153, 0.9944795, 1.457488", \
                        "0.6980391, 0.7072716, 0.7266939, 0.7660546, 0.8486798, 1.038991, 1.502055", \
                        "0.7804687, 0.7897011, 0.8091273, 0.8484957, 0.931115, 1.121391, 1.584533", \
                        "0.9281398, 0.9373693, 0.9568004, 0.9961739, 1.078792, 1.269012, 1.732225", \
                        "1.190511, 1.199752, 1.219187, 1.258566, 1.341176, 1.53133, 1.994533");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04431559, 0.05145831, 0.067851, 0.1057424, 0.1989453, 0.4388571, 1.042468", \
                        "0.04431898, 0.05146882, 0.06785334, 0.105748, 0.1989585, 0.4388582, 1.04247", \
                        "0.04432005, 0.05145673, 0.06785245, 0.1057591, 0.1989587, 0.438857, 1.042468", \
                        "0.04432564, 0.05146027, 0.06785588, 0.1057507, 0.1989607, 0.4388586, 1.04247", \
                        "0.04432225, 0.05145323, 0.06784955, 0.1057173, 0.198958, 0.4388588, 1.042468", \
                        "0.04433079, 0.05146412, 0.06786142, 0.1057301, 0.1989712, 0.4388924, 1.042488", \
                        "0.04435553, 0.05148585, 0.06787834, 0.1057567, 0.1990035, 0.4389143, 1.042533");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03374203, 0.03381026, 0.03392076, 0.03405542, 0.03409853, 0.03361204, 0.0317918", \
                        "0.03372289, 0.03378688, 0.03389167, 0.03402545, 0.03407977, 0.03361425, 0.03181079", \
                        "0.03359703, 0.03365268, 0.0337473, 0.03387841, 0.03395548, 0.0335374, 0.03177624", \
                        "0.03338369, 0.03342857, 0.03350921, 0.03363486, 0.03374823, 0.03343762, 0.03178752", \
                        "0.03306858, 0.03310538, 0.03317527, 0.03329237, 0.03343401, 0.03331862, 0.03197016", \
                        "0.03269507, 0.03272836, 0.032794, 0.03290328, 0.03304366, 0.03310648, 0.0323929", \
                        "0.03233714, 0.03236957, 0.03243057, 0.03253214, 0.03266105, 0.0327551, 0.03266066");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.03645268, 0.03652762, 0.03664577, 0.03678466, 0.0369161, 0.03707548, 0.03725924", \
                        "0.03640893, 0.036481, 0.03659611, 0.03673277, 0.03686083, 0.03701732, 0.03720405", \
                        "0.03626209, 0.03633006, 0.03643932, 0.03657157, 0.03669805, 0.03685111, 0.03703929", \
                        "0.03605904, 0.03612059, 0.03622205, 0.03634633, 0.03646774, 0.03661523, 0.03680629", \
                        "0.03584316, 0.03589921, 0.03599093, 0.03610495, 0.03621696, 0.03635146, 0.03654076", \
                        "0.03570421, 0.0357565, 0.0358414, 0.03594286, 0.03603847, 0.03614895, 0.03632285", \
                        "0.03572458, 0.03577487, 0.03585534, 0.03594786, 0.03602717, 0.03610999, 0.03625609");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1820711, 0.1910909, 0.2100681, 0.2487407, 0.3305525, 0.5221024, 0.9879279", \
                        "0.1893322, 0.1983555, 0.2173628, 0.2560437, 0.3378532, 0.5294029, 0.9952348", \
                        "0.2062548, 0.215269, 0.2343056, 0.2730192, 0.3548564, 0.5464398, 1.012278", \
                        "0.2464101, 0.2554163, 0.2744753, 0.3132867, 0.3952114, 0.5869794, 1.052752", \
                        "0.3339121, 0.3431671, 0.3626179, 0.4020345, 0.4845793, 0.6769221, 1.142457", \
                        "0.5089784, 0.519072, 0.5400276, 0.5814349, 0.6657657, 0.8593693, 1.324784", \
                        "0.8303255, 0.8429091, 0.8681634, 0.9153691, 1.005277, 1.201116, 1.667686");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04249386, 0.04968348, 0.06617125, 0.1042473, 0.1985552, 0.4445912, 1.045654", \
                        "0.04249195, 0.04969727, 0.0661572, 0.1042678, 0.1985531, 0.4445858, 1.045651", \
                        "0.04251574, 0.04971815, 0.06617068, 0.104268, 0.1985569, 0.4445864, 1.045642", \
                        "0.04274063, 0.04992173, 0.0663444, 0.1043252, 0.1986393, 0.4445779, 1.045568", \
                        "0.04454271, 0.05166087, 0.06798988, 0.1057034, 0.1996281, 0.4447496, 1.045364", \
                        "0.05061511, 0.05776719, 0.0738329, 0.1107234, 0.203054, 0.4460098, 1.045364", \
                        "0.06720455, 0.07465279, 0.09076466, 0.126291, 0.2142164, 0.4511052, 1.046828");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0383125, 0.03838549, 0.03848841, 0.03858625, 0.03866553, 0.03872961, 0.03878599", \
                        "0.03822051, 0.03829337, 0.03839796, 0.03849654, 0.03857522, 0.03863839, 0.03869608", \
                        "0.03807914, 0.03814608, 0.03824861, 0.03835129, 0.03843177, 0.03849813, 0.03855777", \
                        "0.03789628, 0.03795503, 0.03805123, 0.03815954, 0.0382524, 0.0383292, 0.03839975", \
                        "0.0376992, 0.03774795, 0.03783302, 0.03794567, 0.03805888, 0.03816152, 0.0382612", \
                        "0.03747482, 0.0375125, 0.03758239, 0.03769014, 0.03781926, 0.0379557, 0.03811165", \
                        "0.03722917, 0.03725598, 0.03730729, 0.03739371, 0.03751818, 0.03767713, 0.037903");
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
