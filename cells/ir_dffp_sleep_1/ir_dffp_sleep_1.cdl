* -----------------------------------------------------------------------------
* ir_dffp_sleep_1.cdl   sleep-embedded C2MOS flip-flop with state-saving latch
* -----------------------------------------------------------------------------
*
* Written from the circuit, never from the layout. Every pfet body is on
* KAPWR, because every n-well of the library is tied to the always-on supply.
*
* Each of the seven paths carries three sleep devices: P0 (pfet_01v8, SLEEPB)
* from VPWR to the pull-up's lower node, P1 (pfet_01v8_hvt, SLEEP) from there
* to the output, and N0 (nfet_01v8, SLEEP) from the output to VGND. N0 of the
* two stages that drive n takes CLAMP, which rises only after the gate
* between n and s has closed, so that a stored 0 on s is never discharged
* through the open gate at entry.
*
* Two nfet roles are stacks of two minimum-length nfet_01v8, because the kit
* has no high-threshold nfet: the gate's pull-down half (off on a high s in
* sleep) and the reading inverter's pull-down (off whenever s is low). The
* device probe's off currents (Device off current, section 2) give a stack
* 3.5 fA against 36 fA for one device at tt 27 C, and 2.3 pA against 7.5 pA
* at ss 125 C where the inner node is uncontacted. A longer single nfet leaks
* more at 27 C. The logic and N0 nfets are single devices, because every
* path is clamped to the same potential across them in sleep.
*
* In the two slave stages the clocked device of each stack sits at the rail
* and the data device at the output side, in the order the layout draws them.

.SUBCKT ir_dffp_sleep_1 CLK D SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q

* clock inverter
XP0  xc    CLK    VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS0  xc    SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH0  clkb  SLEEP  xc    KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN0  clkb  CLK    VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC0  clkb  SLEEP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* master input stage, transparent with CLK low
XP1  a1    D      VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XP2  xmi   CLK    a1    KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS1  xmi   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH1  m     SLEEP  xmi   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN2  m     clkb   b1    VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XN1  b1    D      VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC1  m     SLEEP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* master inverter
XP3  xmv   m      VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS3  xmv   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH3  mb    SLEEP  xmv   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN3  mb    m      VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC3  mb    SLEEP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* master feedback stage, holding with CLK high
XP4  a2    mb     VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XP5  xmf   clkb   a2    KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS4  xmf   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH4  m     SLEEP  xmf   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN5  m     CLK    b2    VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XN4  b2    mb     VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC4  m     SLEEP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* slave input stage, transparent with CLK high
XP6  xsi   mb     a3    KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XP7  a3    clkb   VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS6  xsi   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH6  n     SLEEP  xsi   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN7  b3    CLK    VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XN6  n     mb     b3    VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC6  n     CLAMP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* slave inverter, reading s
XP8  xsv   s      VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS8  xsv   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH8  Q     SLEEP  xsv   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN8  Q     s      VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC8  Q     SLEEP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* slave feedback stage, holding with CLK low
XP9  xsf   Q      a4    KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XP10 a4    CLK    VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XS9  xsf   SLEEPB VPWR  KAPWR  sky130_fd_pr__pfet_01v8      W=0.7  L=0.15
XH9  n     SLEEP  xsf   KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.7  L=0.15
XN10 b4    clkb   VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XN9  n     Q      b4    VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XC9  n     CLAMP  VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* state-saving gate between n and s, closed while SAVE is high
XG0  s     SAVE   n     KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XG1  g     SAVEB  n     VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XG2  s     SAVEB  g     VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* reading inverter on VPWR and the level-restoring pull-up on s
XR0  r     s      VPWR  KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XR1  r     s      c     VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XR2  c     s      VGND  VGND   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XK0  s     r      VPWR  KAPWR  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.35

.ENDS
