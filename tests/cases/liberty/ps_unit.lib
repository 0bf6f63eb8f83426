library (case_ps) {
    time_unit : "1ps" ;
    capacitive_load_unit (1, pf) ;
    cell (case_dff) {
        area : 50.048 ;
    }
}
