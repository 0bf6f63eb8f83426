/* Case library for the reader and specify tests, made-up values. Comments
   may hold "quotes", { braces } and ; marks, which are all skipped. */
library (case_flop) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }
    cell (case_dff) {
        area : 50.048 ;
        pin (CLK) {
            direction : input ;
            clock : true ;
            timing () {
                related_pin : "CLK" ;
                timing_type : min_pulse_width ;
                rise_constraint (width_3) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.20, 0.80, 2.40") ;
                }
            }
        }
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                /* greatest entry first */
                rise_constraint (check_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.150, 0.120", \
                            "0.110, 0.090") ;
                }
                /* greatest entry last */
                fall_constraint (check_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.100, 0.130", \
                            "0.140, 0.170") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                rise_constraint (check_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.040, -0.010", "-0.060, -0.030") ;
                }
                fall_constraint (check_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.080, -0.070", "-0.060, -0.0004") ;
                }
            }
        }
        pin (Q) {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                /* 0.1 ns lies halfway between 0.05 and 0.15 */
                cell_rise (delay_3x3) {
                    index_1 ("0.05, 0.15, \
                              0.6") ;
                    index_2 ("0.001, 0.0045, 0.0056") ;
                    values ("0.210, 0.220, 0.230", \
                            "0.310, 0.320, 0.330", \
                            "0.410, 0.420, 0.430") ;
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.12, 0.5") ;
                    index_2 ("0.003, 0.0055, 0.02") ;
                    values ("0.190, 0.195, 0.240", \
                            "0.250, 0.261, 0.300", \
                            "0.350, 0.360, 0.400") ;
                }
            }
        }
    }
}
