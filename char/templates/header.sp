@TITLE@
* -----------------------------------------------------------------------------
* header.sp   models, corner, supply and the cell under test
* -----------------------------------------------------------------------------

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "@NETLIST@"
@INCLUDES@
.temp @TEMP@
.option noinit
@OPTIONS@

* supply and held inputs
vvdd  vdd  0  @VDD@
@HELD@
