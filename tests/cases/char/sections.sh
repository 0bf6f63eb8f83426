#!/bin/sh
# stand-in for ngspice: one operating point for two cells
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "@@cell first"
echo "leakage = 1.0000000e-10"
echo "@@cell second"
echo "leakage = 2.0000000e-10"
exit 0
