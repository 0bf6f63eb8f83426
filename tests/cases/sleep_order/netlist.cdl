* stand-in netlist of the sleep-embedded slice, ports over two lines

.SUBCKT ir_dffp_sleep_1 CLK D SLEEP SLEEPB SAVE SAVEB
+ CLAMP KAPWR VGND VPWR Q
R0 Q VGND 1k
.ENDS
