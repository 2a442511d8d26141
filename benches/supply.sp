* ============================================================================
* supply.sp    AVDD current asleep and awake
* ============================================================================
* Both figures are averages over a transient, because a failed operating point
* falls back to a transient one and can leave the shifters metastable.

.include $ROOT/cells/wb_analog.spice
.include $ROOT/cells/wb_channel.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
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
Ven    en_s  0 pwl(0 0 30u 0 30.005u {vaon})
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
save i(vavdd) v(READY) v(DVDD)
tran 20n 110u

let iavdd = -i(vavdd)
meas tran idd_off avg iavdd from=20u to=29u
meas tran idd_on avg iavdd from=95u to=110u
let idd_off_na = idd_off * 1e9
echo "idd_off_na = $&idd_off_na"

* awake figure only once READY has risen before its window
* A failed measure keeps its old value, so READY starts as never seen.
let t_ready = 1
let ready_level = v(dvdd)[0] / 2
meas tran t_ready when v(ready)=ready_level rise=1
if t_ready < 95e-6
  let idd_on_ua = idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
else
  echo "error: READY did not rise before the supply current window"
end
.endc
.end
