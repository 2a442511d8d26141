* ============================================================================
* channel.sp    whole channel woken three times by EN
* ============================================================================
* Wake-ups: +10 mV after a long off time, -10 mV after 10 us off, and -10 mV
* again after a long off time.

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

* gain 32
Vgain1 gain1_s 0 0
Rgain1 gain1_s GAIN1 1k
Vgain0 gain0_s 0 0
Rgain0 gain0_s GAIN0 1k

Xchannel AVDD 0 DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0 wb_channel
Cadc   OUT 0 2p

.control
set num_threads=1
save v(OUT) v(VREF) v(READY) v(EN) v(DVDD) v(AVDD) v(xchannel.clamp_d)
+    v(xchannel.xanalog.vbn) v(xchannel.xanalog.vcn) v(xchannel.xanalog.vbp) v(xchannel.xanalog.vcp)
tran 20n 290u

let step = v(out) - v(vref)
let ready_level = v(dvdd)[0] / 2

* READY edges and the readings taken there
meas tran t_ready_a when v(ready)=ready_level rise=1
meas tran t_ready_b when v(ready)=ready_level rise=2
meas tran t_ready_c when v(ready)=ready_level rise=3
meas tran out_ready_a find step at=t_ready_a
meas tran out_ready_b find step at=t_ready_b
meas tran out_ready_c find step at=t_ready_c

* final steps
meas tran final_a avg step from=70u to=74.9u
meas tran final_b avg step from=135u to=139.9u
meas tran final_c avg step from=285u to=290u

* wake time of the first wake-up, last exit from the 0.5% band
let band_a = abs(step - final_a) - 0.005 * abs(final_a)
meas tran t_settle_a when band_a=0 cross=last from=5u to=74.9u
let t_wake_us = (t_settle_a - 5u) * 1e6
echo "t_wake_us = $&t_wake_us"

* gain of the readings at READY
let gain_ready = (out_ready_a - out_ready_b) / 0.02
echo "gain_ready = $&gain_ready"

* EN to READY, longest of three
let ready_a_us = (t_ready_a - 5u) * 1e6
let ready_b_us = (t_ready_b - 85u) * 1e6
let ready_c_us = (t_ready_c - 230u) * 1e6
let t_ready_us = max(max(ready_a_us, ready_b_us), ready_c_us)
echo "t_ready_us = $&t_ready_us"

* reading at READY against the final step
let err_a = 100 * abs(out_ready_a - final_a) / abs(final_a)
let err_b = 100 * abs(out_ready_b - final_b) / abs(final_b)
let err_c = 100 * abs(out_ready_c - final_c) / abs(final_c)
let ready_err_pct = max(err_a, err_c)
echo "ready_err_pct = $&ready_err_pct"
echo "ready_err_short_pct = $&err_b"

* hold of the reading, from READY falling to the clamp engaging
meas tran t_ready_fall when v(ready)=ready_level fall=1
meas tran t_clamp_back when v(xchannel.clamp_d)=ready_level rise=last from=0 to=84u
let clamp_lag_us = (t_clamp_back - t_ready_fall) * 1e6
echo "clamp_lag_us = $&clamp_lag_us"

* bias lines at clamp release, as a share of each line's swing from its off rail
let clamp_level = v(dvdd)[0] / 2
meas tran t_release when v(xchannel.clamp_d)=clamp_level fall=1
meas tran vbn_rel find v(xchannel.xanalog.vbn) at=t_release
meas tran vcn_rel find v(xchannel.xanalog.vcn) at=t_release
meas tran vbp_rel find v(xchannel.xanalog.vbp) at=t_release
meas tran vcp_rel find v(xchannel.xanalog.vcp) at=t_release
meas tran vbn_fin find v(xchannel.xanalog.vbn) at=74u
meas tran vcn_fin find v(xchannel.xanalog.vcn) at=74u
meas tran vbp_fin find v(xchannel.xanalog.vbp) at=74u
meas tran vcp_fin find v(xchannel.xanalog.vcp) at=74u
let err_vbn = abs(vbn_rel - vbn_fin) / abs(vbn_fin)
let err_vcn = abs(vcn_rel - vcn_fin) / abs(vcn_fin)
let err_vbp = abs(vbp_rel - vbp_fin) / abs(v(avdd)[0] - vbp_fin)
let err_vcp = abs(vcp_rel - vcp_fin) / abs(v(avdd)[0] - vcp_fin)
let bias_err_pct = 100 * max(max(err_vbn, err_vcn), max(err_vbp, err_vcp))
echo "bias_err_pct = $&bias_err_pct"

* waveforms of the datasheet's wake-up curve, written into the run folder
set wr_singlescale
set wr_vecnames
let en = v(en)
let clamp = v(xchannel.clamp_d)
let ready = v(ready)
let step_mv = step * 1e3
wrdata wakeup.txt en clamp ready step_mv
.endc
.end
