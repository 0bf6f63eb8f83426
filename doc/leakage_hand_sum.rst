Leakage hand sum
================

1 Design
--------

The hand sum is the second source for the leakage power that the
characteriser publishes for the baseline slice ir_dffp_c2mos_1 at tt, 1.80 V
and 27 C. It adds the off currents of the devices that are off in one input
state, taken per device from the device probe, and multiplies the total by
1.8 V. The probe currents are read from doc/leakage_probe.csv, run
2026-12-20T12:02Z, ngspice-45, 8 host cores. Because VPWR and KAPWR are both
at 1.8 V, the share of an off pfet's current that leaves by its body (KAPWR)
rather than its source (VPWR) does not change the power.

The sum is made for state !CLK&!D&!Q. With CLK and D low the master is
transparent and drives m high, and the slave holds Q low. Every off pfet then
has either 1.8 V between two driven nodes or 1.8 V at both ends. The only
nodes away from a rail level are the inner nodes b1 to b4 of the nfet stages,
and an off nfet draws 35.9 fA at tt 27 C against 160 pA for one of the
slice's 0.70 um off pfets. In a state with D or Q high, node a1 or a4 is passed low
through an on pfet and sits a threshold above 0 V. An off pfet at that
uncertain drain voltage would then carry a large part of the sum.

Table 1 gives the node levels in this state. The levels of b1 to b4 are those
of the operating point of the run in section 4.

.. table:: Table 1. Node levels in state !CLK&!D&!Q

   =====  =========  ==============================================
   Node   Level (V)  Set by
   =====  =========  ==============================================
   CLK    0          input
   clkb   1.8        clock inverter
   D      0          input
   a1     1.8        XP1 on
   m      1.8        master input stage, XP1 and XP2 on
   mb     0          master inverter
   a2     1.8        XP4 on
   b1     1.50       XN2 on, one threshold below m
   b2     0.069      between XN5 and XN4, both off
   n      1.8        slave feedback stage, XP9 and XP10 on
   Q      0          slave inverter
   a3     1.8        XP6 on
   a4     1.8        XP9 on
   b3     0.069      between XN7 and XN6, both off
   b4     1.50       XN10 on, one threshold below n
   =====  =========  ==============================================

2 Off devices
-------------

The off devices were labelled by reading each transistor record of
build/extracted/ir_dffp_c2mos_1.spice for this state. The table is committed
as tests/cases/hand_sum/off_devices.csv and lists all eleven off devices. The
other eleven are on and draw no current of their own. Each device is given one
of the treatments below.

.. table:: Table 2. Treatments

   =========  ==========================================================  ==================================
   Treatment  Device                                                      Current counted
   =========  ==========================================================  ==================================
   full       off, 1.8 V between drain and source                         probe drain current
   bound      off nfet whose drain is held near 1.5 V through an on nfet  as full, an upper bound
   pair       upper device of two off nfets from a 1.8 V node to VGND     probe pair current
   inner      lower device of such a pair                                 none, held in the upper row
   level      off, both ends at 1.8 V                                     none
   =========  ==========================================================  ==================================

Each counted device is matched to the probe device of its type, width and
length whose drain is nearest to its own, and its current is taken unscaled.
The kit's pfet_01v8 model changes parameter bin between 0.42 um and 0.70 um, so
a probe current at 0.42 um does not scale to the slice's 0.70 um pfets. The
bench refuses a probe device of another width. The 0.196 um² pfet drains are
matched to pfet_01v8_w0p70_l0p15, whose contacted drain is 0.203 um². The upper
nfet drain of X20 (0.1134 um²) is nearest to the least contacted drain
(0.1113 um²), and that of X10 (0.13125 um²) to the contacted drain. Table 3
lists the devices with their currents, computed by
`tclsh benches/leakage_hand_sum.tcl`.

