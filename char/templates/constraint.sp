* -----------------------------------------------------------------------------
* constraint.sp   one run of a setup or hold search
* -----------------------------------------------------------------------------

* The first rising edge clocks in the starting level of D. The offset is the
* time from the clock's 50% point to the 50% point of the tested D edge,
* counted positive on the side where the cell works: before the clock for
* setup, after it for hold. The run reaches as far before and after the
* clock as the tested edge needs, with the same margins at every offset, and
* ends a settling time after the tested edge has ended.
let supply = @VDD@
let half = 0.5 * supply
let start = @START@ * supply
let other = supply - start
let offset = @OFFSET@
let clkramp = @CLOCK_SLEW@ / 0.6
let dramp = @DATA_SLEW@ / 0.6
let c1 = 0.1n
let c2 = c1 + clkramp + @CAPTURE@
let early = c2 + clkramp + 0.5n
let edge = c2 + clkramp + 2 * dramp + @LEAD@ + @GAP@
let tc = edge + 0.5 * clkramp
let stop = tc + @TAIL@ + 0.5 * dramp + @SETTLE@
let last = stop - 1p
let c1e = c1 + clkramp
let c2e = c2 + clkramp
let edgee = edge + clkramp
let earlye = early + dramp
alter @vclk[pwl] = [ 0 0 $&c1 0 $&c1e $&supply $&c2 $&supply $&c2e 0 $&edge 0 $&edgee $&supply ]
@DATA_EDGE@
tran @STEP@ $&stop

* each output's end level and, where it is good, its clock-to-Q
@CHECK@
destroy all
