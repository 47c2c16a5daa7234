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
