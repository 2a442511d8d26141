* ============================================================================
* cmstep.sp    common-mode step on the bridge while READY
* ============================================================================
* The channel wakes with -10 mV and both bridge inputs then rise by 20 mV in
* 1 us, 22 us after READY, so the step lands on settled loops.

.include $ROOT/cells/wb_analog.spice
.include $ROOT/cells/wb_channel.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 pwl(0 0.895 70u 0.895 71u 0.915)
Vinn   inn_s 0 pwl(0 0.905 70u 0.905 71u 0.925)
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* hub: clock, reset and enable with real edges
Vclk   clk_s 0 pulse(0 {vaon} 0.25u 5n 5n 495n 1u)
Rclk   clk_s CLK 1k
Vrst   rst_s 0 pwl(0 0 1u 0 1.005u {vaon})
Rrst   rst_s RST_N 1k
Ven    en_s  0 pwl(0 0 5u 0 5.005u {vaon})
Ren    en_s  EN 1k

* gain 32
Vgain1 gain1_s 0 0
Rgain1 gain1_s GAIN1 1k
Vgain0 gain0_s 0 0
Rgain0 gain0_s GAIN0 1k

Xchannel AVDD 0 DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0 wb_channel
Cadc   OUT 0 2p

.control
set num_threads=1
save v(OUT) v(VREF) v(READY) v(DVDD)
tran 20n 100u

let step = v(out) - v(vref)
let ready_level = v(dvdd)[0] / 2

* the step must land in READY, or no figure is given
meas tran t_ready when v(ready)=ready_level rise=1
let ready_margin_us = (70u - t_ready) * 1e6

* largest excursion from the reading before the step
meas tran before_cm avg step from=68u to=70u
let cm_move = abs(step - before_cm)
meas tran cm_peak max cm_move from=70u to=98u
let cm_step_mv = cm_peak * 1e3

* recovery, last time outside 0.5% of the settled reading
meas tran after_cm avg step from=95u to=100u
let outside = (abs(step - after_cm) - 0.005 * abs(after_cm)) gt 0
let outside_time = outside * (time - 70u)
meas tran last_outside max outside_time from=70u to=98u
let cm_recover_us = last_outside * 1e6

if ready_margin_us > 0
  echo "ready_margin_us = $&ready_margin_us"
  echo "cm_step_mv = $&cm_step_mv"
  echo "cm_recover_us = $&cm_recover_us"
else
  echo "cmstep: READY did not rise before the step"
end
.endc
.end
