* -----------------------------------------------------------------------------
* bench.sp   clock, data and load around the cell under test
* -----------------------------------------------------------------------------

vclk  clk  0  pwl(0 0 1n 0)
vd    d    0  pwl(0 0 1n 0)
xdut  @DUT@
@SENSE@
@LOAD@

.end
