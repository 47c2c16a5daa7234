/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */
library ("foxtdc__tt_n40C_1v80") {
    technology (cmos);
    define (foxtdc_capture_offset_rise, pin, float);
    define (foxtdc_capture_offset_fall, pin, float);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    default_max_transition : 0.75;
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
    slew_lower_threshold_pct_fall : 50;
    slew_upper_threshold_pct_rise : 50;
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
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_9x8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    power_lut_template ("energy_9x8") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_rise";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0003784957, 0.00102459, 0.001940694, 0.003567985, 0.00515188, 0.006796046, 0.008567985, 0.01052797, 0.01267117, 0.01549904, 0.02074976, 0.02562199, 0.03071842, 0.04004098", \
            "0, 0.000872054, 0.002360656, 0.00447136, 0.008220636, 0.01186993, 0.01565809, 0.01974064, 0.02425643, 0.02919437, 0.03570978, 0.04780744, 0.05903306, 0.07077524, 0.09225443", \
            "0, 0.002010569, 0.005442623, 0.01030897, 0.01895313, 0.02736679, 0.0361006, 0.04551313, 0.05592455, 0.06730924, 0.08233088, 0.1102227, 0.136104, 0.1631762, 0.2126977", \
            "0, 0.004635815, 0.01254918, 0.02376962, 0.04370068, 0.06310023, 0.08323797, 0.1049407, 0.1289465, 0.1551965, 0.1898322, 0.254143, 0.3138181, 0.3762392, 0.490422", \
            "0, 0.01068115, 0.02891393, 0.05476639, 0.1006885, 0.1453861, 0.1917844, 0.2417885, 0.2970992, 0.3575803, 0.4373828, 0.5855582, 0.7230525, 0.8668738, 1.129957", \
            "0, 0.0246325, 0.06668033, 0.1263004, 0.2322044, 0.3352844, 0.4422867, 0.5576044, 0.68516, 0.8246395, 1.008677, 1.350394, 1.667479, 1.999155, 2.605867", \
            "0, 0.05677435, 0.1536885, 0.2911041, 0.5351977, 0.7727821, 1.019407, 1.285198, 1.579195, 1.900675, 2.324855, 3.112464, 3.843298, 4.607763, 6.006148");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "foxtdc_tap_fall";
        index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0004861111, 0.001323099, 0.002503655, 0.004477339, 0.00622076, 0.007872807, 0.009477339, 0.01103801, 0.01256944, 0.01414474, 0.0161769, 0.01799708, 0.02055556, 0.03552632", \
            "0, 0.00112, 0.003048421, 0.005768421, 0.01031579, 0.01433263, 0.01813895, 0.02183579, 0.02543158, 0.02896, 0.03258947, 0.03727158, 0.04146526, 0.04736, 0.08185263", \
            "0, 0.002582222, 0.007028304, 0.01329942, 0.02378363, 0.03304468, 0.04182035, 0.05034363, 0.05863392, 0.06676889, 0.07513684, 0.0859317, 0.09560047, 0.1091911, 0.1887158", \
            "0, 0.005953889, 0.01620532, 0.03066477, 0.05483845, 0.07619187, 0.09642614, 0.1160785, 0.1351936, 0.1539506, 0.1732447, 0.1981347, 0.2204282, 0.2517644, 0.4351263", \
            "0, 0.01371806, 0.03733787, 0.07065314, 0.1263505, 0.1755499, 0.2221706, 0.2674505, 0.3114927, 0.3547097, 0.3991645, 0.4565121, 0.5078775, 0.5800778, 1.002553", \
            "0, 0.03163611, 0.08610731, 0.1629379, 0.2913852, 0.4048471, 0.5123623, 0.6167852, 0.7183538, 0.8180194, 0.9205395, 1.052793, 1.17125, 1.337756, 2.312053", \
            "0, 0.07291667, 0.1984649, 0.3755482, 0.6716009, 0.933114, 1.180921, 1.421601, 1.655702, 1.885417, 2.121711, 2.426535, 2.699561, 3.083333, 5.328947");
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
            capacitance : 0.003278506;
            rise_capacitance : 0.003278506;
            fall_capacitance : 0.003197386;
            max_transition : 0.75;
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
                cell_rise ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.05094426, 0.05496564, 0.0658359, 0.07135149, 0.09542779, 0.176977, 0.4050225, 1.046711", \
                        "0.05879515, 0.06280722, 0.07364102, 0.07914965, 0.1032083, 0.1848579, 0.4129931, 1.054709", \
                        "0.06070591, 0.06472078, 0.07556483, 0.08105653, 0.1051314, 0.1867847, 0.4149398, 1.056663", \
                        "0.067201, 0.07122422, 0.08206474, 0.08756608, 0.1116078, 0.1933228, 0.4215442, 1.0633", \
                        "0.07185209, 0.07588682, 0.08672738, 0.09220693, 0.1162588, 0.1980029, 0.4262681, 1.068045", \
                        "0.09200179, 0.09614236, 0.1070319, 0.1124978, 0.1364638, 0.2182473, 0.4467238, 1.088612", \
                        "0.1205446, 0.125122, 0.136493, 0.1420139, 0.1658935, 0.247467, 0.4760951, 1.118192", \
                        "0.1529292, 0.158834, 0.1722863, 0.1783124, 0.2027025, 0.2838618, 0.512307, 1.154594", \
                        "0.1730569, 0.1813001, 0.1997793, 0.2077025, 0.2364364, 0.3184152, 0.5463804, 1.188529");
                }
                rise_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.008696222, 0.01079333, 0.01686727, 0.02009362, 0.03467556, 0.08553379, 0.2289342, 0.6329487", \
                        "0.008879104, 0.01094616, 0.01696162, 0.02017329, 0.03469389, 0.0855312, 0.2289348, 0.6329493", \
                        "0.008945277, 0.01100771, 0.01700969, 0.02019966, 0.03472515, 0.08553482, 0.2289347, 0.6329484", \
                        "0.009193627, 0.01121762, 0.01714941, 0.02032762, 0.03477696, 0.08555988, 0.2289338, 0.6329496", \
                        "0.009420129, 0.0114065, 0.01726698, 0.02040429, 0.03483051, 0.08559673, 0.2289364, 0.632948", \
                        "0.01062065, 0.01244857, 0.01793861, 0.02094133, 0.03505017, 0.08574028, 0.2290292, 0.6329489", \
                        "0.01369997, 0.01528495, 0.02000843, 0.02266898, 0.03577922, 0.08585794, 0.2292066, 0.6330447", \
                        "0.01970049, 0.02157284, 0.02598984, 0.02817309, 0.03888215, 0.08628423, 0.2293794, 0.6332585", \
                        "0.02994072, 0.03252213, 0.03820545, 0.04063883, 0.05016228, 0.0894768, 0.2300053, 0.6335212");
                }
                cell_fall ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.06188433, 0.06489015, 0.07208171, 0.07538144, 0.08836551, 0.1271585, 0.2310502, 0.5227651", \
                        "0.0675734, 0.07057406, 0.07777923, 0.08107617, 0.0940851, 0.1328973, 0.2368034, 0.5285228", \
                        "0.06918939, 0.07219439, 0.07939785, 0.0827014, 0.09572324, 0.134551, 0.2384585, 0.5301801", \
                        "0.0753178, 0.07833727, 0.08557685, 0.08890369, 0.101994, 0.1408981, 0.2448272, 0.5365573", \
                        "0.08042224, 0.08344674, 0.09070785, 0.09403688, 0.1071535, 0.1461282, 0.2500756, 0.5418106", \
                        "0.1076953, 0.1108481, 0.1183723, 0.1218034, 0.1352262, 0.1744981, 0.2785701, 0.570367", \
                        "0.1555249, 0.1592808, 0.1679359, 0.1717599, 0.1862893, 0.2268856, 0.3313751, 0.623184", \
                        "0.2299029, 0.2349688, 0.2462991, 0.2511876, 0.2688214, 0.3131243, 0.4187366, 0.7108211", \
                        "0.3406998, 0.3476172, 0.363199, 0.3698973, 0.393652, 0.4481753, 0.5582152, 0.8500335");
                }
                fall_transition ("delay_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.007728801, 0.008909945, 0.01195503, 0.01344165, 0.01968862, 0.04054733, 0.1023283, 0.2808252", \
                        "0.007784173, 0.008954644, 0.01200527, 0.0134784, 0.01970906, 0.04055128, 0.1023277, 0.280825", \
                        "0.007832245, 0.009004631, 0.01201998, 0.01350436, 0.01975125, 0.04056247, 0.1023301, 0.2808251", \
                        "0.007918005, 0.009095695, 0.01212902, 0.01361083, 0.01985413, 0.04063914, 0.1023384, 0.2808254", \
                        "0.007961308, 0.009143768, 0.0121923, 0.0136664, 0.01990273, 0.04069792, 0.1023578, 0.2808256", \
                        "0.008834479, 0.009974902, 0.01294817, 0.01440514, 0.02055104, 0.04103929, 0.1024692, 0.2808611", \
                        "0.01152231, 0.01278211, 0.0158266, 0.01723703, 0.02309465, 0.04280004, 0.1030542, 0.2809396", \
                        "0.01694186, 0.01857413, 0.02213719, 0.02375244, 0.02977379, 0.04786228, 0.1048223, 0.2816206", \
                        "0.02534681, 0.02745792, 0.0323274, 0.03443986, 0.04207595, 0.0608727, 0.1109274, 0.282619");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.00916995, 0.009283439, 0.009524591, 0.009618636, 0.009895239, 0.01018861, 0.01020105, 0.009304291", \
                        "0.008936338, 0.009034939, 0.009249595, 0.009336586, 0.009614945, 0.00996172, 0.0100256, 0.009192626", \
                        "0.008884025, 0.008981048, 0.009189728, 0.009275156, 0.009552327, 0.009910544, 0.01000456, 0.009219663", \
                        "0.0087188, 0.008808519, 0.008999958, 0.009081383, 0.009342712, 0.009725922, 0.009866024, 0.009134816", \
                        "0.008615184, 0.008698679, 0.008882106, 0.008958803, 0.009209914, 0.009597161, 0.009765961, 0.009069071", \
                        "0.008289466, 0.008351021, 0.008496487, 0.008558702, 0.008778168, 0.009170277, 0.009461183, 0.009012023", \
                        "0.008126349, 0.008164555, 0.008262301, 0.008307697, 0.008478631, 0.008837744, 0.009206404, 0.009134339", \
                        "0.008404096, 0.008419195, 0.008468494, 0.008492911, 0.008606282, 0.008885593, 0.009261998, 0.009516059", \
                        "0.01012344, 0.01011381, 0.01010733, 0.01011135, 0.01015319, 0.01031823, 0.01063707, 0.01099163");
                }
                fall_power ("energy_9x8") {
                    index_1("0.005, 0.01152, 0.013373, 0.020553, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001409, 0.003969, 0.0052949, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.01964042, 0.01978598, 0.02004721, 0.02013102, 0.0203247, 0.02047925, 0.02054433, 0.02056867", \
                        "0.01937096, 0.01950934, 0.01977083, 0.01985598, 0.02005883, 0.0202287, 0.02029886, 0.02032743", \
                        "0.01931977, 0.01945606, 0.01971495, 0.01980071, 0.02000632, 0.02018144, 0.02025366, 0.02028409", \
                        "0.01917601, 0.01930455, 0.01955549, 0.01964224, 0.01985632, 0.02005063, 0.02013466, 0.02017166", \
                        "0.0190866, 0.01921172, 0.01945812, 0.01954476, 0.01976524, 0.0199764, 0.02007049, 0.02011328", \
                        "0.01884301, 0.0189507, 0.01917513, 0.01925999, 0.01950488, 0.01978934, 0.01994106, 0.02001276", \
                        "0.01883309, 0.01891536, 0.01910427, 0.01918209, 0.01942721, 0.01978003, 0.02001262, 0.02012683", \
                        "0.01940499, 0.01945797, 0.01959123, 0.0196528, 0.01987041, 0.0202538, 0.02057019, 0.02073979", \
                        "0.02139201, 0.02139659, 0.02145802, 0.02149596, 0.02165465, 0.02200957, 0.0223833, 0.02262428");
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
            capacitance : 0.004724379;
            rise_capacitance : 0.004724379;
            fall_capacitance : 0.004711628;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.1523438, 0.1894531, 0.3388672");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2158203, 0.2373047, 0.3681641");
                }
            }
        }
        pin (D) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002084177;
            rise_capacitance : 0.002084177;
            fall_capacitance : 0.002029718;
            max_transition : 0.75;
            foxtdc_capture_offset_rise : 0.05487794;
            foxtdc_capture_offset_fall : 0.05512483;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.020493, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.09619141, 0.05957031, 0.04052734", \
                        "0.114502, 0.07861328, 0.05883789", \
                        "0.1972656, 0.1599121, 0.137207");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.013429, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1108398, 0.06762695, 0.03320312", \
                        "0.1188965, 0.07568359, 0.04125977", \
                        "0.2258301, 0.1826172, 0.1467285");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.020493, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.03417969, -0.01586914, -0.001953125", \
                        "-0.05249023, -0.03344727, -0.01953125", \
                        "-0.125, -0.1037598, -0.08911133");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.013429, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.003417969, 0.02880859, 0.06103516", \
                        "-0.01074219, 0.02075195, 0.05297852", \
                        "-0.09936523, -0.06933594, -0.04003906");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.005646064;
            rise_capacitance : 0.005646064;
            fall_capacitance : 0.005453275;
            max_transition : 0.75;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.1564941, -0.1989746, -0.2392578", \
                        "-0.1184082, -0.1645508, -0.2084961", \
                        "-0.01147461, -0.06347656, -0.111084");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.1884766, 0.2272949, 0.2653809", \
                        "0.2119141, 0.2507324, 0.2880859", \
                        "0.2668457, 0.3049316, 0.3415527");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_3") {
                    index_1("0.01152, 0.06124, 0.1411");
                    values("0.2177734, 0.2724609, 0.3896484");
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
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.2802947, 0.28904, 0.3083177, 0.3509633, 0.4507176, 0.6929264, 1.286713", \
                        "0.2889604, 0.2977071, 0.316986, 0.3596348, 0.4593865, 0.7016051, 1.295404", \
                        "0.3043119, 0.313059, 0.3323399, 0.3749866, 0.4747298, 0.7169575, 1.310777", \
                        "0.3293221, 0.3380601, 0.3573271, 0.3999521, 0.499681, 0.7419178, 1.335805", \
                        "0.3682891, 0.3770272, 0.3962808, 0.4388915, 0.5385667, 0.7807928, 1.374797", \
                        "0.4217144, 0.4304492, 0.4496961, 0.4923087, 0.5919932, 0.8342042, 1.428225", \
                        "0.4801732, 0.4889131, 0.5081775, 0.550789, 0.6504854, 0.8927562, 1.486833");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.02084247, 0.02471616, 0.03386662, 0.05652153, 0.1157232, 0.266718, 0.6395367", \
                        "0.02084198, 0.02471915, 0.03386883, 0.0565228, 0.1157208, 0.2667172, 0.6395371", \
                        "0.02084511, 0.02471915, 0.03386832, 0.0565229, 0.115722, 0.2667177, 0.6395372", \
                        "0.02082476, 0.02470253, 0.03385139, 0.05650538, 0.1157186, 0.2667165, 0.6395372", \
                        "0.02082847, 0.02470253, 0.03383743, 0.05648962, 0.115661, 0.2666489, 0.6395152", \
                        "0.0208207, 0.02469262, 0.03382286, 0.0564859, 0.115659, 0.2665828, 0.6393866", \
                        "0.02083176, 0.02470764, 0.03385449, 0.05649708, 0.115663, 0.2665957, 0.6393467");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.2943378, 0.3006726, 0.313867, 0.3404055, 0.3955249, 0.5214708, 0.8274101", \
                        "0.3027529, 0.309088, 0.3222767, 0.3488148, 0.403931, 0.5298754, 0.8358258", \
                        "0.3184672, 0.3248044, 0.3379991, 0.3645376, 0.4196446, 0.5455823, 0.851541", \
                        "0.3440499, 0.3503799, 0.3635885, 0.3901222, 0.4452182, 0.5711326, 0.8770933", \
                        "0.3830255, 0.3893593, 0.4025761, 0.4291176, 0.4841907, 0.6100618, 0.9160223", \
                        "0.436602, 0.4429379, 0.4561348, 0.4826633, 0.5377173, 0.6635251, 0.969488", \
                        "0.4954484, 0.5017638, 0.5149738, 0.5415014, 0.5965278, 0.7222764, 1.028194");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01560767, 0.01805572, 0.0235042, 0.03558446, 0.06385189, 0.1363122, 0.3224286", \
                        "0.01560597, 0.01805317, 0.02350393, 0.03558657, 0.06385315, 0.1363126, 0.3224289", \
                        "0.0156056, 0.01805385, 0.02350445, 0.03557802, 0.06385395, 0.136313, 0.3224288", \
                        "0.01560689, 0.01805217, 0.02350244, 0.03557146, 0.06385585, 0.1363177, 0.3224284", \
                        "0.01560386, 0.01804856, 0.02350235, 0.03558378, 0.06387456, 0.1363403, 0.3224474", \
                        "0.01560916, 0.01805636, 0.02349525, 0.03557793, 0.06389285, 0.1363539, 0.3224771", \
                        "0.01562847, 0.01805557, 0.02350814, 0.03558078, 0.06389536, 0.1363537, 0.3224805");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04504672, 0.04509706, 0.04520125, 0.04536899, 0.0455792, 0.04570165, 0.04565012", \
                        "0.04474403, 0.04479272, 0.04489377, 0.04506341, 0.04527445, 0.04539326, 0.04534886", \
                        "0.04425111, 0.04429752, 0.04439777, 0.0445681, 0.04477603, 0.04489545, 0.04486069", \
                        "0.04364035, 0.04368714, 0.04378248, 0.04394852, 0.04414999, 0.04427145, 0.04425384", \
                        "0.04302537, 0.04307007, 0.04316507, 0.04332526, 0.04352125, 0.04364887, 0.0436661", \
                        "0.04274402, 0.04278618, 0.0428765, 0.04303377, 0.04322379, 0.04335425, 0.04340498", \
                        "0.04359605, 0.04363817, 0.04372757, 0.04387826, 0.04406115, 0.04419183, 0.04425598");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.04828161, 0.04835828, 0.04848621, 0.04864941, 0.04882516, 0.04901452, 0.04917674", \
                        "0.04793423, 0.04800943, 0.04813487, 0.0482989, 0.04847452, 0.04866561, 0.04882648", \
                        "0.04745182, 0.04752569, 0.04765336, 0.04781172, 0.04798745, 0.0481709, 0.04833628", \
                        "0.04694433, 0.04701687, 0.04714287, 0.04730283, 0.04746942, 0.047642, 0.04780752", \
                        "0.04662059, 0.04669221, 0.04681491, 0.04696956, 0.04711787, 0.04726281, 0.04742112", \
                        "0.04681987, 0.04688982, 0.04700928, 0.04715668, 0.0472862, 0.04739676, 0.04754061", \
                        "0.04837805, 0.04844714, 0.04856383, 0.04870317, 0.04881631, 0.0488968, 0.04901415");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.1051211, 0.1112584, 0.1241382, 0.1501542, 0.2046951, 0.3323579, 0.6389125", \
                        "0.111173, 0.1173133, 0.1302065, 0.1562405, 0.210793, 0.3384729, 0.6450033", \
                        "0.1250648, 0.131251, 0.1441961, 0.1703092, 0.2249331, 0.3526798, 0.6591521", \
                        "0.1552679, 0.1615056, 0.1745999, 0.2009638, 0.2558766, 0.3838934, 0.6902228", \
                        "0.2158729, 0.2225633, 0.2364234, 0.2637784, 0.319598, 0.4480866, 0.7542425", \
                        "0.3186798, 0.3268217, 0.3431521, 0.3738186, 0.4327514, 0.5626921, 0.8688453", \
                        "0.4755801, 0.4865876, 0.5083174, 0.5471794, 0.6144467, 0.7483559, 1.055565");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.01463625, 0.01710322, 0.0226432, 0.03484438, 0.06333491, 0.1382954, 0.3239098", \
                        "0.01463893, 0.01710745, 0.02264399, 0.03484506, 0.06334122, 0.1383141, 0.3238893", \
                        "0.01485053, 0.01733615, 0.02282592, 0.03495879, 0.06341879, 0.1383801, 0.3238306", \
                        "0.01523951, 0.01771568, 0.02319951, 0.03532035, 0.06371584, 0.1386667, 0.3236728", \
                        "0.0173269, 0.01979717, 0.02522736, 0.03703847, 0.06493592, 0.1392454, 0.3234577", \
                        "0.02300327, 0.02564292, 0.03127056, 0.04282922, 0.06949124, 0.141402, 0.3237554", \
                        "0.03339642, 0.03686224, 0.04376635, 0.0566204, 0.0817195, 0.1475678, 0.3259031");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001228, 0.003018, 0.007416, 0.01822, 0.04477, 0.11");
                    values("0.0494173, 0.04949634, 0.0496113, 0.04973143, 0.04983064, 0.04989472, 0.04995195", \
                        "0.04921102, 0.04929182, 0.0494097, 0.04953277, 0.04963206, 0.04969638, 0.04975273", \
                        "0.04892193, 0.048997, 0.04911567, 0.04924892, 0.04935392, 0.04942512, 0.04947875", \
                        "0.04859546, 0.0486617, 0.04877095, 0.04891368, 0.04904447, 0.04912841, 0.0491894", \
                        "0.04830611, 0.04835727, 0.04845353, 0.04860248, 0.04876349, 0.0488811, 0.04895833", \
                        "0.04818485, 0.04821808, 0.04828517, 0.04841589, 0.04858953, 0.04874204, 0.04884443", \
                        "0.04880121, 0.04880881, 0.04883542, 0.04891362, 0.04905783, 0.04921767, 0.04933767");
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
            capacitance : 0.0029034;
            rise_capacitance : 0.0029034;
            fall_capacitance : 0.002755742;
            max_transition : 0.75;
        }
        pin (TN) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002488021;
            rise_capacitance : 0.002488021;
            fall_capacitance : 0.002280938;
            max_transition : 0.75;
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
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.1156909, 0.1280736, 0.1548751, 0.2126153, 0.3376287, 0.6099523, 1.205059", \
                        "0.1234797, 0.1358274, 0.1626293, 0.220464, 0.3456587, 0.6181157, 1.21328", \
                        "0.1367094, 0.1490323, 0.1757891, 0.2336442, 0.3590302, 0.6317242, 1.227035", \
                        "0.1574702, 0.1697264, 0.1964047, 0.2542172, 0.3797354, 0.6527144, 1.248289", \
                        "0.1881929, 0.2003977, 0.2269715, 0.2846752, 0.4101729, 0.6833829, 1.279288", \
                        "0.2266989, 0.2388834, 0.2653792, 0.3229248, 0.4482819, 0.7215296, 1.317738", \
                        "0.2574887, 0.2700527, 0.2967624, 0.3541751, 0.4792606, 0.7523373, 1.348622");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03218175, 0.03943321, 0.05535045, 0.09017012, 0.1663984, 0.3332413, 0.6983319", \
                        "0.03219744, 0.03943611, 0.05535296, 0.09017024, 0.1663968, 0.3332409, 0.6983316", \
                        "0.03225535, 0.03949298, 0.055399, 0.09019328, 0.1663992, 0.3332411, 0.6983316", \
                        "0.03232151, 0.03955946, 0.0554512, 0.09025044, 0.1664599, 0.3332556, 0.6983314", \
                        "0.03249919, 0.03968348, 0.05551711, 0.09029491, 0.1665159, 0.3333361, 0.6983635", \
                        "0.03336019, 0.04031503, 0.05584312, 0.09038788, 0.166569, 0.3333982, 0.6984586", \
                        "0.03696546, 0.04350621, 0.05798364, 0.09112427, 0.166678, 0.3334721, 0.6985271");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.09850295, 0.1022666, 0.1099427, 0.1252693, 0.1561519, 0.2209057, 0.3612121", \
                        "0.1049319, 0.1087062, 0.1163919, 0.1317194, 0.1626096, 0.2273671, 0.3676752", \
                        "0.1203299, 0.1241176, 0.131847, 0.1472409, 0.1781703, 0.2429381, 0.3832435", \
                        "0.1543325, 0.1581691, 0.1659622, 0.1814531, 0.2125084, 0.2773917, 0.4177588", \
                        "0.2232522, 0.2272806, 0.2354193, 0.2513841, 0.2828596, 0.3479596, 0.4883251", \
                        "0.3496808, 0.3542595, 0.3633093, 0.3805472, 0.4133729, 0.4791986, 0.6198539", \
                        "0.5720396, 0.5778983, 0.5892741, 0.6099519, 0.6463504, 0.7142213, 0.8550051");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01533698, 0.0171371, 0.02090843, 0.02875432, 0.04558122, 0.08334786, 0.1686024", \
                        "0.01532893, 0.01714145, 0.02091151, 0.02875495, 0.045579, 0.0833471, 0.1686023", \
                        "0.01551537, 0.01731328, 0.02107723, 0.02891633, 0.04569057, 0.08338849, 0.1686045", \
                        "0.01579833, 0.01759746, 0.02133602, 0.02912475, 0.04587301, 0.08353121, 0.1687023", \
                        "0.01728699, 0.0190686, 0.02278656, 0.0304701, 0.04690088, 0.08405347, 0.1687892", \
                        "0.0215021, 0.02332615, 0.02699373, 0.03435978, 0.05005046, 0.08586642, 0.1695696", \
                        "0.03012517, 0.03227232, 0.03644105, 0.04407663, 0.05853865, 0.09101398, 0.1711492");
                }
            }
            internal_power () {
                related_pin : "T";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.007908787, 0.007950782, 0.008013616, 0.00808946, 0.008058439, 0.008049786, 0.008210644", \
                        "0.007773492, 0.007813125, 0.007879488, 0.007965605, 0.008041289, 0.008088003, 0.005133201", \
                        "0.007574191, 0.007601772, 0.007659793, 0.007711104, 0.007847181, 0.007821298, 0.007956339", \
                        "0.007338206, 0.007367971, 0.007420879, 0.007503457, 0.007607046, 0.007698275, 0.007454069", \
                        "0.0071444, 0.007168538, 0.007212096, 0.00728288, 0.007382063, 0.007489478, 0.007572728", \
                        "0.007055556, 0.007073361, 0.007107863, 0.007165294, 0.007252, 0.0073613, 0.007466256", \
                        "0.007147416, 0.007161692, 0.007189654, 0.007235125, 0.007305814, 0.007403987, 0.007516554");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.01492842, 0.01495698, 0.01499956, 0.01505076, 0.01510343, 0.0151497, 0.01519086", \
                        "0.01476076, 0.01479188, 0.0148349, 0.01488646, 0.01493732, 0.01498321, 0.01502755", \
                        "0.0145892, 0.01461912, 0.01466653, 0.01472172, 0.01477541, 0.01482593, 0.01487073", \
                        "0.01442779, 0.01446064, 0.01451087, 0.014575, 0.0146402, 0.01469726, 0.01474654", \
                        "0.01428523, 0.0143182, 0.01437313, 0.01444849, 0.01452965, 0.0146036, 0.0146641", \
                        "0.01420041, 0.01423044, 0.01428285, 0.01436358, 0.01446274, 0.01455633, 0.01463288", \
                        "0.01425261, 0.01427689, 0.01432144, 0.01439711, 0.01450068, 0.01461378, 0.01470937");
                }
            }
            timing () {
                related_pin : "TN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.07238396, 0.08487275, 0.1117273, 0.1694368, 0.2944243, 0.5667729, 1.161927", \
                        "0.07693398, 0.08944922, 0.1164766, 0.1745891, 0.3001024, 0.5728871, 1.168313", \
                        "0.0900894, 0.1028136, 0.1301064, 0.1882539, 0.3141622, 0.5875365, 1.183451", \
                        "0.1209849, 0.1341632, 0.1619022, 0.2216501, 0.3486783, 0.6223482, 1.218856", \
                        "0.1835703, 0.1995292, 0.2318267, 0.2954915, 0.4261976, 0.7048057, 1.301486", \
                        "0.29607, 0.3194062, 0.364677, 0.44651, 0.5944656, 0.8831695, 1.49393", \
                        "0.4932172, 0.5304117, 0.6002991, 0.7213261, 0.9245982, 1.26542, 1.903336");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.03212298, 0.03941412, 0.05535005, 0.09016982, 0.1663972, 0.3332406, 0.698332", \
                        "0.03231301, 0.0394857, 0.05531096, 0.09016878, 0.1663987, 0.33324, 0.6983319", \
                        "0.03329382, 0.04070357, 0.05667232, 0.09073154, 0.1663925, 0.3332414, 0.6983319", \
                        "0.0379067, 0.04471904, 0.05946691, 0.0937542, 0.1690104, 0.3333774, 0.6983316", \
                        "0.05353188, 0.06010273, 0.07407554, 0.1045801, 0.1761154, 0.3409813, 0.6993578", \
                        "0.08516391, 0.09323784, 0.1097875, 0.1418551, 0.2070459, 0.3583826, 0.7178134", \
                        "0.1425268, 0.1550412, 0.1785629, 0.2196575, 0.2947558, 0.4379795, 0.7617782");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.02481706, 0.02779767, 0.03409008, 0.04756371, 0.07686973, 0.140866, 0.2808218", \
                        "0.03168557, 0.0352218, 0.04238929, 0.05675897, 0.08637885, 0.1503859, 0.2903485", \
                        "0.04210908, 0.046751, 0.05599672, 0.0734067, 0.1065882, 0.172239, 0.3121388", \
                        "0.05729431, 0.06385574, 0.07651729, 0.09940808, 0.1412565, 0.2168312, 0.3624431", \
                        "0.07644496, 0.08642677, 0.1052573, 0.1383748, 0.1947128, 0.2913575, 0.4619381", \
                        "0.09333103, 0.1091362, 0.138648, 0.1900064, 0.2732076, 0.4064628, 0.6257154", \
                        "0.08429812, 0.1104447, 0.15897, 0.2414343, 0.3720116, 0.572007, 0.8784348");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.008039809, 0.009671837, 0.01321411, 0.02113889, 0.03895868, 0.07818236, 0.1640249", \
                        "0.009977336, 0.01170062, 0.01531826, 0.02301159, 0.03974589, 0.0781853, 0.1640242", \
                        "0.01351769, 0.01554356, 0.01983922, 0.02836728, 0.04523157, 0.08122982, 0.1642067", \
                        "0.02079409, 0.02327345, 0.02828263, 0.03800733, 0.0575644, 0.09503674, 0.1731214", \
                        "0.03473552, 0.03819237, 0.04481619, 0.05688641, 0.07948661, 0.1227408, 0.2059971", \
                        "0.06050407, 0.06560844, 0.07512847, 0.09236182, 0.1217564, 0.1731661, 0.2683877", \
                        "0.1067238, 0.1151419, 0.1307531, 0.1568515, 0.1989314, 0.2682155, 0.383488");
                }
            }
            internal_power () {
                related_pin : "TN";
                rise_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("0.00879946, 0.008850015, 0.008920192, 0.008997332, 0.009055936, 0.009093136, 0.009113918", \
                        "0.008612768, 0.008665569, 0.008752482, 0.008865284, 0.008971263, 0.009045394, 0.00908932", \
                        "0.008448647, 0.008490246, 0.008565403, 0.008681547, 0.008825275, 0.008952487, 0.009039078", \
                        "0.008333898, 0.0083633, 0.008416716, 0.008504416, 0.008635711, 0.008796808, 0.008937218", \
                        "0.008268885, 0.008286373, 0.008320062, 0.008378259, 0.008472162, 0.008609693, 0.008778133", \
                        "0.00826773, 0.008273687, 0.008286629, 0.008315552, 0.008369301, 0.00845955, 0.008595556", \
                        "0.008390724, 0.008382023, 0.00836947, 0.008358706, 0.008360871, 0.008392062, 0.008465754");
                }
                fall_power ("energy_7x7") {
                    index_1("0.005, 0.01152, 0.02656, 0.06124, 0.1411, 0.3254, 0.75");
                    index_2("0.0005, 0.001094, 0.002396, 0.005244, 0.01148, 0.02513, 0.055");
                    values("-8.845831e-05, -5.943523e-05, -2.456914e-05, 1.759445e-06, 2.647271e-05, 3.447063e-05, 5.233161e-05", \
                        "-0.0001797931, -0.000126755, -5.91239e-05, -3.056502e-06, 5.435415e-05, 8.284865e-05, -1.429525e-05", \
                        "-0.0003733017, -0.0003007184, -0.000188137, -6.974646e-05, 8.582103e-07, 6.817335e-05, 0.0001217882", \
                        "-0.0006334857, -0.0005563031, -0.0004238354, -0.0002475961, -8.113632e-05, 3.668142e-05, -2.900486e-05", \
                        "-0.0008622189, -0.0008080292, -0.0007007577, -0.000522518, -0.0002958731, -9.442217e-05, 3.845853e-05", \
                        "-0.0009600418, -0.0009361216, -0.0008834354, -0.0007732347, -0.0005764024, -0.0003240773, -0.0001044366", \
                        "-0.0008615144, -0.0008673756, -0.0008688458, -0.0008464449, -0.000763422, -0.0005819581, -0.0003306229");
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
