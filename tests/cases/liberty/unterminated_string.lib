library (case_string) {
    cell (case_dff) {
        pin (Q) {
            function : "IQ ;
        }
    }
}
