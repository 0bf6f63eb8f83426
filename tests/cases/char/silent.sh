#!/bin/sh
# stand-in for ngspice: exits cleanly without running an analysis
echo "value_0_0 = 1.2000000e-10"
exit 0
