/* written by tests/cases/aperture/liberty.tcl */
library ("foxtdc__tt_027C_1v80") {
    time_unit : "1ns";
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("foxtdc__sampff_1") {
        pin ("D") {
            direction : input;
            foxtdc_capture_offset_rise : 0.052000;
            foxtdc_capture_offset_fall : 0.035000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.01, 0.1, 0.5");
                    values("0.063000, 0.072000, 0.112000", "0.081000, 0.090000, 0.130000", "0.161000, 0.170000, 0.210000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.01, 0.1, 0.5");
                    values("0.054000, 0.063000, 0.103000", "0.081000, 0.090000, 0.130000", "0.201000, 0.210000, 0.250000");
                }
            }
        }
    }
}
