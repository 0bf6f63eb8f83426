* -----------------------------------------------------------------------------
* pins.sp   input capacitance as charge over swing
* -----------------------------------------------------------------------------

* Every edge has a window of one phase to itself. D is moved with the clock
* low and again with it high, and CLK with D equal to the stored value. Each
* data pin of a column is fed through a sense source of its own. Held
* inputs leave their level and return after the clock and data edges.
let supply = @VDD@
let ramp = @SLEW@ / 0.6
let phase = @PHASE@ + ramp
let c1 = 0.5n
let c2 = c1 + phase
let d1 = c2 + phase
let d2 = d1 + phase
let c3 = d2 + phase
let d3 = c3 + phase
let d4 = d3 + phase
let c4 = d4 + phase
let held = c4 + phase
let stop = held + @HELD_PHASES@ * phase
let c1e = c1 + ramp
let c2e = c2 + ramp
let c3e = c3 + ramp
let c4e = c4 + ramp
let d1e = d1 + ramp
let d2e = d2 + ramp
let d3e = d3 + ramp
let d4e = d4 + ramp
alter @vclk[pwl] = [ 0 0 $&c1 0 $&c1e $&supply $&c2 $&supply $&c2e 0 $&c3 0 $&c3e $&supply $&c4 $&supply $&c4e 0 ]
alter @vd[pwl] = [ 0 0 $&d1 0 $&d1e $&supply $&d2 $&supply $&d2e 0 $&d3 0 $&d3e $&supply $&d4 $&supply $&d4e 0 ]
@HELD_EDGES@
tran @STEP@ $&stop

meas tran m_charge_clk_rise integ i(vclk) from=$&c3 to=$&d3
meas tran m_charge_clk_fall integ i(vclk) from=$&c4 to=$&held
let charge_clk_rise = m_charge_clk_rise
let charge_clk_fall = m_charge_clk_fall
print charge_clk_rise charge_clk_fall
@DATA_MEASURES@
@HELD_MEASURES@
@HELD_PRINTS@
@OUTPUT_MEASURES@
destroy all
