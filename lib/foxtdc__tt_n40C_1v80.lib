/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_n40C_1v80") {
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
    nom_temperature : -40;
    operating_conditions ("tt_n40C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : -40;
    }
    default_operating_conditions : "tt_n40C_1v80";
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
        values("0, 0.0003282759, 0.0008937931, 0.001707586, 0.003144828, 0.004515862, 0.00592, 0.007404138, 0.009026207, 0.01082207, 0.01314483, 0.0172, 0.0221269, 0.02683586, 0.03296828", \
            "0, 0.0007566759, 0.002060193, 0.003935986, 0.007248828, 0.01040906, 0.0136456, 0.01706654, 0.02080541, 0.02494487, 0.03029883, 0.039646, 0.0510025, 0.06185666, 0.07599188", \
            "0, 0.00174413, 0.004748723, 0.009072406, 0.01670847, 0.02399278, 0.03145296, 0.03933818, 0.04795624, 0.05749765, 0.06983847, 0.0913836, 0.1175602, 0.1425789, 0.1751604", \
            "0, 0.004021379, 0.01094897, 0.02091793, 0.03852414, 0.05531931, 0.07252, 0.09070069, 0.110571, 0.1325703, 0.1610241, 0.2107, 0.2710545, 0.3287393, 0.4038614", \
            "0, 0.009267228, 0.02523178, 0.04820516, 0.08877848, 0.1274828, 0.1671216, 0.2090188, 0.2548098, 0.305507, 0.3710785, 0.485556, 0.6246423, 0.7575764, 0.9306944", \
            "0, 0.02136091, 0.05815912, 0.1111126, 0.2046339, 0.2938471, 0.3852144, 0.4817873, 0.5873353, 0.704192, 0.8553339, 1.119204, 1.439797, 1.74621, 2.145246", \
            "0, 0.04924138, 0.134069, 0.2561379, 0.4717241, 0.6773793, 0.888, 1.110621, 1.353931, 1.62331, 1.971724, 2.58, 3.319034, 4.025379, 4.945241");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005043961, 0.001369736, 0.002609903, 0.0046969, 0.006529385, 0.00825081, 0.009912078, 0.01151319, 0.01308191, 0.0146969, 0.0167515, 0.01854697, 0.02100416, 0.02797779", \
            "0, 0.001162633, 0.003157242, 0.006015826, 0.01082635, 0.01505023, 0.01901812, 0.02284734, 0.0265379, 0.03015379, 0.03387635, 0.03861222, 0.04275076, 0.0484146, 0.0644888", \
            "0, 0.002679857, 0.007277409, 0.01386641, 0.02495463, 0.03469062, 0.04383655, 0.05266287, 0.06116957, 0.06950417, 0.07808463, 0.08900074, 0.09854005, 0.1115951, 0.148646", \
            "0, 0.006178852, 0.01677927, 0.03197131, 0.05753702, 0.07998496, 0.1010724, 0.121423, 0.1410366, 0.1602534, 0.180037, 0.2052059, 0.2272004, 0.257301, 0.3427279", \
            "0, 0.0142391, 0.03866765, 0.07367756, 0.1325935, 0.1843245, 0.2329204, 0.279818, 0.3250173, 0.3693022, 0.4148935, 0.472895, 0.5235809, 0.5929476, 0.789813", \
            "0, 0.03282106, 0.08912874, 0.1698264, 0.3056273, 0.4248671, 0.5368802, 0.6449789, 0.7491632, 0.8512397, 0.9563273, 1.09002, 1.206851, 1.366741, 1.820515", \
            "0, 0.07565942, 0.2054604, 0.3914854, 0.7045349, 0.9794077, 1.237621, 1.486812, 1.726978, 1.962286, 2.204535, 2.512726, 2.782045, 3.150625, 4.196668");
    }
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.004134462;
        leakage_power () {
            when : "!A";
            value : 0.004090078;
        }
        leakage_power () {
            when : "A";
            value : 0.004178845;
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
            capacitance : 0.00326943;
            rise_capacitance : 0.00326943;
            fall_capacitance : 0.003197218;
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
                    values("0.04981321, 0.05383829, 0.0647239, 0.09429823, 0.1758466, 0.4038843, 1.045569", \
                        "0.05662691, 0.06063477, 0.07148651, 0.1010626, 0.1826817, 0.410789, 1.052492", \
                        "0.06823524, 0.07225783, 0.08309446, 0.1126508, 0.1943654, 0.4225963, 1.064359", \
                        "0.08670398, 0.09080843, 0.101674, 0.1311353, 0.2129142, 0.4413478, 1.08321", \
                        "0.113472, 0.1179062, 0.1291129, 0.1585081, 0.2401386, 0.4687436, 1.110792", \
                        "0.1456945, 0.1512369, 0.1640061, 0.1939887, 0.2752288, 0.5037497, 1.146009", \
                        "0.1708354, 0.1784436, 0.1955403, 0.2300059, 0.3113557, 0.539419, 1.181628");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01983694, 0.02485801, 0.03937689, 0.08113177, 0.1992671, 0.5323292, 1.470639", \
                        "0.0200278, 0.02501656, 0.03945485, 0.0811169, 0.1992743, 0.5323271, 1.470639", \
                        "0.02054794, 0.02545516, 0.03972727, 0.08125413, 0.1993137, 0.53233, 1.470636", \
                        "0.02190858, 0.02657187, 0.04041992, 0.08153451, 0.1994998, 0.5323919, 1.470639", \
                        "0.02550821, 0.02968817, 0.04239475, 0.08219168, 0.1997305, 0.532614, 1.470706", \
                        "0.03391349, 0.03766952, 0.04860827, 0.0847238, 0.2001778, 0.5329148, 1.470948", \
                        "0.04964916, 0.05400979, 0.06454846, 0.09492858, 0.2024791, 0.5335239, 1.471315");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.06174065, 0.06473981, 0.07193004, 0.08821445, 0.1270078, 0.2309028, 0.5226117", \
                        "0.06737662, 0.07036898, 0.07755647, 0.09385304, 0.1326694, 0.2365803, 0.528298", \
                        "0.08084462, 0.08385861, 0.09110784, 0.1075145, 0.1464195, 0.2503551, 0.5420905", \
                        "0.1087175, 0.1118758, 0.1194017, 0.1362678, 0.1755542, 0.2796393, 0.5713969", \
                        "0.1573589, 0.161132, 0.1698219, 0.1882569, 0.2288965, 0.3334072, 0.6252378", \
                        "0.2326049, 0.2377051, 0.2491485, 0.2718596, 0.3163394, 0.4220034, 0.7141041", \
                        "0.344885, 0.3518656, 0.3675866, 0.3983065, 0.4532769, 0.5635832, 0.8553891");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01472071, 0.01700734, 0.02304549, 0.03891394, 0.08374227, 0.215421, 0.5914193", \
                        "0.01473856, 0.01702699, 0.02306286, 0.03892598, 0.08373356, 0.2154224, 0.5914159", \
                        "0.01507809, 0.01735861, 0.0233715, 0.03914641, 0.08381822, 0.2154328, 0.5914161", \
                        "0.01646991, 0.01872091, 0.02459789, 0.04015127, 0.08438686, 0.2155822, 0.5914211", \
                        "0.02119355, 0.02345379, 0.0292144, 0.04402227, 0.08667462, 0.2162921, 0.5915608", \
                        "0.03095594, 0.03372967, 0.04010591, 0.05441163, 0.09351465, 0.2186849, 0.5923911", \
                        "0.04638967, 0.05003992, 0.05837256, 0.07551488, 0.1122312, 0.2259956, 0.5941418");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.009200044, 0.009314059, 0.009559242, 0.009922056, 0.01020239, 0.01019659, 0.009337168", \
                        "0.008990273, 0.009093635, 0.009315893, 0.009684451, 0.01001902, 0.01005874, 0.009249224", \
                        "0.00868167, 0.008766884, 0.008959782, 0.009294576, 0.009680375, 0.009823754, 0.009102493", \
                        "0.008343772, 0.008410616, 0.008563817, 0.00886519, 0.009254696, 0.009520681, 0.008999925", \
                        "0.008135759, 0.008180159, 0.008288076, 0.008522127, 0.008889935, 0.009246691, 0.00907504", \
                        "0.00827655, 0.008298197, 0.008356293, 0.008510324, 0.008812178, 0.009193028, 0.00938862", \
                        "0.009522208, 0.009517173, 0.009524752, 0.009584672, 0.009782359, 0.01011809, 0.01046323");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01962949, 0.01977633, 0.02003893, 0.02031659, 0.0204704, 0.02053245, 0.02055478", \
                        "0.01936352, 0.0195012, 0.01976026, 0.02004709, 0.02021571, 0.02028603, 0.02031396", \
                        "0.01907608, 0.01919969, 0.0194473, 0.01975557, 0.01996812, 0.02006388, 0.02010664", \
                        "0.01883834, 0.01894474, 0.01916787, 0.01949906, 0.01978382, 0.01993988, 0.02001438", \
                        "0.0188421, 0.01892332, 0.01911043, 0.01943384, 0.01978707, 0.02002251, 0.02014206", \
                        "0.01944705, 0.01949849, 0.01962982, 0.01990669, 0.02028956, 0.02060887, 0.02078273", \
                        "0.02151313, 0.02151548, 0.02157366, 0.02176745, 0.02212069, 0.02249524, 0.02273866");
                }
            }
        }
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.01513635;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.01470856;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.01471376;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 0.01544656;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 0.01584805;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 0.01528969;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 0.01488281;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 0.01207072;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.01207572;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 0.01337781;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 0.01768343;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 0.01768843;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 0.01785063;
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
            capacitance : 0.00471391;
            rise_capacitance : 0.004712907;
            fall_capacitance : 0.00471391;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1503906, 0.1816406, 0.3320312");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2177734, 0.2363281, 0.3535156");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002072929;
            rise_capacitance : 0.002072929;
            fall_capacitance : 0.002030606;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1049805, 0.07055664, 0.05078125", \
                        "0.1445312, 0.1101074, 0.08886719", \
                        "0.1870117, 0.1525879, 0.1298828");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1196289, 0.0793457, 0.04785156", \
                        "0.1657715, 0.1262207, 0.09326172", \
                        "0.230957, 0.1914062, 0.1577148");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.04223633, -0.0246582, -0.01147461", \
                        "-0.07885742, -0.06054688, -0.04663086", \
                        "-0.1162109, -0.09716797, -0.08251953");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.01000977, 0.01782227, 0.04711914", \
                        "-0.05102539, -0.02319336, 0.004638672", \
                        "-0.1022949, -0.07446289, -0.04882812");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005635418;
            rise_capacitance : 0.005635418;
            fall_capacitance : 0.00545764;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1550293, -0.1931152, -0.2297363", \
                        "-0.1271973, -0.1682129, -0.2077637", \
                        "-0.04296875, -0.08764648, -0.130127");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.1862793, 0.2207031, 0.255127", \
                        "0.2045898, 0.2390137, 0.2734375", \
                        "0.25, 0.2844238, 0.3181152");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2177734, 0.2675781, 0.375");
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
                    values("0.2791454, 0.2878918, 0.3071716, 0.3498204, 0.449567, 0.6917727, 1.285563", \
                        "0.2866153, 0.2953613, 0.3146426, 0.3572906, 0.4570426, 0.6992594, 1.293055", \
                        "0.3000741, 0.3088201, 0.3280967, 0.3707472, 0.4704979, 0.7127258, 1.30654", \
                        "0.3226348, 0.33138, 0.3506505, 0.3933025, 0.4930259, 0.7352542, 1.329126", \
                        "0.3582877, 0.367026, 0.3862843, 0.4288941, 0.5285719, 0.7707982, 1.364782", \
                        "0.4086686, 0.4174035, 0.4366565, 0.479262, 0.5789187, 0.8211453, 1.415166", \
                        "0.4672866, 0.4760244, 0.4952876, 0.537898, 0.6375883, 0.8798314, 1.47388");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04291062, 0.05182419, 0.0736357, 0.1289111, 0.2707882, 0.6258743, 1.500237", \
                        "0.04291125, 0.05182201, 0.0736245, 0.1289103, 0.2707846, 0.6258755, 1.500236", \
                        "0.04292718, 0.05182307, 0.07363954, 0.1289195, 0.2707873, 0.6258754, 1.500236", \
                        "0.04290049, 0.0518352, 0.07362928, 0.1288878, 0.2707903, 0.6258731, 1.500236", \
                        "0.04286391, 0.05178127, 0.07355337, 0.1288317, 0.2706737, 0.6258139, 1.500235", \
                        "0.04287754, 0.05177919, 0.07354311, 0.1287837, 0.2705993, 0.6256429, 1.500084", \
                        "0.04287822, 0.05177183, 0.07357661, 0.1288055, 0.2706083, 0.6255685, 1.499883");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.2932126, 0.2995291, 0.3127453, 0.3392809, 0.3944045, 0.5203496, 0.8262793", \
                        "0.3003892, 0.3067238, 0.3199187, 0.3464553, 0.401577, 0.5275185, 0.8334593", \
                        "0.3140198, 0.3203543, 0.3335446, 0.3600816, 0.415195, 0.5411307, 0.8470785", \
                        "0.3371931, 0.34351, 0.3567359, 0.3832654, 0.4383687, 0.5642835, 0.8702333", \
                        "0.3730404, 0.3793789, 0.3925839, 0.4191249, 0.4742081, 0.600093, 0.9060451", \
                        "0.4234763, 0.4298072, 0.4430346, 0.4695668, 0.5246203, 0.6504458, 0.9564013", \
                        "0.4824846, 0.4888114, 0.5020208, 0.5285349, 0.5835752, 0.7093365, 1.015263");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02902721, 0.03375012, 0.04460942, 0.06959655, 0.1308083, 0.2882865, 0.6854221", \
                        "0.02902765, 0.03376098, 0.04460929, 0.06959743, 0.1308084, 0.2882752, 0.6854203", \
                        "0.02902668, 0.03376111, 0.0446093, 0.069582, 0.1308077, 0.2882874, 0.6854208", \
                        "0.02902472, 0.03374561, 0.04458593, 0.06959905, 0.1308082, 0.2882806, 0.685426", \
                        "0.02903407, 0.03376736, 0.044615, 0.0695889, 0.1308391, 0.2883149, 0.6854365", \
                        "0.02903277, 0.0337711, 0.04459505, 0.06960309, 0.1308682, 0.2883498, 0.6854896", \
                        "0.02903989, 0.03377425, 0.04460589, 0.06959133, 0.1308503, 0.2883555, 0.6855247");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04509442, 0.0451424, 0.04524337, 0.04541773, 0.04562732, 0.04574186, 0.04569705", \
                        "0.0448277, 0.04487663, 0.0449766, 0.04514983, 0.04536058, 0.04547755, 0.04543497", \
                        "0.04438761, 0.04443469, 0.04453427, 0.04470649, 0.04491655, 0.04503487, 0.04499698", \
                        "0.04378653, 0.04383266, 0.04392987, 0.04409785, 0.04430201, 0.04442198, 0.04439969", \
                        "0.04315226, 0.04319775, 0.04328984, 0.04345422, 0.04365034, 0.04377643, 0.0437854", \
                        "0.04276111, 0.04280444, 0.04289589, 0.0430548, 0.0432461, 0.04337683, 0.04342228", \
                        "0.04322811, 0.04327034, 0.04335697, 0.04351143, 0.04369712, 0.04382842, 0.04389301");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04832125, 0.04839569, 0.04852432, 0.04869099, 0.04887568, 0.04906457, 0.04922223", \
                        "0.04801467, 0.04808828, 0.04821601, 0.04837866, 0.04856037, 0.04875027, 0.04891525", \
                        "0.04756476, 0.04764054, 0.04776544, 0.04792799, 0.04810387, 0.0482902, 0.04845614", \
                        "0.04703865, 0.04711106, 0.04723662, 0.0473983, 0.04756626, 0.04774236, 0.04791074", \
                        "0.0466473, 0.0467188, 0.04684151, 0.04699911, 0.04715351, 0.04730717, 0.04747078", \
                        "0.04670005, 0.04677084, 0.04689108, 0.04704021, 0.04717427, 0.04729296, 0.0474451", \
                        "0.04782343, 0.0478927, 0.04800968, 0.04815095, 0.04826785, 0.04835445, 0.04848302");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1050014, 0.1111187, 0.1240087, 0.1500154, 0.2045559, 0.3322181, 0.6387704", \
                        "0.1108682, 0.1170202, 0.1299082, 0.1559257, 0.2104738, 0.3381422, 0.6446855", \
                        "0.1249827, 0.1311088, 0.1440146, 0.1700797, 0.2246687, 0.3523974, 0.6588815", \
                        "0.156311, 0.1625563, 0.1756246, 0.2019795, 0.2568555, 0.3848006, 0.6911229", \
                        "0.2182092, 0.2248948, 0.2387811, 0.2661625, 0.3220078, 0.4505261, 0.7566453", \
                        "0.3225206, 0.3306945, 0.34715, 0.3779433, 0.4370058, 0.5670078, 0.8731766", \
                        "0.4812995, 0.4924032, 0.5143409, 0.5535339, 0.6211888, 0.7553067, 1.062573");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02757527, 0.03235984, 0.04332258, 0.06850575, 0.1305681, 0.2911215, 0.6863027", \
                        "0.02758279, 0.03238561, 0.04332277, 0.06850725, 0.1305697, 0.2911213, 0.6862897", \
                        "0.02765492, 0.03243331, 0.04338949, 0.06852974, 0.1306022, 0.291115, 0.6862341", \
                        "0.02849603, 0.03327728, 0.04415865, 0.06916075, 0.1309905, 0.2911567, 0.6860417", \
                        "0.03192272, 0.03662779, 0.04727152, 0.07171895, 0.13269, 0.291664, 0.6858078", \
                        "0.04159781, 0.04644294, 0.05698292, 0.08049957, 0.1388858, 0.2941073, 0.6862286", \
                        "0.06005874, 0.06608365, 0.07832971, 0.1021961, 0.1559742, 0.302311, 0.6886176");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04940602, 0.04948906, 0.0496004, 0.04972415, 0.04982278, 0.04988425, 0.04994163", \
                        "0.04919964, 0.04928031, 0.04939878, 0.04952229, 0.04961855, 0.0496839, 0.0497403", \
                        "0.04891093, 0.04898545, 0.04910409, 0.04923442, 0.04934113, 0.04941122, 0.04946594", \
                        "0.04858284, 0.04864887, 0.04876101, 0.04890546, 0.04903625, 0.04912216, 0.04918449", \
                        "0.04829125, 0.0483428, 0.04843972, 0.04859121, 0.04875542, 0.04887538, 0.04895457", \
                        "0.04817971, 0.04821254, 0.04827978, 0.04841085, 0.04858791, 0.04874405, 0.04884804", \
                        "0.04884085, 0.04884776, 0.04887366, 0.04895091, 0.04909598, 0.04925866, 0.0493818");
                }
            }
        }
    }
    cell ("foxtdc__th2oh_1") {
        area : 44.3904;
        driver_waveform_rise : "foxtdc_tap_rise";
        driver_waveform_fall : "foxtdc_tap_fall";
        cell_leakage_power : 0.002661334;
        leakage_power () {
            when : "!T&!TN";
            value : 3.499701e-05;
        }
        leakage_power () {
            when : "!T&TN";
            value : 0.00270305;
        }
        leakage_power () {
            when : "T&!TN";
            value : 0.002642286;
        }
        leakage_power () {
            when : "T&TN";
            value : 0.005265001;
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
            capacitance : 0.00289655;
            rise_capacitance : 0.00289655;
            fall_capacitance : 0.002757099;
            max_transition : 1.5;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00247457;
            rise_capacitance : 0.00247457;
            fall_capacitance : 0.002281563;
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
                    values("0.1146064, 0.1269828, 0.1537793, 0.2115023, 0.3364938, 0.6087987, 1.203898", \
                        "0.1213372, 0.1337129, 0.1605076, 0.2183156, 0.343457, 0.6158761, 1.211018", \
                        "0.1329993, 0.1453321, 0.1720949, 0.2299493, 0.355301, 0.6279342, 1.223198", \
                        "0.151916, 0.1641945, 0.1908855, 0.2487161, 0.3742161, 0.647132, 1.242644", \
                        "0.1804159, 0.1926233, 0.21922, 0.2769462, 0.4024586, 0.6756293, 1.271462", \
                        "0.2176913, 0.2298676, 0.2563798, 0.3139589, 0.4393574, 0.712623, 1.308766", \
                        "0.2526857, 0.265077, 0.2916555, 0.349071, 0.4742323, 0.7473664, 1.343661");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07498718, 0.09097428, 0.1260089, 0.2025032, 0.3698932, 0.7362015, 1.537701", \
                        "0.07499428, 0.09100641, 0.1259868, 0.2024959, 0.3699015, 0.7362007, 1.537701", \
                        "0.07507613, 0.09106451, 0.1260608, 0.2025184, 0.3698994, 0.7362007, 1.537699", \
                        "0.07517228, 0.09112224, 0.1261162, 0.202582, 0.369952, 0.73621, 1.537701", \
                        "0.0753716, 0.09126414, 0.1262415, 0.2026863, 0.3700473, 0.7362804, 1.537719", \
                        "0.07607696, 0.0917766, 0.126481, 0.202807, 0.3701495, 0.7363986, 1.537816", \
                        "0.07941298, 0.09443096, 0.1280346, 0.2033229, 0.3702946, 0.7365317, 1.537955");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09832233, 0.1020876, 0.1097661, 0.1250907, 0.1559661, 0.2207249, 0.3610293", \
                        "0.1045852, 0.1083519, 0.116029, 0.1313585, 0.1622415, 0.2269982, 0.367306", \
                        "0.1204342, 0.1242045, 0.1319071, 0.1472556, 0.1781492, 0.2429096, 0.3832205", \
                        "0.1555395, 0.15937, 0.1671689, 0.1826685, 0.2137359, 0.2785974, 0.418909", \
                        "0.225947, 0.2299767, 0.2381261, 0.2540966, 0.285591, 0.3506965, 0.4911229", \
                        "0.3546434, 0.3592445, 0.3683284, 0.3856167, 0.4184899, 0.4843509, 0.6250155", \
                        "0.5807584, 0.58667, 0.5981382, 0.6189844, 0.6555619, 0.7235473, 0.8643438");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02758791, 0.03123547, 0.0389548, 0.05543009, 0.09167609, 0.1731566, 0.3549602", \
                        "0.02759544, 0.03123929, 0.0389568, 0.05543286, 0.09171187, 0.1731725, 0.354958", \
                        "0.02766919, 0.0313097, 0.03901382, 0.05547294, 0.09169095, 0.1731836, 0.3549547", \
                        "0.02825352, 0.03186947, 0.03955708, 0.05596872, 0.0920868, 0.1733335, 0.3549671", \
                        "0.03045571, 0.03404817, 0.04164206, 0.05780653, 0.09339329, 0.1740175, 0.3552387", \
                        "0.03682947, 0.04041144, 0.04786942, 0.06341576, 0.09757234, 0.1763108, 0.3562182", \
                        "0.05056105, 0.05469397, 0.06260461, 0.07779729, 0.1091184, 0.1825105, 0.3584563");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.007926108, 0.007967975, 0.007938759, 0.00809867, 0.008081582, 0.008029346, 0.007169163", \
                        "0.007807673, 0.007848166, 0.007913323, 0.007994434, 0.008051528, 0.00810258, 0.008136734", \
                        "0.007616924, 0.007652275, 0.007712966, 0.007803682, 0.007894721, 0.007928868, 0.00771131", \
                        "0.007382054, 0.007412333, 0.007468154, 0.007552196, 0.007655373, 0.007741326, 0.007658453", \
                        "0.007175975, 0.007200271, 0.007245647, 0.007320146, 0.007420479, 0.00752512, 0.007560683", \
                        "0.007062594, 0.007081872, 0.007118472, 0.007178475, 0.007268458, 0.007378759, 0.00747943", \
                        "0.007105421, 0.007120696, 0.007149718, 0.007197253, 0.007271163, 0.007371734, 0.007483619");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01491894, 0.01494951, 0.01499398, 0.01504208, 0.01509454, 0.01514128, 0.01518238", \
                        "0.01475263, 0.01478354, 0.01482712, 0.01487885, 0.01493014, 0.01497657, 0.01502056", \
                        "0.01457646, 0.01460885, 0.01465695, 0.01471354, 0.01476744, 0.01481863, 0.01486264", \
                        "0.01441078, 0.01444576, 0.01449939, 0.01456653, 0.01463428, 0.0146923, 0.0147422", \
                        "0.0142597, 0.01429619, 0.01435615, 0.01443679, 0.01452256, 0.01459877, 0.01466082", \
                        "0.0141682, 0.01420196, 0.01425968, 0.01434691, 0.01445248, 0.0145518, 0.01463107", \
                        "0.01422334, 0.01424933, 0.01429727, 0.01437864, 0.01448989, 0.01460958, 0.01471051");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07217656, 0.08466742, 0.1115356, 0.1692672, 0.2942775, 0.5666432, 1.161807", \
                        "0.07659065, 0.08911508, 0.1161387, 0.1742678, 0.2998079, 0.5726234, 1.168069", \
                        "0.09029281, 0.1026797, 0.129506, 0.1876277, 0.3135491, 0.5869599, 1.182906", \
                        "0.1221145, 0.1352691, 0.1629181, 0.2217132, 0.3473693, 0.6210671, 1.217623", \
                        "0.1860305, 0.202101, 0.2344876, 0.2981383, 0.4279534, 0.7020152, 1.298693", \
                        "0.3004942, 0.3241252, 0.3698231, 0.4523252, 0.6005656, 0.8882647, 1.488325", \
                        "0.5010279, 0.5387307, 0.6095789, 0.7322336, 0.9373763, 1.279608, 1.916285");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07494503, 0.09095472, 0.1259973, 0.2025057, 0.3698999, 0.7362011, 1.5377", \
                        "0.07487117, 0.09093885, 0.126013, 0.2024934, 0.3698944, 0.736197, 1.537701", \
                        "0.07587893, 0.09169222, 0.1263683, 0.2024798, 0.3698958, 0.7361976, 1.5377", \
                        "0.08238378, 0.09769125, 0.1311026, 0.2050548, 0.3704274, 0.7361981, 1.5377", \
                        "0.1050708, 0.1195369, 0.1511452, 0.2207498, 0.3796267, 0.7387808, 1.537699", \
                        "0.1562687, 0.1729666, 0.2062159, 0.2745723, 0.4226929, 0.7647289, 1.545835", \
                        "0.2555268, 0.2780295, 0.320734, 0.4019468, 0.5540433, 0.8742262, 1.613583");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02376027, 0.02666972, 0.03289959, 0.04636427, 0.07565648, 0.1396529, 0.2796078", \
                        "0.02975953, 0.03316057, 0.04011974, 0.05424231, 0.08362397, 0.1476316, 0.2875969", \
                        "0.03935923, 0.04370919, 0.0522646, 0.06874522, 0.1010742, 0.1658797, 0.305805", \
                        "0.0534845, 0.05952035, 0.07112392, 0.09253757, 0.131422, 0.2045733, 0.3478502", \
                        "0.07191268, 0.08096006, 0.0980593, 0.1285611, 0.1804486, 0.2707925, 0.4343341", \
                        "0.0902671, 0.1044305, 0.131032, 0.1775879, 0.2534226, 0.3760152, 0.5812656", \
                        "0.09045116, 0.1138125, 0.1571657, 0.2309164, 0.3488584, 0.5303084, 0.812666");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01646778, 0.01996096, 0.02771685, 0.04496872, 0.08310342, 0.1664343, 0.3489176", \
                        "0.01893519, 0.02247493, 0.03010854, 0.04652014, 0.08346604, 0.1664454, 0.3489152", \
                        "0.02429926, 0.02804524, 0.03620649, 0.05321693, 0.08883734, 0.1683335, 0.3489118", \
                        "0.03511853, 0.03941915, 0.04876273, 0.06724753, 0.105007, 0.1828893, 0.3549233", \
                        "0.05617791, 0.06184742, 0.07342115, 0.0950445, 0.1376381, 0.2202507, 0.3911658", \
                        "0.09534509, 0.1036612, 0.1196, 0.148197, 0.2001233, 0.2947393, 0.4768451", \
                        "0.1682464, 0.1810209, 0.2046098, 0.2462251, 0.3165654, 0.4360348, 0.6463786");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.00879309, 0.008840394, 0.008913387, 0.008992345, 0.009053653, 0.009091157, 0.009112851", \
                        "0.008603899, 0.008656393, 0.008744929, 0.008855659, 0.008964545, 0.009041584, 0.00908737", \
                        "0.008441756, 0.00848375, 0.008557158, 0.008671352, 0.008815479, 0.008945983, 0.009035021", \
                        "0.008330963, 0.008359312, 0.008411817, 0.008497857, 0.008627357, 0.00878726, 0.008930438", \
                        "0.0082678, 0.008284807, 0.008317386, 0.00837436, 0.008465442, 0.008600836, 0.008768569", \
                        "0.008269459, 0.008275115, 0.00828708, 0.008314501, 0.0083667, 0.008454361, 0.008587332", \
                        "0.008398304, 0.008389072, 0.008375489, 0.008363092, 0.008363044, 0.008391469, 0.008461978");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-8.357097e-05, -5.455123e-05, -2.989769e-05, -2.71493e-05, -1.087502e-05, 6.341729e-06, -0.0005752815", \
                        "-0.0001555141, -0.000107815, -4.954032e-05, 1.119401e-05, 5.184981e-05, 7.541911e-05, 9.332226e-05", \
                        "-0.0003306788, -0.0002580476, -0.0001547528, -4.674322e-05, 3.64656e-05, 8.014498e-05, -0.0003237451", \
                        "-0.0005854114, -0.0005064449, -0.0003738658, -0.0002086853, -5.482415e-05, 5.123474e-05, 4.775693e-06", \
                        "-0.0008282236, -0.0007684122, -0.0006539503, -0.0004711153, -0.0002510156, -6.459783e-05, 4.164557e-05", \
                        "-0.0009546608, -0.0009251579, -0.0008625741, -0.0007373774, -0.0005281432, -0.0002785507, -7.357447e-05", \
                        "-0.0009055991, -0.0009048498, -0.0008949949, -0.0008551119, -0.0007480485, -0.0005444835, -0.0002895592");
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
