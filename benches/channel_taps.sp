* ============================================================================
* channel_taps.sp    whole channel woken at gain 128, then at 64
* ============================================================================
* Wake-ups at 128: +1.8 mV after a long off time, -1.8 mV after 10 us off,
* -1.8 mV after a long off time. GAIN then changes to 64 in OFF and the
* channel wakes with +4.7 mV.

.include $ROOT/cells/wb_analog.spice
.include $ROOT/cells/wb_channel.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 pwl(0 0.9009 78u 0.9009 79u 0.8991 288u 0.8991 289u 0.90235)
Vinn   inn_s 0 pwl(0 0.8991 78u 0.8991 79u 0.9009 288u 0.9009 289u 0.89765)
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* hub: clock, reset, enable and gain with real edges
Vclk   clk_s 0 pulse(0 {vaon} 0.25u 5n 5n 495n 1u)
Rclk   clk_s CLK 1k
Vrst   rst_s 0 pwl(0 0 1u 0 1.005u {vaon})
Rrst   rst_s RST_N 1k
Ven    en_s  0 pwl(0 0 5u 0 5.005u {vaon} 75u {vaon} 75.005u 0 85u 0 85.005u {vaon}
+                  150u {vaon} 150.005u 0 210u 0 210.005u {vaon} 280u {vaon} 280.005u 0
+                  340u 0 340.005u {vaon})
Ren    en_s  EN 1k
Vgain1 gain1_s 0 pwl(0 {vaon} 285u {vaon} 285.005u 0)
Rgain1 gain1_s GAIN1 1k
Vgain0 gain0_s 0 pwl(0 0 285u 0 285.005u {vaon})
Rgain0 gain0_s GAIN0 1k

Xchannel AVDD 0 DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0 wb_channel
Cadc   OUT 0 2p

.control
set num_threads=1
save v(OUT) v(VREF) v(READY) v(EN) v(DVDD)
tran 20n 410u

let step = v(out) - v(vref)
let ready_level = v(dvdd)[0] / 2

* READY edges and the readings taken there
meas tran t_ready_a when v(ready)=ready_level rise=1
meas tran t_ready_b when v(ready)=ready_level rise=2
meas tran t_ready_c when v(ready)=ready_level rise=3
meas tran t_ready_d when v(ready)=ready_level rise=4
meas tran out_ready_a find step at=t_ready_a
meas tran out_ready_b find step at=t_ready_b
meas tran out_ready_c find step at=t_ready_c
meas tran out_ready_d find step at=t_ready_d

* final steps
meas tran final_a avg step from=70u to=74.9u
meas tran final_b avg step from=145u to=149.9u
meas tran final_c avg step from=275u to=279.9u
meas tran final_d avg step from=400u to=410u

* wake time at 128, last exit from the 0.5% band
let band_a = abs(step - final_a) - 0.005 * abs(final_a)
meas tran t_settle_a when band_a=0 cross=last from=5u to=74.9u
let t_wake_us = (t_settle_a - 5u) * 1e6
echo "t_wake_us = $&t_wake_us"

* gain of the readings at READY
let gain_ready = (out_ready_a - out_ready_b) / 3.6m
echo "gain_ready = $&gain_ready"

* EN to READY at 128, longest of three
let ready_a_us = (t_ready_a - 5u) * 1e6
let ready_b_us = (t_ready_b - 85u) * 1e6
let ready_c_us = (t_ready_c - 210u) * 1e6
let t_ready_us = max(max(ready_a_us, ready_b_us), ready_c_us)
echo "t_ready_us = $&t_ready_us"

* readings at READY against the final step
let err_a = 100 * abs(out_ready_a - final_a) / abs(final_a)
let err_b = 100 * abs(out_ready_b - final_b) / abs(final_b)
let err_c = 100 * abs(out_ready_c - final_c) / abs(final_c)
let ready_err_pct = max(err_a, err_c)
echo "ready_err_pct = $&ready_err_pct"
echo "ready_err_short_pct = $&err_b"

* gain 64
let t_ready_64_us = (t_ready_d - 340u) * 1e6
let ready_err_64_pct = 100 * abs(out_ready_d - final_d) / abs(final_d)
let gain_ready_64 = out_ready_d / 4.7m
echo "t_ready_64_us = $&t_ready_64_us"
echo "ready_err_64_pct = $&ready_err_64_pct"
echo "gain_ready_64 = $&gain_ready_64"

* waveforms of the datasheet's wake-up curve, written into the run folder
set wr_singlescale
set wr_vecnames
let en = v(en)
let ready = v(ready)
let step_mv = step * 1e3
wrdata wakeup.txt en ready step_mv
.endc
.end
