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
