library (case_comment) {
    cell (case_dff) {
        area : 50.048 ;
        /* the pins are missing
    }
}
