* razor bench: capture deadline, detection window and silent errors of axc7t__razor_1

* One trial is three clock periods. The first edge stores the old value in both the main
* flop and the shadow latch, D moves to the new value at `arrival` after the second edge
* (D's half-supply crossing), and Q and ERR are read 10 ps before the third edge's ramps begin,
* a little ahead of the integrator's edge. CLK and WIN ramp with the slew of the buffer that
* drives nine flops (slew_ps, 10 to 90 %), and WIN is win_ps wide at half supply.
*
* driver selects what drives D: 0 an ideal 50 ps ramp, 1 the extracted axc7t__xor2_1 and
* 2 the extracted axc7t__xnor2_1, each sum cell with B low and A ramping as a grey element's
* output does into a sum cell (carry_ps, 20 to 80 %). The sum cells are the flop's drivers in
* the macro. With sweep = 1 the xor2_1 run sweeps the whole detection window, settles the
* window's end to 0.01 ps and, where supply_search = 1, searches the lowest supply that still flags
* late data; every other run bisects t_cap and the window's end only, the end to 0.01 ps with
* the settling points of DR21 where resolve = 1.
.param period=1.5n first=0.3n ramp=50p
.csparam vsup={vdd}
.csparam win_width={win_ps*1e-12}
.csparam edge={slew_ps*1.25e-12}
.csparam carry_ramp={carry_ps*1e-12/0.6}
.csparam driver_index={driver}
.csparam full={sweep*(driver == 1)}
.csparam resolve_end={max(resolve, sweep*(driver == 1))}
.csparam floor_search={supply_search*(driver == 1)}
.csparam clock_period={period}
.csparam first_edge={first}
.csparam ramp_time={ramp}

Vpwr vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {first-slew_ps*0.625e-12} {slew_ps*1.25e-12} {slew_ps*1.25e-12} {period/2-slew_ps*1.25e-12} {period})
Vwin win 0 pulse(0 {vdd} {first-slew_ps*0.625e-12} {slew_ps*1.25e-12} {slew_ps*1.25e-12} {win_ps*1e-12-slew_ps*1.25e-12} {period})

* drivers: the ones not chosen hang off D through 1 Tohm
Vd ideal 0 pwl(0 0 1n 0)
Rideal ideal d {driver == 0 ? 1 : 1e12}
Vcarry carry 0 pwl(0 0 1n 0)
Xxor carry 0 0 0 vpwr vpwr x_out axc7t__xor2_1
Xxnor carry 0 0 0 vpwr vpwr y_out axc7t__xnor2_1
Rxor x_out d {driver == 1 ? 1 : 1e12}
Rxnor y_out d {driver == 2 ? 1 : 1e12}

Xdut clk d err q 0 0 vpwr vpwr win axc7t__razor_1
* Q drives the macro's output, ERR one input of the error OR tree and its wire
Cq q 0 6f
Cerr err 0 4f

.control
set num_threads=1
let edge2 = first_edge + clock_period
let stop = first_edge + 2 * clock_period
let sample = stop - edge / 2 - 10e-12
let window_close = edge2 + win_width
let supply = vsup
let bracketed = 0
let trials = 0
let arrival_error = 0
let offset_error = 0
* xnor2_1 with B low inverts its input
let invert = driver_index eq 2

