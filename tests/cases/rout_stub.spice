* ============================================================================
* rout_stub.spice    current outputs of known output resistance
* ============================================================================
* Test input only. Enabled, a transconductor drives the string Rs from OUT
* to VREF and has an output resistance of rpos or rneg to a fixed 0.9 V,
* by the sign of the input. A leakage current flows in either state.

.param gm = 1m  rs = 800k  rpos = 300meg  rneg = 500meg  leak = 5n

.subckt wb_analog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D
+ GAIN_SEL1_D GAIN_SEL0_D
Rs    OUT  VREF  {rs}
Ileak OUT  0     {leak}
Vfix  FIX  0     0.9
Ben   EN   0     v = v(BIAS_EN_D) > 0.9 ? 1 : 0
Bout  0    OUT   i = v(EN) * (gm * (v(INP) - v(INN))
+                  - (v(OUT) - v(FIX)) / (v(INP) > v(INN) ? rpos : rneg))
.ends wb_analog
