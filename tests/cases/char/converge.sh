#!/bin/sh
# stand-in for ngspice: a transient that stopped without converging
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: trouble with node \"xdut.m\""
echo "tran simulation(s) aborted"
exit 0
