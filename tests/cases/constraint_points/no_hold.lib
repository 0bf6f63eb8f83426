/* Test input: a data pin with a setup table and no hold table. */
library ("no_hold") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (constraint_2x2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.05, 0.5");
        index_2 ("0.05, 0.5");
    }
    cell ("ir_dffp_c2mos_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.149, 0.243", "0.126, 0.218");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.174, 0.287", "0.313, 0.404");
                }
            }
        }
    }
}