foreach falling 0 1
  setplot const
  * the plan of trials on this edge: 0 measures the driver's delay, 1 and 2 test the
  * bracket, 3 to 11 bisect t_cap to 1 ps, 12 and 13 sit 5 ps either side of it. A full run
  * then steps 1 ps from t_cap - 10 ps to t_cap + 10 ps (14 to 34) and 10 ps from t_cap + 20 ps
  * to 50 ps past WIN's close, and bisects the window's end to 0.01 ps between the last flagged
  * step and the next. Any other run checks 50 ps past WIN's close (14) and bisects the end from
  * t_cap + 5 ps, to 1 ps, or to 0.01 ps where resolve = 1. Last come arrivals inside the end:
  * every 1 ps from 10 ps to 1 ps inside it in a full run, 10 ps and 1 ps where resolve = 1, and
  * 0.1 ps in both (DR21).
  let lo = -450e-12
  let hi = 62e-12
  let t_cap = 0
  let t_cap_reached = 0
  let lo_reached = 0
  let last_reached = -1
  let delay = 0
  let coarse_first = 1000
  let end_first = 1000
  let inside_first = 1000
  let inside_at = vector(11) + 1
  let limit = 15
  let end_lo = 0
  let end_hi = 0
  let last_flag = -1
  let window_end = -1
  let sweep_end = 0
  let record_arrival = vector(300) * 0
  let record_right = vector(300) * 0
  let record_flagged = vector(300) * 0
  let record_count = 0
  let settle = -1
  let settle_10 = -1
  let settle_1 = -1
  let settle_01 = -1
  let shadow_10 = -1
  let shadow_1 = -1
  let shadow_01 = -1
  let early = -1
  let late = -1
  let dip = 0
  let index = 0

  while index lt limit
    setplot const
    let old_level = $falling * supply
    let new_level = supply - old_level
    let carry_old = old_level
    if invert
      let carry_old = new_level
    end
    let carry_new = supply - carry_old

    if index = 0
      let arrival = -700e-12
    end
    if index = 1
      let arrival = lo
    end
    if index = 2
      let arrival = hi
    end
    if index gt 2 & index lt 12
      let arrival = (lo + hi) / 2
    end
    if index = 12
      let t_cap = lo
      let arrival = t_cap - 5e-12
    end
    if index = 13
      let arrival = t_cap + 5e-12
    end
    if index = 14
      if full
        let coarse_first = 35
        let end_first = coarse_first + floor((win_width + 50e-12 - t_cap - 20e-12) / 10e-12) + 1
        let inside_first = end_first + 10
        let inside_at = (10 - vector(11)) * 1e-12
        let inside_at[10] = 0.1e-12
        let limit = inside_first + 11
      else
        let end_first = 15
        let end_lo = t_cap + 5e-12
        let end_hi = win_width + 50e-12
        let inside_first = end_first + 9
        let limit = inside_first
        if resolve_end
          let inside_first = end_first + 16
          let inside_at = vector(3) * 0
          let inside_at[0] = 10e-12
          let inside_at[1] = 1e-12
          let inside_at[2] = 0.1e-12
          let limit = inside_first + 3
        end
        let arrival = end_hi
      end
    end
    if full & index ge 14 & index lt coarse_first
      let arrival = t_cap - 10e-12 + (index - 14) * 1e-12
    end
    if index ge coarse_first & index lt end_first
      let arrival = t_cap + 20e-12 + (index - coarse_first) * 10e-12
    end
    if full & index = end_first
      * the last step must find the window closed
      if last_flag lt sweep_end
        let bracketed = bracketed + 1
      end
      let end_lo = last_flag
      let end_hi = last_flag + 10e-12
    end
    if index ge end_first & index lt inside_first
      let arrival = (end_lo + end_hi) / 2
    end
    if index ge inside_first
      * no window: nothing was flagged after t_cap
      if last_flag lt t_cap
        break
      end
      let window_end = last_flag
      let inside = inside_at[index - inside_first]
      let arrival = window_end - inside
    end

    let start = edge2 + arrival - delay - ramp_time / 2
    let finish = start + ramp_time
    alter @vd[pwl] = [ 0 $&old_level $&start $&old_level $&finish $&new_level ]
    let start = edge2 + arrival - delay - carry_ramp / 2
    let finish = start + carry_ramp
    alter @vcarry[pwl] = [ 0 $&carry_old $&start $&carry_old $&finish $&carry_new ]
    tran 2p $&stop 0 5p

    let half = supply / 2
    meas tran d_cross when v(d)=$&half cross=last
    set cross_text = "$&d_cross"
    meas tran q_end find v(q) at=$&sample
    set q_text = "$&q_end"
    meas tran err_end find v(err) at=$&sample
    set err_text = "$&err_end"
    set rise_text = "-1"
    set shadow_text = "-1"
    if err_end gt 0.9 * supply
      meas tran err_rises when v(err)=$&half rise=last
      set rise_text = "$&err_rises"
      if index ge inside_first
        * DR21: how long the shadow latch takes to resolve an arrival just inside the end
        meas tran shadow_settles when v(xdut.shb)=$&half cross=last
        set shadow_text = "$&shadow_settles"
      end
    end
    set dip_text = "0"
    if index = 1
      * DR19: D settled long before the edge while the shadow still holds the old value
      if $falling
        meas tran d_peak max v(d) from=$&edge2 to=$&window_close
        let dip_now = d_peak
      else
        meas tran d_low min v(d) from=$&edge2 to=$&window_close
        let dip_now = supply - d_low
      end
      set dip_text = "$&dip_now"
    end

    * per-trial values move to the constants plot, where the search keeps its state
    setplot const
    let q_end = $q_text
    let err_end = $err_text
    let err_rises = $rise_text
    let shadow_settles = $shadow_text
    let d_cross = $cross_text
    let right = abs(q_end - new_level) lt 0.1 * supply
    let captured = abs(q_end - new_level) lt supply / 2
    let flagged = err_end gt 0.9 * supply
    destroy all
    let trials = trials + 1

    * where D really crossed: trials are placed by the driver's delay in the CLK-low phase,
    * and near the edge the input buffer's load moves D's crossing by a few ps
    let reached = d_cross - edge2
    if index = 0
      let delay = reached - arrival
    else
      let miss = abs(reached - arrival)
      if miss gt arrival_error
        let arrival_error = miss
      end
      let record_arrival[record_count] = arrival
      let record_right[record_count] = right
      let record_flagged[record_count] = flagged
      let record_count = record_count + 1
    end

    if index = 1
      let dip = $dip_text
      let lo_reached = reached
      if right
        let bracketed = bracketed + 1
      end
    end
    if index = 2 & captured = 0
      let bracketed = bracketed + 1
    end
    if index gt 2 & index lt 12
      if captured
        let lo = arrival
        let lo_reached = reached
      else
        let hi = arrival
      end
    end
    if index = 12
      let early = err_end gt supply / 2
      let t_cap_reached = lo_reached
      let miss = abs(reached - t_cap_reached + 5e-12)
      if miss gt offset_error
        let offset_error = miss
      end
    end
    if index = 13
      let late = err_end gt supply / 2
      let miss = abs(reached - t_cap_reached - 5e-12)
      if miss gt offset_error
        let offset_error = miss
      end
    end
    if full = 0 & index = 14 & flagged = 0
      let bracketed = bracketed + 1
    end
    if index gt 0 & flagged & arrival gt last_flag
      let last_flag = arrival
      let last_reached = reached
    end
    if full & index ge 14 & index lt end_first
      let sweep_end = arrival
    end
    if index ge end_first & index lt inside_first
      if flagged
        let end_lo = arrival
      else
        let end_hi = arrival
      end
    end
    if flagged & err_rises - window_close gt settle
      let settle = err_rises - window_close
    end
    if index ge inside_first & flagged
      if abs(inside - 10e-12) lt 1e-15
        let settle_10 = err_rises - window_close
        let shadow_10 = shadow_settles - window_close
      end
      if abs(inside - 1e-12) lt 1e-15
        let settle_1 = err_rises - window_close
        let shadow_1 = shadow_settles - window_close
      end
      if abs(inside - 0.1e-12) lt 1e-15
        let settle_01 = err_rises - window_close
        let shadow_01 = shadow_settles - window_close
      end
    end
    let index = index + 1
  end
  * the window's end is the latest flagged arrival, which the last bisection leaves in end_lo.
  * Trials are counted in the order in which the driver's input moved, which D's own crossing
  * can break by a fraction of a ps at the end; the figures give where D really crossed.
  let window_end = last_flag

  * silent errors: wrong and unflagged no later than the window's end; DR18: unflagged
  * arrivals after t_cap and no later than W - 100 ps
  let silent = 0
  let unflagged = 0
  let position = 0
  while position lt record_count
    let arrival = record_arrival[position]
    if arrival le window_end & record_right[position] = 0 & record_flagged[position] = 0
      let silent = silent + 1
    end
    if arrival gt t_cap & arrival le win_width - 100e-12 & record_flagged[position] = 0
      let unflagged = unflagged + 1
    end
    let position = position + 1
  end

  let t_cap = t_cap_reached
  let window_end = last_reached
  if $falling = 0
    let t_cap_rise = t_cap
    let early_rise = early
    let late_rise = late
    let end_rise = window_end
    let silent_rise = silent
    let unflagged_rise = unflagged
    let settle_rise = settle
    let dip_rise = dip
    let delay_rise = delay
    let settle_rise_10 = settle_10
    let settle_rise_1 = settle_1
    let settle_rise_01 = settle_01
    let shadow_rise_10 = shadow_10
    let shadow_rise_1 = shadow_1
    let shadow_rise_01 = shadow_01
  else
    let t_cap_fall = t_cap
    let early_fall = early
    let late_fall = late
    let end_fall = window_end
    let silent_fall = silent
    let settle_fall = settle
    let dip_fall = dip
    let delay_fall = delay
    let settle_fall_10 = settle_10
    let settle_fall_1 = settle_1
    let settle_fall_01 = settle_01
    let shadow_fall_10 = shadow_10
    let shadow_fall_1 = shadow_1
    let shadow_fall_01 = shadow_01
  end
  destroy all
