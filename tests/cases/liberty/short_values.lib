library (case_short) {
    cell (case_dff) {
        pin (Q) {
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                /* one entry short of 2 x 2 */
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.01") ;
                    values ("0.20, 0.30", "0.40") ;
                }
                /* one entry over 2 x 2 */
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.01") ;
                    values ("0.20, 0.30", "0.40, 0.50, 0.60") ;
                }
            }
        }
        pin (CLK) {
            timing () {
                related_pin : "CLK" ;
                timing_type : min_pulse_width ;
                /* one entry short of 3 */
                rise_constraint (width_3) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.20, 0.80") ;
                }
            }
        }
    }
}
