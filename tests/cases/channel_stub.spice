* ============================================================================
* channel_stub.spice    known waveforms in place of the channel
* ============================================================================
* Test input only. OUT ramps linearly to each full-scale step in 30 us, so the
* 0.5% band is entered 0.15 us before the end of the ramp.

.param ready_a = 40u  ready_b = 120u  ready_c = 255u  clamp_back = 76u

.subckt wb_channel AVDD AVSS DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0
Vout  OUT VREF pwl(0 0 5u 0 35u 0.32 75u 0.32 85u 0 115u -0.32
+                  230u -0.32 231u 0 261u -0.32)
Vready READY 0 pwl(0 0 {ready_a} 0 {ready_a+5n} 1.8 75u 1.8 75.005u 0
+                  {ready_b} 0 {ready_b+5n} 1.8 170u 1.8 170.005u 0 {ready_c} 0 {ready_c+5n} 1.8)
Vclamp clamp_d 0 pwl(0 1.8 20u 1.8 20.005u 0 {clamp_back} 0 {clamp_back+5n} 1.8)
Xanalog AVDD clamp_d analog_stub
.ends wb_channel

* bias lines reach 0.5% of their swing at the clamp release (20 us)
.subckt analog_stub AVDD CLAMP_D
Vbn vbn 0 pwl(0 0 10u 0.594 20u 0.597 74u 0.6)
Vcn vcn 0 pwl(0 0 10u 0.8)
Vbp vbp 0 pwl(0 1.8 10u 1.1)
Vcp vcp 0 pwl(0 1.8 10u 0.5)
.ends analog_stub
