* ============================================================================
* cmstep_stub.spice    known waveforms in place of the channel
* ============================================================================
* Test input only. OUT sits at -0.32 V, jumps by bump at 71 us and returns
* linearly to -0.32 V + shift by 79 us.

.param ready_at = 45u  bump = 5m  shift = 0

.subckt wb_channel AVDD AVSS DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0
Vout   OUT VREF pwl(0 -0.32 70u -0.32 71u {-0.32+bump} 79u {-0.32+shift})
Vready READY 0 pwl(0 0 {ready_at} 0 {ready_at+5n} 1.8)
.ends wb_channel
