* -----------------------------------------------------------------------------
* ir_col4x2_c2mos.cdl   two baseline columns abutted side by side
* -----------------------------------------------------------------------------
*
* The right column is mirrored about the y axis. Its n-wells merge with the
* left column's on the shared edge, so both KAPWR tracks are one net.

.SUBCKT ir_col4x2_c2mos CLK[0] CLK[1] D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7]
+ SLEEP[0] SLEEP[1] SLEEPB[0] SLEEPB[1] SAVE[0] SAVE[1] SAVEB[0] SAVEB[1]
+ CLAMP[0] CLAMP[1] KAPWR VGND VPWR
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7]
Xleft  CLK[0] D[0] D[1] D[2] D[3] SLEEP[0] SLEEPB[0] SAVE[0] SAVEB[0] CLAMP[0]
+ KAPWR VGND VPWR Q[0] Q[1] Q[2] Q[3] ir_col4_c2mos
Xright CLK[1] D[4] D[5] D[6] D[7] SLEEP[1] SLEEPB[1] SAVE[1] SAVEB[1] CLAMP[1]
+ KAPWR VGND VPWR Q[4] Q[5] Q[6] Q[7] ir_col4_c2mos
.ENDS
