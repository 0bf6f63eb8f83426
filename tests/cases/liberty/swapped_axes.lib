library (case_swapped_axes) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance ;
        variable_2 : input_net_transition ;
    }
    cell (case_dff) {
        pin (Q) {
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                cell_rise (load_first) {
                    index_1 ("0.005") ;
                    index_2 ("0.1") ;
                    values ("0.30") ;
                }
            }
        }
    }
}
