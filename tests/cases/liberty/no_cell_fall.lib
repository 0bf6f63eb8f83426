library (case_no_cell_fall) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (delay_1x1) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
    }
    cell (case_dff) {
        pin (Q) {
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                cell_rise (delay_1x1) {
                    index_1 ("0.1") ;
                    index_2 ("0.005") ;
                    values ("0.30") ;
                }
            }
        }
    }
}
