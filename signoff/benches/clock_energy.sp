* clock energy: axc7t__razor_1 against sky130_fd_sc_hd__dfxtp_1 with D held

* Each flop has its own supply and its own clock source, so that every energy is read from
* the source that delivers it. D is held low for one copy of each flop and high for the other,
* Q carries 6 fF, and the energy of the fourth and fifth periods is averaged over both copies.
.param period=1.5n first=0.3n ramp=50p
.csparam clock_period={period}
.csparam first_edge={first}
.csparam vsup={vdd}

Vrl_pwr rl_pwr 0 {vdd}
Vrh_pwr rh_pwr 0 {vdd}
Vkl_pwr kl_pwr 0 {vdd}
Vkh_pwr kh_pwr 0 {vdd}
Vhigh high 0 {vdd}
Vrl_clk rl_clk 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vrh_clk rh_clk 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vkl_clk kl_clk 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vkh_clk kh_clk 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vrl_win rl_win 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {win_ps*1e-12-ramp} {period})
Vrh_win rh_win 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {win_ps*1e-12-ramp} {period})

Xrl rl_clk 0 rl_err rl_q 0 0 rl_pwr rl_pwr rl_win axc7t__razor_1
Xrh rh_clk high rh_err rh_q 0 0 rh_pwr rh_pwr rh_win axc7t__razor_1
Xkl kl_clk 0 0 0 kl_pwr kl_pwr kl_q sky130_fd_sc_hd__dfxtp_1
Xkh kh_clk high 0 0 kh_pwr kh_pwr kh_q sky130_fd_sc_hd__dfxtp_1
Crl_q rl_q 0 6f
Crh_q rh_q 0 6f
Ckl_q kl_q 0 6f
Ckh_q kh_q 0 6f
Crl_err rl_err 0 2f
Crh_err rh_err 0 2f

.control
set num_threads=1
let stop = first_edge + 5 * clock_period
tran 1p $&stop 0 5p
let from = first_edge + 3 * clock_period - clock_period / 4
let to = from + 2 * clock_period

* energy from each supply, and from each clock or window driver the energy that a CMOS
* driver draws to deliver its charge: the supply voltage times the charge that flows into
* the pin (fJ)
foreach copy rl rh kl kh
  let draw = -v({$copy}_pwr) * i(v{$copy}_pwr)
  meas tran {$copy}_supply integ draw from=$&from to=$&to
  let draw = -i(v{$copy}_clk) * (-i(v{$copy}_clk) gt 0)
  meas tran {$copy}_clock_charge integ draw from=$&from to=$&to
end
foreach copy rl rh
  let draw = -i(v{$copy}_win) * (-i(v{$copy}_win) gt 0)
  meas tran {$copy}_window_charge integ draw from=$&from to=$&to
end

* per period, mean of D low and D high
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
.endc
.end
