* -----------------------------------------------------------------------------
* ir_col4_c2mos.cdl   4-bit column of baseline slices
* -----------------------------------------------------------------------------

.SUBCKT ir_col4_c2mos CLK D[0] D[1] D[2] D[3] SLEEP SLEEPB SAVE SAVEB CLAMP
+ KAPWR VGND VPWR Q[0] Q[1] Q[2] Q[3]
Xbit0 CLK D[0] SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q[0]
+ ir_dffp_c2mos_1
Xbit1 CLK D[1] SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q[1]
+ ir_dffp_c2mos_1
Xbit2 CLK D[2] SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q[2]
+ ir_dffp_c2mos_1
Xbit3 CLK D[3] SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q[3]
+ ir_dffp_c2mos_1
.ENDS