end

* lowest supply that still flags late data: rises and falls 220, 180 and 120 ps after the
* edge must all end flagged; 0 checks the nominal supply, 1 checks 1.0 V, and 2 to 8 bisect
* to 6 mV. The drivers' delay is measured again at each supply.
let floor_found = -1
if floor_search
  setplot const
  let floor_lo = 1.0
  let floor_hi = vsup
  let floor_found = 1
  let step = 0
  while step lt 9
    setplot const
    if step = 0
      let supply = vsup
    end
    if step = 1
      let supply = floor_lo
    end
    if step gt 1
      let supply = (floor_lo + floor_hi) / 2
    end
    alter vpwr dc = $&supply
    let clock_start = first_edge - edge / 2
    let clock_high = clock_period / 2 - edge
    let window_high = win_width - edge
    alter @vclk[pulse] = [ 0 $&supply $&clock_start $&edge $&edge $&clock_high $&clock_period ]
    alter @vwin[pulse] = [ 0 $&supply $&clock_start $&edge $&edge $&window_high $&clock_period ]
    let passes = 1
    foreach falling 0 1
      foreach arrival_ps 0 220 180 120
        setplot const
        if passes
          let old_level = $falling * supply
          let new_level = supply - old_level
          let carry_old = old_level
          if invert
            let carry_old = new_level
          end
          let carry_new = supply - carry_old
          let arrival = $arrival_ps * 1e-12
          if $arrival_ps = 0
            let arrival = -700e-12
            let delay = 0
          end
          let start = edge2 + arrival - delay - ramp_time / 2
          let finish = start + ramp_time
          alter @vd[pwl] = [ 0 $&old_level $&start $&old_level $&finish $&new_level ]
          let start = edge2 + arrival - delay - carry_ramp / 2
          let finish = start + carry_ramp
          alter @vcarry[pwl] = [ 0 $&carry_old $&start $&carry_old $&finish $&carry_new ]
          tran 2p $&stop 0 5p
          let half = supply / 2
          meas tran d_cross when v(d)=$&half cross=last
          set cross_text = "$&d_cross"
          meas tran err_end find v(err) at=$&sample
          set err_text = "$&err_end"
          setplot const
          let d_cross = $cross_text
          let err_end = $err_text
          destroy all
          let trials = trials + 1
          if $arrival_ps = 0
            let delay = d_cross - edge2 - arrival
          else
            if err_end le 0.9 * supply
              let passes = 0
            end
          end
        end
      end
    end
    setplot const
    if step = 0 & passes = 0
      * the nominal supply already misses one of them
      let floor_found = 0
      let step = 9
    end
    if step = 1 & passes
      let floor_hi = floor_lo
      let step = 9
    end
    if step gt 1 & step lt 9
      if passes
        let floor_hi = supply
      else
        let floor_lo = supply
      end
    end
    let step = step + 1
  end
  let supply = vsup
