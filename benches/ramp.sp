* ============================================================================
* ramp.sp    READY through an AVDD ramp and an AVDD dropout
* ============================================================================
* EN is high before AVDD starts its 100 us ramp, so READY must wait for OUT
* to hold its full-scale reading. A dropout after READY must then take READY
* down and the channel must wake again on its own.

.include $ROOT/cells/wb_analog.spice
.include $ROOT/cells/wb_channel.spice

* supplies and reference
Vavdd  AVDD   0 pwl(0 0 10u 0 110u {vdd} 170u {vdd} 175u 0 195u 0 205u {vdd})
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge at full scale
Vinp   inp_s 0 0.905
Vinn   inn_s 0 0.895
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* hub: clock, reset and enable with real edges
Vclk   clk_s 0 pulse(0 {vaon} 0.25u 5n 5n 495n 1u)
Rclk   clk_s CLK 1k
Vrst   rst_s 0 pwl(0 0 1u 0 1.005u {vaon})
Rrst   rst_s RST_N 1k
Ven    en_s  0 pwl(0 0 2u 0 2.005u {vaon})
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
save v(OUT) v(VREF) v(READY) v(DVDD) v(AVDD)
tran 20n 290u

let step = v(out) - v(vref)
let ready_level = v(dvdd)[0] / 2

* first READY against the settled step
meas tran t_ready when v(ready)=ready_level rise=1
meas tran avdd_ready find v(avdd) at=t_ready
meas tran out_ready find step at=t_ready
meas tran final avg step from=160u to=169u
let ramp_err_pct = 100 * abs(out_ready - final) / abs(final)
let ramp_ready_us = t_ready * 1e6
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_ready_us = $&ramp_ready_us"
echo "ramp_avdd_at_ready_v = $&avdd_ready"

* dropout, AVDD below 1.5 V until READY falls
* A failed measure keeps its old value, so both times start where the test fails.
let t_drop = 1
let t_ready_fall = -1
meas tran t_drop when v(avdd)=1.5 fall=1
meas tran t_ready_fall when v(ready)=ready_level fall=1
if t_ready_fall > t_drop
  let drop_ready_us = (t_ready_fall - t_drop) * 1e6
  echo "drop_ready_us = $&drop_ready_us"
else
  echo "error: READY did not fall after AVDD dropped below 1.5 V"
end

* wake-up after the dropout
let t_ready_again = -1
meas tran t_ready_again when v(ready)=ready_level rise=2
if t_ready_again > t_ready_fall
  meas tran out_again find step at=t_ready_again
  let drop_err_pct = 100 * abs(out_again - final) / abs(final)
  echo "drop_err_pct = $&drop_err_pct"
else
  echo "error: READY did not return after the AVDD dropout"
end
.endc
.end
