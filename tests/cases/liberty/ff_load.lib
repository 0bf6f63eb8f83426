library (case_ff_load) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, ff) ;
    cell (case_dff) {
        area : 50.048 ;
    }
}
