* -----------------------------------------------------------------------------
* ir_dffp_c2mos_1.cdl   C2MOS master-slave flip-flop, baseline slice
* -----------------------------------------------------------------------------
*
* Written from the circuit, never from the layout. SLEEP, SLEEPB, SAVE,
* SAVEB and CLAMP are feed-through tracks and touch no device. Every pfet
* body is on KAPWR, because every n-well of the library is tied to the
* always-on supply.

.SUBCKT ir_dffp_c2mos_1 CLK D SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q

* clock inverter
XP0  clkb  CLK   VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN0  clkb  CLK   VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* master input stage, transparent with CLK low
XP1  a1    D     VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XP2  m     CLK   a1    KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN2  m     clkb  b1    VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15
XN1  b1    D     VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* master inverter
XP3  mb    m     VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN3  mb    m     VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* master feedback stage, holding with CLK high
XP4  a2    mb    VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XP5  m     clkb  a2    KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN5  m     CLK   b2    VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15
XN4  b2    mb    VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* slave input stage, transparent with CLK high
XP6  a3    mb    VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XP7  n     clkb  a3    KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN7  n     CLK   b3    VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15
XN6  b3    mb    VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* slave inverter
XP8  Q     n     VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN8  Q     n     VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

* slave feedback stage, holding with CLK low
XP9  a4    Q     VPWR  KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XP10 n     CLK   a4    KAPWR  sky130_fd_pr__pfet_01v8  W=0.7  L=0.15
XN10 n     clkb  b4    VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15
XN9  b4    Q     VGND  VGND   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15

.ENDS