end

* figures
setplot const
echo "driver = $&driver_index"
let value = 1e12 * t_cap_rise
echo "t_cap_rise = $&value"
let value = 1e12 * t_cap_fall
echo "t_cap_fall = $&value"
* the earlier deadline binds: later data is missed on that edge
let value = 1e12 * ((t_cap_rise + t_cap_fall - abs(t_cap_rise - t_cap_fall)) / 2)
echo "t_cap = $&value"
echo "err_early_rise = $&early_rise"
echo "err_early_fall = $&early_fall"
echo "err_late_rise = $&late_rise"
echo "err_late_fall = $&late_fall"
let value = 1e12 * end_rise
echo "window_end_rise = $&value"
let value = 1e12 * end_fall
echo "window_end_fall = $&value"
let end_ps = 1e12 * ((end_rise + end_fall - abs(end_rise - end_fall)) / 2)
echo "window_end = $&end_ps"
let value = 1e12 * win_width - end_ps
echo "shadow_setup = $&value"
echo "silent_rise = $&silent_rise"
echo "silent_fall = $&silent_fall"
let value = silent_rise + silent_fall
echo "silent = $&value"
let value = 1e12 * settle_rise
echo "err_settle_rise = $&value"
let value = 1e12 * settle_fall
echo "err_settle_fall = $&value"
let value = 1e12 * ((settle_rise + settle_fall + abs(settle_rise - settle_fall)) / 2)
echo "err_settle = $&value"
let value = 1e12 * delay_rise
echo "driver_delay_rise = $&value"
let value = 1e12 * delay_fall
echo "driver_delay_fall = $&value"
let value = 1e12 * arrival_error
echo "arrival_error = $&value"
let value = 1e12 * offset_error
echo "offset_error = $&value"
let value = 1e3 * dip_rise
echo "d_dip_rise_mv = $&value"
let value = 1e3 * dip_fall
echo "d_dip_fall_mv = $&value"
echo "searches_bracketed = $&bracketed"
echo "trials = $&trials"
if full
  echo "late_rise_unflagged = $&unflagged_rise"
