library (case_garbled) {
    time_unit : "1ns" ;
    cell (case_dff) {
        area 50.048 ;
    }
}
