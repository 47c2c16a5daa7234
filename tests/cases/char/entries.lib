/* written by entries.tcl, cell_rise entry (i, j) is 0.1ij and cell_fall 0.2ij, counted from 0 */
library ("foxtdc__tt_027C_1v80") {
    time_unit : "1ns";
    cell ("foxtdc__dlytap_1") {
        area : 44.3904;
        pin (A) {
            direction : input;
            capacitance : 0.0036;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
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
                    index_2("0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
            }
        }
    }
}
