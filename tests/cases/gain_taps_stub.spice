* ============================================================================
* gain_taps_stub.spice    known transfer curve at each gain setting
* ============================================================================
* Test input only. OUT - VREF = m (g x + q x^2 - k x^3), with x the
* differential input plus the offset and m = 1, 2 or 4 for the bits 00, 01
* and 10. Powers are written as products, because ngspice's ^ takes the
* magnitude of a negative base.

.param g = 32  q = 0  k = 0  offset = 0

.subckt wb_analog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D
+ GAIN_SEL1_D GAIN_SEL0_D
Bm   M   0    v = v(GAIN_SEL1_D) > 0.9 ? 4 : (v(GAIN_SEL0_D) > 0.9 ? 2 : 1)
Bx   X   0    v = v(INP) - v(INN) + offset
Bout OUT VREF v = v(M) * (g * v(X) + q * v(X) * v(X) - k * v(X) * v(X) * v(X))
.ends wb_analog
