* -----------------------------------------------------------------------------
* delay.sp   clock-to-Q table with the clock, data and output energies
* -----------------------------------------------------------------------------

* Each run clocks in 0, then 1 (Q rises), holds 1 over a full clock cycle,
* and clocks in 0 again (Q falls). Every bit of a column takes the same D.
* D moves with CLK low, half a phase before the next rising edge, so every
* event has a window of its own. The clock and data energies are read at
* the first load only, so the runs at the other loads leave out the cycle
* that holds 1 and end two phases sooner.
let supply = @VDD@
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply

set i = 0
foreach slew @SLEWS@
  let ramp = $slew / 0.6
  let phase = @PHASE@ + 2 * ramp
  let c1 = 0.5n
  let c2 = c1 + phase
  let d1 = c1 + 1.5 * phase
  let c3 = c1 + 2 * phase
  let c4 = c1 + 3 * phase
  let c5 = c1 + 4 * phase
  let c6 = c1 + 5 * phase
  let d2 = c1 + 5.5 * phase
  let c7 = c1 + 6 * phase
  let stop = c1 + 7 * phase
  let c1e = c1 + ramp
  let c2e = c2 + ramp
  let c3e = c3 + ramp
  let c4e = c4 + ramp
  let c5e = c5 + ramp
  let c6e = c6 + ramp
  let c7e = c7 + ramp
  let d1e = d1 + ramp
  let d2e = d2 + ramp
  let short_d2 = c1 + 3.5 * phase
  let short_c5 = c1 + 4 * phase
  let short_stop = c1 + 5 * phase
  let short_d2e = short_d2 + ramp
  let short_c5e = short_c5 + ramp

  set j = 0
  foreach load @LOADS@
@ALTER_LOAD@
    if $j = 0
      alter @vclk[pwl] = [ 0 0 $&c1 0 $&c1e $&supply $&c2 $&supply $&c2e 0 $&c3 0 $&c3e $&supply $&c4 $&supply $&c4e 0 $&c5 0 $&c5e $&supply $&c6 $&supply $&c6e 0 $&c7 0 $&c7e $&supply ]
      alter @vd[pwl] = [ 0 0 $&d1 0 $&d1e $&supply $&d2 $&supply $&d2e 0 ]
      let fall_edge = c7
      let hold_edge = c6
      let finish = stop
    else
      alter @vclk[pwl] = [ 0 0 $&c1 0 $&c1e $&supply $&c2 $&supply $&c2e 0 $&c3 0 $&c3e $&supply $&c4 $&supply $&c4e 0 $&short_c5 0 $&short_c5e $&supply $&c6e $&supply $&c7 $&supply $&c7e $&supply $&stop $&supply ]
      alter @vd[pwl] = [ 0 0 $&d1 0 $&d1e $&supply $&short_d2 $&supply $&short_d2e 0 ]
      let fall_edge = short_c5
      let hold_edge = short_c5
      let finish = short_stop
    end
    let last = finish - 1p
    tran @STEP@ $&finish

@OUTPUT_MEASURES@

    let power = -supply * i(vvdd)
    meas tran energy_q_rise integ power from=$&c3 to=$&c4
    meas tran energy_q_fall integ power from=$&fall_edge to=$&finish
    let energy_q_rise_{$i}_{$j} = energy_q_rise
    let energy_q_fall_{$i}_{$j} = energy_q_fall
    let window_q_rise_{$i}_{$j} = c4 - c3
    let window_q_fall_{$i}_{$j} = finish - fall_edge
    print energy_q_rise_{$i}_{$j} energy_q_fall_{$i}_{$j} window_q_rise_{$i}_{$j} window_q_fall_{$i}_{$j}

    if $j = 0
      meas tran energy_d_rise integ power from=$&d1 to=$&c3
      meas tran energy_clk_fall integ power from=$&c4 to=$&c5
      meas tran energy_clk_rise integ power from=$&c5 to=$&c6
      meas tran energy_d_fall integ power from=$&d2 to=$&c7
      let energy_d_rise_{$i}_{$j} = energy_d_rise
      let energy_clk_fall_{$i}_{$j} = energy_clk_fall
      let energy_clk_rise_{$i}_{$j} = energy_clk_rise
      let energy_d_fall_{$i}_{$j} = energy_d_fall
      let window_d_rise_{$i}_{$j} = c3 - d1
      let window_clk_fall_{$i}_{$j} = c5 - c4
      let window_clk_rise_{$i}_{$j} = c6 - c5
      let window_d_fall_{$i}_{$j} = c7 - d2
      print energy_d_rise_{$i}_{$j} energy_clk_fall_{$i}_{$j} energy_clk_rise_{$i}_{$j} energy_d_fall_{$i}_{$j}
      print window_d_rise_{$i}_{$j} window_clk_fall_{$i}_{$j} window_clk_rise_{$i}_{$j} window_d_fall_{$i}_{$j}
    end

    let next = $j + 1
    set j = "$&next"
  end
  let next = $i + 1
  set i = "$&next"
end
destroy all
