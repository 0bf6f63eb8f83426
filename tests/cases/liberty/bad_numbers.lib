library (case_numbers) {
    cell (case_dff) {
        pin (Q) {
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                cell_rise (delay_1x2) {
                    index_1 ("0.01") ;
                    index_2 ("0.001, 0.01") ;
                    values ("0.20, 0.3O") ;
                }
                /* index_1 steps back */
                cell_fall (delay_2x1) {
                    index_1 ("0.5, 0.01") ;
                    index_2 ("0.001") ;
                    values ("0.20, 0.30") ;
                }
            }
        }
    }
}
