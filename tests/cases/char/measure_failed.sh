#!/bin/sh
# stand-in for ngspice: a measure that never crossed
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo " meas tran rise_delay trig v(clk) val=9.000000e-01 rise=1 td=6.766670e-09 targ v(q) val=9.000000e-01 rise=1 td=6.766670e-09 failed!"
exit 0
