* D pin: capacitance of axc7t__razor_1's D in every CLK and WIN state

* CLK and WIN are held at each of their four levels while D ramps up and back down in
* 100 ps; the charge that D's source delivers on each edge over the swing is the pin's
* capacitance (fF). An ideal source drives D here, because the figure is the load that
* the pin puts on whatever drives it.
.csparam vsup={vdd}
Vpwr vpwr 0 {vdd}
Vclk clk 0 0
Vwin win 0 0
Vd d 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0)
Xdut clk d err q 0 0 vpwr vpwr win axc7t__razor_1
Cq q 0 6f
Cerr err 0 4f

.control
set num_threads=1
foreach clock 0 1
  foreach window 0 1
    let clock_level = $clock * vsup
    let window_level = $window * vsup
    alter vclk dc = $&clock_level
    alter vwin dc = $&window_level
    tran 1p 2.5n 0 5p
    let into = -i(vd)
    meas tran rise_charge integ into from=0.45n to=1.2n
    meas tran fall_charge integ into from=1.45n to=2.2n
    let rise_ff = 1e15 * rise_charge / vsup
    let fall_ff = -1e15 * fall_charge / vsup
    echo "d_pin_ff = $&rise_ff"
    echo "d_pin_ff = $&fall_ff"
    echo "d_pin_clk{$clock}_win{$window}_rise_ff = $&rise_ff"
    echo "d_pin_clk{$clock}_win{$window}_fall_ff = $&fall_ff"
    destroy all
  end
end
.endc
.end
