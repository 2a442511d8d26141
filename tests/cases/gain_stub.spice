* ============================================================================
* gain_stub.spice    known transfer curve in place of the channel
* ============================================================================
* Test input only. OUT - VREF = g x + q x^2 - k x^3, with x the differential
* input plus the offset. Powers are written as products, because ngspice's ^
* takes the magnitude of a negative base.

.param g = 32  q = 0  k = 0  offset = 0

.subckt wb_analog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D
+ GAIN_SEL1_D GAIN_SEL0_D
Bx   X   0    v = v(INP) - v(INN) + offset
Bout OUT VREF v = g * v(X) + q * v(X) * v(X) - k * v(X) * v(X) * v(X)
.ends wb_analog