end
if resolve_end
  let value = 1e12 * settle_rise_10
  echo "err_settle_rise_10ps = $&value"
  let value = 1e12 * settle_rise_1
  echo "err_settle_rise_1ps = $&value"
  let value = 1e12 * settle_rise_01
  echo "err_settle_rise_0p1ps = $&value"
  let value = 1e12 * settle_fall_10
  echo "err_settle_fall_10ps = $&value"
  let value = 1e12 * settle_fall_1
  echo "err_settle_fall_1ps = $&value"
  let value = 1e12 * settle_fall_01
  echo "err_settle_fall_0p1ps = $&value"
  let value = 1e12 * shadow_rise_10
  echo "shadow_settle_rise_10ps = $&value"
  let value = 1e12 * shadow_rise_1
  echo "shadow_settle_rise_1ps = $&value"
  let value = 1e12 * shadow_rise_01
  echo "shadow_settle_rise_0p1ps = $&value"
  let value = 1e12 * shadow_fall_10
  echo "shadow_settle_fall_10ps = $&value"
  let value = 1e12 * shadow_fall_1
  echo "shadow_settle_fall_1ps = $&value"
  let value = 1e12 * shadow_fall_01
  echo "shadow_settle_fall_0p1ps = $&value"
end
if floor_search
  let value = floor_hi * floor_found - (1 - floor_found)
  echo "flagging_floor_v = $&value"
end
.endc
.end
