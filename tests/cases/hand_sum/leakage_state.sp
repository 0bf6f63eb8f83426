iron-retain leakage of ir_dffp_c2mos_1, state !CLK&!D&!Q
* -----------------------------------------------------------------------------
* leakage_state.sp   supply leakage of the baseline in one state
* -----------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/ir_dffp_c2mos_1.spice"

* The default gmin of 1e-12 S would add about 1.8 pA per node at 1.8 V.
.option gmin=1e-18
.temp 27

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
vvpwr    vpwr    0   1.8
vkapwr   kapwr   0   1.8
vvgnd    vgnd    0   0

* One clock pulse loads D = 0 into the slave, then CLK stays low.
vd       d       0   0
vclk     clk     0   pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)
vsleep   sleep   0   0
vsleepb  sleepb  0   1.8

xdut     clk d sleep sleepb kapwr vgnd vpwr q   ir_dffp_c2mos_1

* -----------------------------------------------------------------------------
* Lone off pfets
* -----------------------------------------------------------------------------
* Each has its own supplies, so the slice's supply currents leave them out.
* The first repeats the probe's pfet_01v8, the second has W and drain of X21.
vg42     g42     0   1.8
vd42     d42     0   0
x42      d42  g42 g42 g42   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vg70     g70     0   1.8
vd70     d70     0   0
x70      d70  g70 g70 g70   sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.196  as=0.1085 pd=1.96 ps=1.01

* -----------------------------------------------------------------------------
* State, end currents and operating point
* -----------------------------------------------------------------------------
* Gear integration is used. With the default trapezoidal rule a longer run of
* this deck ended with supply currents of microamps of either sign. The
* operating point holds the same state through the nodesets and gives the
* inner nodes of the off nfet pairs their settled level, which the transient
* does not reach in 200 ns.
.option method=gear
.nodeset v(xdut.m)=1.8 v(xdut.mb)=0 v(xdut.n)=1.8 v(q)=0

.control
set num_threads=1
set numdgt=7
tran 10p 200n

meas tran i_vpwr_tran    find i(vvpwr)      at=200n
meas tran i_kapwr_tran   find i(vkapwr)     at=200n
meas tran i_vgnd_tran    find i(vvgnd)      at=200n
meas tran v_q_tran       find v(q)          at=200n
meas tran v_n_tran       find v(xdut.n)     at=200n
meas tran v_m_tran       find v(xdut.m)     at=200n
meas tran v_mb_tran      find v(xdut.mb)    at=200n
meas tran v_b1_tran      find v(xdut.b1)    at=200n
meas tran v_b2_tran      find v(xdut.b2)    at=200n
meas tran v_b3_tran      find v(xdut.b3)    at=200n
meas tran v_b4_tran      find v(xdut.b4)    at=200n
meas tran i_lone42_tran  find i(vd42)       at=200n
meas tran i_lone70_tran  find i(vd70)       at=200n
let leakage_nw_tran = -1.8 * (i_vpwr_tran + i_kapwr_tran) * 1e9
print leakage_nw_tran

op

let i_vpwr_op   = i(vvpwr)
let i_kapwr_op  = i(vkapwr)
let i_vgnd_op   = i(vvgnd)
let v_q_op      = v(q)
let v_n_op      = v(xdut.n)
let v_m_op      = v(xdut.m)
let v_mb_op     = v(xdut.mb)
let v_b1_op     = v(xdut.b1)
let v_b2_op     = v(xdut.b2)
let v_b3_op     = v(xdut.b3)
let v_b4_op     = v(xdut.b4)
let leakage_nw_op = -1.8 * (i_vpwr_op + i_kapwr_op) * 1e9
print i_vpwr_op i_kapwr_op i_vgnd_op
print v_q_op v_n_op v_m_op v_mb_op v_b1_op v_b2_op v_b3_op v_b4_op
print leakage_nw_op
.endc

.end