.. table:: Table 3. Off devices and their currents at tt 27 C

   ========  =========  =========  ======  =====  ==========  ======================================  =========  =======
   Instance  Schematic  Type       W (um)  Drain  AD (um²)    Probe device                            Treatment  Current
   ========  =========  =========  ======  =====  ==========  ======================================  =========  =======
   X21       XP3        pfet_01v8  0.70    mb     0.196       pfet_01v8_w0p70_l0p15                   full       160 pA
   X16       XP8        pfet_01v8  0.70    Q      0.196       pfet_01v8_w0p70_l0p15                   full       160 pA
   X13       XN0        nfet_01v8  0.42    clkb   0.1176      nfet_01v8_l0p15                         full       35.9 fA
   X18       XN1        nfet_01v8  0.42    b1     0.0756      nfet_01v8_l0p15                         bound      35.9 fA
   X2        XN9        nfet_01v8  0.42    b4     0.0693      nfet_01v8_l0p15                         bound      35.9 fA
   X10       XN5        nfet_01v8  0.42    m      0.13125     nfet_01v8_stack2_l0p15                  pair       3.49 fA
   X0        XN4        nfet_01v8  0.42    b2     0.0756      none                                    inner      0
   X20       XN7        nfet_01v8  0.42    n      0.1134      nfet_01v8_stack2_l0p15_least_contacted  pair       3.45 fA
   X1        XN6        nfet_01v8  0.42    b3     0.0756      none                                    inner      0
   X12       XP5        pfet_01v8  0.70    m      0.21875     none                                    level      0
   X19       XP7        pfet_01v8  0.70    n      0.189       none                                    level      0
   ========  =========  =========  ======  =====  ==========  ======================================  =========  =======

3 Sum
-----

Table 4 gives the sum, from the same command.

.. table:: Table 4. Hand sum

   ======================================  =========
   Quantity                                Value
   ======================================  =========
   Two off pfets                           320.5 pA
   Five counted nfet rows                  0.115 pA
   Total current                           320.6 pA
   Leakage power at 1.8 V                  0.5771 nW
   ======================================  =========

The two pfets carry all but 0.04 % of the sum.

4 Simulated value
-----------------

The simulated value is the leakage power that the characteriser publishes for
ir_dffp_c2mos_1 in lib/iron_retain__tt_027C_1v80.lib, in the leakage_power
group whose when is "!CLK&!D&!Q". Test liberty-agrees in
tests/leakage_hand_sum.test reads it with char/liberty_reader.tcl and fails
when the hand sum of the committed table lies outside the factor of
section 5. The command `tclsh benches/leakage_hand_sum.tcl 0.577112` makes the
same comparison from the command line.

The deck tests/cases/hand_sum/leakage_state.sp gives a further value. It was
run once on the extracted netlist with ngspice-45 on 2026-12-20T11:55Z, and
its output is committed as tests/cases/hand_sum/leakage_state.out. The deck
uses the tt section of the combined model library at 27 C with gmin set to
1e-18 S. One clock pulse loads D = 0, CLK then stays low, and the supply
currents are read at 200 ns. An operating point held in the same state by
nodesets gives the settled levels of the inner nodes. Gear integration is
used, because a first run of the deck, 1 s long with the trapezoidal rule,
ended with supply currents of microamps of either sign. The same run holds a
lone off pfet_01v8 at W 0.7 um with the drain of X21, which draws 160.3 pA,
the current of the probe's 0.70 um device.

Table 5 compares the hand sum with both values.

.. table:: Table 5. Simulated leakage in state !CLK&!D&!Q

   ======================================  ===========
   Quantity                                Value
   ======================================  ===========
   Liberty value                           0.577112 nW
   VPWR current, operating point           318.1 pA
   KAPWR current, operating point          2.52 pA
   Leakage power, operating point          0.5771 nW
   Leakage power, end of transient         0.5771 nW
   Hand sum                                0.5771 nW
   Hand sum over Liberty value             1.000
   ======================================  ===========

5 Neglected terms and check
---------------------------

`handsum::compare HAND SIMULATED FACTOR` passes when the hand sum and the
simulated value, both in nW, agree within FACTOR in either direction. A value
that is zero, negative or not a number fails. The factor is 1.4.

The sum neglects the terms below, and the committed files bound each of them.

* The pfet drains of X21 and X16 are 0.196 um² against 0.203 um² in the probe.
  Only the drain-to-body part of the probe current depends on the drain, and
  it is 1.26 pA of the 160 pA at tt 27 C, so the offset moves the sum by less
  than 0.1 %.
* The bound rows X18 and X2 are counted at 1.8 V although their drains are at
  1.50 V. They are 0.02 % of the sum.
* The junctions of the inner nodes and of the on devices' drains at 1.8 V are
  left out. They are of the order of the nfet drain-to-body current,
  below 1 fA each at tt 27 C.
* Gate tunnelling is off in the kit's models (igcmod = igbmod = 0), and the
  n-well diode to the substrate is in neither netlist. Both sources leave
  them out alike.

The factor must catch a miscount of the off pfets, which carry nearly all of
the sum. One pfet too many or too few moves the sum by a ratio of 1.5 or 2,
and the factor is set below 1.5 to catch either. It is kept at 1.4 although
the sum now agrees to better than 0.1 %, because a tighter factor would catch
no further miscount. The nfet rows together are below 0.04 % of the sum.
