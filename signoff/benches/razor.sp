* razor bench: capture deadline, detection window and silent errors of axc7t__razor_1

* One trial is three clock periods. The first edge stores the old value in both the main
* flop and the shadow latch, D moves to the new value at `arrival` after the second edge,
* and Q and ERR are read at the third edge, which is where the integrator samples ERR.
* WIN is an ideal pulse from each rising CLK edge, win_ps wide at half supply (a corner parameter).
.param period=1.5n first=0.3n ramp=50p
.csparam vsup={vdd}
.csparam win_width={win_ps*1e-12}
.csparam clock_period={period}
.csparam first_edge={first}
.csparam ramp_time={ramp}

Vpwr vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vwin win 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {win_ps*1e-12-ramp} {period})
Vd d 0 pulse(0 {vdd} 20n {ramp} {ramp} 10n 40n)
Xdut clk d err q 0 0 vpwr vpwr win axc7t__razor_1
Cq q 0 6f
Cerr err 0 2f

.control
set num_threads=1
let edge2 = first_edge + clock_period
let stop = first_edge + 2 * clock_period
let window_close = edge2 + win_width
let high = 0.9 * vsup
let low = 0.1 * vsup
let half = 0.5 * vsup
let bracketed = 0
let trials = 0

foreach falling 0 1
  setplot const
  let old_level = $falling * vsup
  let new_level = vsup - old_level

  * trial plan: 0 and 1 test the bracket, 2 to 10 bisect it to 1 ps, 11 and 12 sit 5 ps
  * either side of t_cap, 13 to 53 step 1 ps across t_cap, then 10 ps steps to 50 ps past
  * WIN's close, then 1 ps steps across the last flagged arrival
  let lo = -400e-12
  let hi = 112e-12
  let coarse_first = 54
  let coarse_count = 0
  let fine_first = 100000
  let limit = coarse_first + 1
  let sweep_end = -1
  let last_flag = -1
  let silent_at = vector(400) * 0 - 1
  let silent_count = 0
  let settle = -1
  let early = -1
  let late = -1
  let index = 0

  while index lt limit
    setplot const
    if index = 0
      let arrival = lo
    end
    if index = 1
      let arrival = hi
    end
    if index gt 1 & index lt 11
      let arrival = (lo + hi) / 2
    end
    if index = 11
      let t_cap = lo
      let arrival = t_cap - 5e-12
    end
    if index = 12
      let arrival = t_cap + 5e-12
    end
    if index gt 12 & index lt coarse_first
      let arrival = t_cap - 20e-12 + (index - 13) * 1e-12
    end
    if index = coarse_first
      let coarse_count = floor((win_width + 50e-12 - t_cap - 30e-12) / 10e-12) + 1
      let fine_first = coarse_first + coarse_count
      let limit = fine_first + 41
    end
    if index ge coarse_first & index lt fine_first
      let arrival = t_cap + 30e-12 + (index - coarse_first) * 10e-12
    end
    if index = fine_first
      * the last coarse step must find the window closed
      if last_flag lt sweep_end
        let bracketed = bracketed + 1
      end
      let fine_centre = last_flag
      if last_flag lt t_cap
        * nothing was flagged: look just past t_cap, where the window should open
        let fine_centre = t_cap + 40e-12
      end
    end
    if index ge fine_first
      let arrival = fine_centre - 20e-12 + (index - fine_first) * 1e-12
    end

    let start = edge2 + arrival - ramp_time / 2
    alter @vd[pulse] = [ $&old_level $&new_level $&start $&ramp_time $&ramp_time 10e-9 40e-9 ]
    tran 2p $&stop 0 5p
    let sample = v(q)[length(v(q)) - 1]
    set q_text = "$&sample"
    let sample = v(err)[length(v(err)) - 1]
    set err_text = "$&sample"
    set rise_text = "0"
    if sample gt high
      meas tran err_rises when v(err)=$&half rise=last
      set rise_text = "$&err_rises"
    end

    * per-trial values move to the constants plot, where the search keeps its state
    setplot const
    let q_end = $q_text
    let err_end = $err_text
    let err_rises = $rise_text
    let right = abs(q_end - new_level) lt low
    let flagged = err_end gt high
    destroy all
    let trials = trials + 1

    if index = 0 & right
      let bracketed = bracketed + 1
    end
    if index = 1 & abs(q_end - new_level) gt half
      let bracketed = bracketed + 1
    end
    if index gt 1 & index lt 11
      if abs(q_end - new_level) lt half
        let lo = arrival
      else
        let hi = arrival
      end
    end
    if index = 11
      let early = err_end gt half
    end
    if index = 12
      let late = err_end gt half
    end
    if index gt 12
      let sweep_end = arrival
      if flagged
        if arrival gt last_flag
          let last_flag = arrival
        end
        if err_rises - window_close gt settle
          let settle = err_rises - window_close
        end
      end
      if right = 0 & flagged = 0
        let silent_at[silent_count] = arrival
        let silent_count = silent_count + 1
      end
    end
    let index = index + 1
  end

  * a silent error counts when it lies inside the window, before the last flagged arrival
  let silent = 0
  let position = 0
  while position lt silent_count
    if silent_at[position] le last_flag
      let silent = silent + 1
    end
    let position = position + 1
  end

  if $falling = 0
    let t_cap_rise = t_cap
    let early_rise = early
    let late_rise = late
    let end_rise = last_flag
    let silent_rise = silent
    let settle_rise = settle
  else
    let t_cap_fall = t_cap
    let early_fall = early
    let late_fall = late
    let end_fall = last_flag
    let silent_fall = silent
    let settle_fall = settle
  end
  destroy all
end

* figures
setplot const
let t_cap_ps = 1e12 * t_cap_rise
echo "t_cap_rise = $&t_cap_ps"
let t_cap_ps = 1e12 * t_cap_fall
echo "t_cap_fall = $&t_cap_ps"
* the earlier deadline binds: later data is missed on that edge
let t_cap_ps = 1e12 * ((t_cap_rise + t_cap_fall - abs(t_cap_rise - t_cap_fall)) / 2)
echo "t_cap = $&t_cap_ps"
echo "err_early_rise = $&early_rise"
echo "err_early_fall = $&early_fall"
echo "err_late_rise = $&late_rise"
echo "err_late_fall = $&late_fall"
let end_ps = 1e12 * end_rise
echo "window_end_rise = $&end_ps"
let end_ps = 1e12 * end_fall
echo "window_end_fall = $&end_ps"
let end_ps = 1e12 * ((end_rise + end_fall - abs(end_rise - end_fall)) / 2)
echo "window_end = $&end_ps"
let setup_ps = 1e12 * win_width - end_ps
echo "shadow_setup = $&setup_ps"
echo "silent_rise = $&silent_rise"
echo "silent_fall = $&silent_fall"
let silent_total = silent_rise + silent_fall
echo "silent = $&silent_total"
let settle_ps = 1e12 * settle_rise
echo "err_settle_rise = $&settle_ps"
let settle_ps = 1e12 * settle_fall
echo "err_settle_fall = $&settle_ps"
let settle_ps = 1e12 * ((settle_rise + settle_fall + abs(settle_rise - settle_fall)) / 2)
echo "err_settle = $&settle_ps"
echo "searches_bracketed = $&bracketed"
echo "trials = $&trials"
.endc
.end
