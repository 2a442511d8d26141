* ============================================================================
* wakeup.sp    first wake-up of the whole channel by EN
* ============================================================================
* The stimulus is that of the channel bench, which wakes the channel at 5 us
* after a long off time with +10 mV on the bridge. The run stops before its
* second wake-up.

.include $ROOT/cells/wb_analog.spice
.include $ROOT/cells/wb_channel.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 pwl(0 0.905 78u 0.905 79u 0.895)
Vinn   inn_s 0 pwl(0 0.895 78u 0.895 79u 0.905)
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* hub: clock, reset and enable with real edges
Vclk   clk_s 0 pulse(0 {vaon} 0.25u 5n 5n 495n 1u)
Rclk   clk_s CLK 1k
Vrst   rst_s 0 pwl(0 0 1u 0 1.005u {vaon})
Rrst   rst_s RST_N 1k
Ven    en_s  0 pwl(0 0 5u 0 5.005u {vaon} 75u {vaon} 75.005u 0 85u 0 85.005u {vaon}
+                  170u {vaon} 170.005u 0 230u 0 230.005u {vaon})
Ren    en_s  EN 1k

Xchannel AVDD 0 DVDD INP INN OUT VREF EN CLK RST_N READY wb_channel
Cadc   OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT) v(VREF) v(READY) v(EN) v(DVDD) v(xchannel.clamp_d)
tran 20n 80u

* waveforms, with OUT as its step from VREF
let en = v(en)
let clamp = v(xchannel.clamp_d)
let ready = v(ready)
let step_mv = (v(out) - v(vref)) * 1e3
wrdata wakeup.txt en clamp ready step_mv

* wake time as the channel bench takes it, last exit from the 0.5% band
let step = v(out) - v(vref)
let ready_level = v(dvdd)[0] / 2
meas tran t_ready_a when v(ready)=ready_level rise=1
meas tran final_a avg step from=70u to=74.9u
let band_a = abs(step - final_a) - 0.005 * abs(final_a)
meas tran t_settle_a when band_a=0 cross=last from=5u to=74.9u
let t_wake_us = (t_settle_a - 5u) * 1e6
let t_ready_us = (t_ready_a - 5u) * 1e6
let final_mv = final_a * 1e3
echo "t_wake_us = $&t_wake_us"
echo "t_ready_us = $&t_ready_us"
echo "final_mv = $&final_mv"
.endc
.end
