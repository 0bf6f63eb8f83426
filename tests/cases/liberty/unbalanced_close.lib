library (case_close) {
    cell (case_dff) {
        area : 50.048 ;
    }
    }
}
