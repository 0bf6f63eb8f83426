#!/bin/sh
# stand-in for a table session: a clean delay log and a clean pin log
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" > delay.log
echo "value_0_0 = 1.2000000e-10" >> delay.log
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" > pins.log
echo "charge = 1.0000000e-15" >> pins.log
echo "session done"
exit 0
