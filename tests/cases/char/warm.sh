#!/bin/sh
# stand-in for ngspice: a clean run at the wrong temperature
echo "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
echo "value_0_0 = 1.2000000e-10"
exit 0
