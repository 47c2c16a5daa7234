/* written by sampff.tcl, with that tap, its cell_rise entry (i, j) 0.1ij and cell_fall 0.2ij */
library ("foxtdc__tt_027C_1v80") {
    time_unit : "1ns";
    define (foxtdc_capture_offset_rise, pin, float);
    define (foxtdc_capture_offset_fall, pin, float);
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("foxtdc__sampff_1") {
        area : 44.3904;
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock : true;
        }
        pin (D) {
            direction : input;
            rise_capacitance : 0.002;
            fall_capacitance : 0.001;
            foxtdc_capture_offset_rise : 0.0415;
            foxtdc_capture_offset_fall : -0.012;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.05313, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.0300, 0.0310, 0.0320", \
                        "0.0400, 0.0410, 0.0420", \
                        "0.0500, 0.0510, 0.0520");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.05313, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.0300, 0.0320, 0.0340", \
                        "0.0500, 0.0520, 0.0540", \
                        "0.0700, 0.0720, 0.0740");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.005, 0.05313, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("-0.0100, -0.0090, -0.0080", \
                        "-0.0200, -0.0190, -0.0180", \
                        "-0.0300, -0.0290, -0.0280");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.005, 0.05313, 0.1411");
                    index_2("0.01152, 0.06124, 0.1411");
                    values("0.0260, 0.0280, 0.0300", \
                        "0.0060, 0.0080, 0.0100", \
                        "-0.0140, -0.0120, -0.0100");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                        "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                        "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                        "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                        "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                        "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                        "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                        "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                        "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                        "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                        "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                        "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                        "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366");
                }
            }
        }
    }
    cell ("foxtdc__dlytap_1") {
        pin (A) {
            direction : input;
            rise_capacitance : 0.003;
            fall_capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                        "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                        "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                        "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                        "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                        "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                        "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.0260000, 0.0276420, 0.0319800, 0.0434400, 0.0737200, 0.1537000, 0.3650000", \
                        "0.0325250, 0.0341670, 0.0385050, 0.0499650, 0.0802450, 0.1602250, 0.3715250", \
                        "0.0475650, 0.0492070, 0.0535450, 0.0650050, 0.0952850, 0.1752650, 0.3865650", \
                        "0.0822500, 0.0838920, 0.0882300, 0.0996900, 0.1299700, 0.2099500, 0.4212500", \
                        "0.1621500, 0.1637920, 0.1681300, 0.1795900, 0.2098700, 0.2898500, 0.5011500", \
                        "0.3463500, 0.3479920, 0.3523300, 0.3637900, 0.3940700, 0.4740500, 0.6853500", \
                        "0.7710000, 0.7726420, 0.7769800, 0.7884400, 0.8187200, 0.8987000, 1.1100000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17");
                    values("0.0235000, 0.0251420, 0.0294800, 0.0409400, 0.0712200, 0.1512000, 0.3625000", \
                        "0.0267625, 0.0284045, 0.0327425, 0.0442025, 0.0744825, 0.1544625, 0.3657625", \
                        "0.0342825, 0.0359245, 0.0402625, 0.0517225, 0.0820025, 0.1619825, 0.3732825", \
                        "0.0516250, 0.0532670, 0.0576050, 0.0690650, 0.0993450, 0.1793250, 0.3906250", \
                        "0.0915750, 0.0932170, 0.0975550, 0.1090150, 0.1392950, 0.2192750, 0.4305750", \
                        "0.1836750, 0.1853170, 0.1896550, 0.2011150, 0.2313950, 0.3113750, 0.5226750", \
                        "0.3960000, 0.3976420, 0.4019800, 0.4134400, 0.4437200, 0.5237000, 0.7350000");
                }
            }
        }
    }
}
