#!/bin/sh
# stand-in for ngspice: a run that dies
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
exit 3
