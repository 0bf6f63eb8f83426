#!/bin/sh
# stand-in for ngspice: a clean run at 27 C
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "value_0_0 = 1.2000000e-10"
exit 0
