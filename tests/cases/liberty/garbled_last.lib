library (case_last) {
    time_unit : "1ns" ;
    area 50.048 ; }