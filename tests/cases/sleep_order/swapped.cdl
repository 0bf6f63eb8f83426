* stand-in netlist whose SAVE and SAVEB ports are exchanged

.subckt ir_dffp_sleep_1 CLK D SLEEP SLEEPB SAVEB SAVE CLAMP KAPWR VGND VPWR Q
R0 Q VGND 1k
.ends
