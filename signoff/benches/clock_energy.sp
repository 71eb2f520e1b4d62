* clock energy: axc7t__razor_1 against sky130_fd_sc_hd__dfxtp_1, D held and D toggling

* Each flop has its own supply and its own clock, window and D sources, so that every
* energy is read from the source that delivers it. D is held low in one copy of each flop,
* high in another, and toggles once a period in a third, 600 ps before the rising edge.
* CLK, WIN and the toggling D ramp with the slew of the buffer that drives nine flops
* (slew_ps, 10 to 90 %). Q carries 6 fF and ERR 4 fF, as in the razor bench. The energy of
* the fourth and fifth periods is averaged.
.param period=1.5n first=0.3n
.param edge={slew_ps*1.25e-12}
.csparam clock_period={period}
.csparam first_edge={first}
.csparam vsup={vdd}

Vrl_pwr rl_pwr 0 {vdd}
Vrh_pwr rh_pwr 0 {vdd}
Vrt_pwr rt_pwr 0 {vdd}
Vkl_pwr kl_pwr 0 {vdd}
Vkh_pwr kh_pwr 0 {vdd}
Vkt_pwr kt_pwr 0 {vdd}
Vhigh high 0 {vdd}
Vrl_clk rl_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vrh_clk rh_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vrt_clk rt_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vkl_clk kl_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vkh_clk kh_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vkt_clk kt_clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vrl_win rl_win 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {win_ps*1e-12-edge} {period})
Vrh_win rh_win 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {win_ps*1e-12-edge} {period})
Vrt_win rt_win 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {win_ps*1e-12-edge} {period})
Vrt_d rt_d 0 pulse(0 {vdd} {first+period-600p-edge/2} {edge} {edge} {period-edge} {2*period})
Vkt_d kt_d 0 pulse(0 {vdd} {first+period-600p-edge/2} {edge} {edge} {period-edge} {2*period})

Xrl rl_clk 0 rl_err rl_q 0 0 rl_pwr rl_pwr rl_win axc7t__razor_1
Xrh rh_clk high rh_err rh_q 0 0 rh_pwr rh_pwr rh_win axc7t__razor_1
Xrt rt_clk rt_d rt_err rt_q 0 0 rt_pwr rt_pwr rt_win axc7t__razor_1
Xkl kl_clk 0 0 0 kl_pwr kl_pwr kl_q sky130_fd_sc_hd__dfxtp_1
Xkh kh_clk high 0 0 kh_pwr kh_pwr kh_q sky130_fd_sc_hd__dfxtp_1
Xkt kt_clk kt_d 0 0 kt_pwr kt_pwr kt_q sky130_fd_sc_hd__dfxtp_1
Crl_q rl_q 0 6f
Crh_q rh_q 0 6f
Crt_q rt_q 0 6f
Ckl_q kl_q 0 6f
Ckh_q kh_q 0 6f
Ckt_q kt_q 0 6f
Crl_err rl_err 0 4f
Crh_err rh_err 0 4f
Crt_err rt_err 0 4f

.control
set num_threads=1
let stop = first_edge + 5 * clock_period
tran 1p $&stop 0 5p
let from = first_edge + 3 * clock_period - clock_period / 4
let to = from + 2 * clock_period

* energy from each supply, and from each clock, window or D source the energy that a CMOS
* driver draws to deliver its charge: the supply voltage times the charge that flows into
* the pin (fJ)
foreach copy rl rh rt kl kh kt
  let draw = -v({$copy}_pwr) * i(v{$copy}_pwr)
  meas tran {$copy}_supply integ draw from=$&from to=$&to
  let draw = -i(v{$copy}_clk) * (-i(v{$copy}_clk) gt 0)
  meas tran {$copy}_clock_charge integ draw from=$&from to=$&to
end
foreach copy rl rh rt
  let draw = -i(v{$copy}_win) * (-i(v{$copy}_win) gt 0)
  meas tran {$copy}_window_charge integ draw from=$&from to=$&to
end
foreach copy rt kt
  let draw = -i(v{$copy}_d) * (-i(v{$copy}_d) gt 0)
  meas tran {$copy}_d_charge integ draw from=$&from to=$&to
end
meas tran rt_err_peak max v(rt_err) from=$&from to=$&to

* D held: per period, mean of D low and D high
let razor_supply = 1e15 * (rl_supply + rh_supply) / 4
let razor_clock = 1e15 * vsup * (rl_clock_charge + rh_clock_charge) / 4
let razor_window = 1e15 * vsup * (rl_window_charge + rh_window_charge) / 4
let kit_supply = 1e15 * (kl_supply + kh_supply) / 4
let kit_clock = 1e15 * vsup * (kl_clock_charge + kh_clock_charge) / 4
let razor = razor_supply + razor_clock + razor_window
let kit = kit_supply + kit_clock
let ratio = razor / kit
echo "razor_supply_fj = $&razor_supply"
echo "razor_clock_fj = $&razor_clock"
echo "razor_window_fj = $&razor_window"
echo "razor_fj = $&razor"
echo "kit_supply_fj = $&kit_supply"
echo "kit_clock_fj = $&kit_clock"
echo "kit_fj = $&kit"
echo "ratio = $&ratio"

* D toggling: per period, Q changing every cycle
let razor_toggle_d = 1e15 * vsup * rt_d_charge / 2
let razor_toggle = 1e15 * (rt_supply + vsup * (rt_clock_charge + rt_window_charge)) / 2 + razor_toggle_d
let kit_toggle_d = 1e15 * vsup * kt_d_charge / 2
let kit_toggle = 1e15 * (kt_supply + vsup * kt_clock_charge) / 2 + kit_toggle_d
let toggle_ratio = razor_toggle / kit_toggle
echo "razor_toggle_fj = $&razor_toggle"
echo "razor_toggle_d_fj = $&razor_toggle_d"
echo "kit_toggle_fj = $&kit_toggle"
echo "kit_toggle_d_fj = $&kit_toggle_d"
echo "toggle_ratio = $&toggle_ratio"
let err_peak = rt_err_peak / vsup
echo "toggle_err_peak = $&err_peak"
.endc
.end
