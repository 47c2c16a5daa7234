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
            capacitance : 0.003565147;
            rise_capacitance : 0.003565147;
            fall_capacitance : 0.003563205;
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
        cell_leakage_power : 0.01377105;
        leakage_power () {
            when : "!CLK&!D&!RESET_B&!Q";
            value : 0.01334325;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&!Q";
            value : 0.01334845;
        }
        leakage_power () {
            when : "!CLK&!D&RESET_B&Q";
            value : 0.01408135;
        }
        leakage_power () {
            when : "!CLK&D&!RESET_B&!Q";
            value : 0.01448274;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&!Q";
            value : 0.01392439;
        }
        leakage_power () {
            when : "!CLK&D&RESET_B&Q";
            value : 0.0135175;
        }
        leakage_power () {
            when : "CLK&!D&!RESET_B&!Q";
            value : 0.01070541;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&!Q";
            value : 0.01071041;
        }
        leakage_power () {
            when : "CLK&!D&RESET_B&Q";
            value : 0.0120125;
        }
        leakage_power () {
            when : "CLK&D&!RESET_B&!Q";
            value : 0.01631812;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&!Q";
            value : 0.01632312;
        }
        leakage_power () {
            when : "CLK&D&RESET_B&Q";
            value : 0.01648533;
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
            capacitance : 0.004104175;
            rise_capacitance : 0.003812346;
            fall_capacitance : 0.004104175;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.1787109, 0.2236328, 0.3779297");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.2294922, 0.2617188, 0.3798828");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00235529;
            rise_capacitance : 0.00235529;
            fall_capacitance : 0.002354393;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.07568359, 0.04345703, 0.01708984", \
                        "0.1152344, 0.08227539, 0.05517578", \
                        "0.1584473, 0.123291, 0.09472656");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.06616211, 0.02441406, -0.02026367", \
                        "0.1123047, 0.0690918, 0.02441406", \
                        "0.1774902, 0.1335449, 0.08740234");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.03491211, -0.0078125, 0.01635742", \
                        "-0.0715332, -0.04443359, -0.01879883", \
                        "-0.1088867, -0.08105469, -0.05541992");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.02148438, 0.06396484, 0.1079102", \
                        "-0.01660156, 0.02148438, 0.06469727", \
                        "-0.06640625, -0.02905273, 0.01196289");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005673273;
            rise_capacitance : 0.005416484;
            fall_capacitance : 0.005673273;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("-0.1887207, -0.2370605, -0.2883301", \
                        "-0.1689453, -0.2202148, -0.2744141", \
                        "-0.08984375, -0.144043, -0.2026367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    index_2("0.02305, 0.1225, 0.2823");
                    values("0.217041, 0.2631836, 0.3115234", \
                        "0.236084, 0.2814941, 0.3305664", \
                        "0.2814941, 0.3261719, 0.3745117");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.02305, 0.1225, 0.2823");
                    values("0.21875, 0.2685547, 0.3759766");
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
                    values("0.3186791, 0.3274299, 0.3467104, 0.3893691, 0.4891314, 0.7313916, 1.325245", \
                        "0.3263859, 0.3351334, 0.3544119, 0.3970794, 0.4968338, 0.739099, 1.332971", \
                        "0.3426592, 0.3514041, 0.3706881, 0.4133483, 0.5131089, 0.7553837, 1.349265", \
                        "0.371822, 0.3805648, 0.3998421, 0.4424942, 0.5422376, 0.7845123, 1.378444", \
                        "0.4207614, 0.4295068, 0.4487828, 0.4914204, 0.5911238, 0.8333907, 1.427422", \
                        "0.4966695, 0.505406, 0.5246741, 0.5672933, 0.6669798, 0.9092305, 1.503295", \
                        "0.6023415, 0.611083, 0.6303582, 0.6729877, 0.772678, 1.014957, 1.609048");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04291409, 0.0518449, 0.07365076, 0.1289581, 0.270815, 0.6258728, 1.500236", \
                        "0.04292354, 0.05183243, 0.07365295, 0.1289564, 0.2708051, 0.6258727, 1.500236", \
                        "0.04292848, 0.05183136, 0.07365571, 0.1289568, 0.2708162, 0.625873, 1.500236", \
                        "0.04290845, 0.05182204, 0.07365122, 0.1289544, 0.2708074, 0.6258695, 1.500235", \
                        "0.04289263, 0.05182775, 0.07362477, 0.1289029, 0.2707377, 0.6258294, 1.500233", \
                        "0.04288099, 0.05180945, 0.07359046, 0.128818, 0.2706792, 0.625682, 1.500112", \
                        "0.04289999, 0.05181495, 0.07363521, 0.1288974, 0.2706588, 0.625599, 1.499925");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.3574593, 0.3637963, 0.3769963, 0.4035291, 0.4586214, 0.5845513, 0.8904855", \
                        "0.3649799, 0.3713141, 0.3845195, 0.4110415, 0.4661359, 0.5920648, 0.8980048", \
                        "0.3813858, 0.3877268, 0.4009187, 0.4274516, 0.4825355, 0.6084577, 0.9144037", \
                        "0.4112221, 0.4175579, 0.4307511, 0.45729, 0.5123691, 0.6382782, 0.9442314", \
                        "0.4606859, 0.4670254, 0.4802269, 0.5067706, 0.5618424, 0.6877194, 0.9936701", \
                        "0.5372359, 0.5435772, 0.556788, 0.5833268, 0.6383888, 0.7642067, 1.07016", \
                        "0.6442964, 0.6506301, 0.6638433, 0.6903763, 0.7454221, 0.8711958, 1.177108");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02905381, 0.03378198, 0.04462609, 0.06960439, 0.1308288, 0.2883082, 0.685425", \
                        "0.02905353, 0.03378548, 0.04460982, 0.06962501, 0.1308516, 0.2883085, 0.685425", \
                        "0.02905452, 0.03378372, 0.04461911, 0.06960652, 0.1308162, 0.2883084, 0.6854272", \
                        "0.02905472, 0.0337817, 0.04462525, 0.06960405, 0.1308453, 0.2883094, 0.6854249", \
                        "0.02905622, 0.03378459, 0.04462921, 0.06962201, 0.1308695, 0.2883268, 0.6854343", \
                        "0.02906422, 0.03379282, 0.04462959, 0.06962813, 0.13088, 0.2883537, 0.6854817", \
                        "0.02906875, 0.03379642, 0.04463109, 0.06963031, 0.1308956, 0.2883623, 0.685509");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04271396, 0.04276268, 0.04286406, 0.04303814, 0.04324735, 0.04337537, 0.04334215", \
                        "0.04259843, 0.04264663, 0.0427519, 0.042922, 0.04313128, 0.04326011, 0.04323207", \
                        "0.04229343, 0.04234168, 0.04244211, 0.04261339, 0.04282261, 0.04295407, 0.0429294", \
                        "0.04184948, 0.04189573, 0.04199382, 0.04216186, 0.042366, 0.04249775, 0.04248673", \
                        "0.04131319, 0.04135788, 0.04145414, 0.04161667, 0.04181468, 0.041948, 0.04196671", \
                        "0.0408591, 0.04090254, 0.04099495, 0.0411515, 0.0413424, 0.04147662, 0.0415282", \
                        "0.04078429, 0.04082588, 0.04091409, 0.04106449, 0.041247, 0.04138097, 0.04145041");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04648413, 0.04656067, 0.04669043, 0.04684989, 0.04702193, 0.04721138, 0.04739075", \
                        "0.04633572, 0.04641133, 0.04653978, 0.04670588, 0.04686967, 0.04705399, 0.04723637", \
                        "0.04604045, 0.04611474, 0.04624147, 0.04640524, 0.04656925, 0.04674982, 0.04693405", \
                        "0.04569142, 0.04576482, 0.04589027, 0.04605104, 0.04621289, 0.04638517, 0.04657107", \
                        "0.04542535, 0.04549743, 0.04562012, 0.04577623, 0.04592739, 0.04607993, 0.04626093", \
                        "0.04545566, 0.045526, 0.04564595, 0.04579514, 0.04592988, 0.0460521, 0.04622089", \
                        "0.04608349, 0.04615294, 0.0462703, 0.04641239, 0.04653202, 0.04662412, 0.04676807");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1047732, 0.1109096, 0.1237958, 0.1498106, 0.2043827, 0.3321242, 0.6386997", \
                        "0.1106464, 0.1167829, 0.1296707, 0.1557053, 0.2102795, 0.3380296, 0.6445949", \
                        "0.1247661, 0.1309011, 0.1437847, 0.1698551, 0.2244721, 0.3522792, 0.6587923", \
                        "0.1561214, 0.1623544, 0.1754287, 0.2017836, 0.256685, 0.3847144, 0.691054", \
                        "0.2180275, 0.2247124, 0.2385985, 0.2659819, 0.3218597, 0.4504689, 0.7565909", \
                        "0.3223261, 0.3305101, 0.3469716, 0.3777568, 0.4368501, 0.5669516, 0.8731169", \
                        "0.4811274, 0.4922283, 0.5141623, 0.5533507, 0.6210235, 0.7552535, 1.062532");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02756299, 0.03234955, 0.04331682, 0.06853347, 0.1306863, 0.2912558, 0.686331", \
                        "0.02756414, 0.03236772, 0.04332729, 0.06851795, 0.1306858, 0.2912565, 0.6863271", \
                        "0.02765937, 0.03245735, 0.04339099, 0.06856447, 0.1307085, 0.2912574, 0.6862747", \
                        "0.02848674, 0.0332626, 0.04413149, 0.06916703, 0.1311095, 0.2912899, 0.6860804", \
                        "0.03193369, 0.0366127, 0.04727116, 0.07173624, 0.1328042, 0.2917723, 0.6858336", \
                        "0.04162577, 0.04644807, 0.05698573, 0.08051894, 0.1390023, 0.2942221, 0.6862467", \
                        "0.06006183, 0.06610536, 0.0783536, 0.1022118, 0.1560812, 0.3024722, 0.6886423");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04935322, 0.04943358, 0.04955182, 0.0496702, 0.04976929, 0.04983349, 0.04988836", \
                        "0.04913259, 0.04921272, 0.04933286, 0.04945608, 0.04955204, 0.04961683, 0.04967073", \
                        "0.04883184, 0.04890676, 0.04902609, 0.04915707, 0.04926332, 0.0493331, 0.04938707", \
                        "0.04851512, 0.04857998, 0.04869085, 0.04883565, 0.04896686, 0.04905367, 0.04911428", \
                        "0.04823944, 0.04829042, 0.04838653, 0.04853768, 0.04870177, 0.04882231, 0.04889976", \
                        "0.04814147, 0.04817294, 0.04823972, 0.04836996, 0.048546, 0.04870188, 0.04880604", \
                        "0.04881491, 0.04882106, 0.04884578, 0.04892168, 0.04906558, 0.04922777, 0.04935071");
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
