* ============================================================================
* wb_analog.spice    analog level: core, bias, shifters, tap select, clamp
* ============================================================================
* The loop breaks GP_O/GP_G and GN_O/GN_G are joined here by sharing one net.

.subckt wb_analog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D
+ GAIN_SEL1_D GAIN_SEL0_D

* level shifters
Xshift_en    DVDD AVDD AVSS BIAS_EN_D BIAS_EN   wb_lvlshift
Xshift_clamp DVDD AVDD AVSS CLAMP_D   CLAMP     wb_lvlshift
Xshift_ok    DVDD AVDD AVSS BIAS_OK   BIAS_OK_D wb_lvlshift_ok
Xshift_sel1  DVDD AVDD AVSS GAIN_SEL1_D GAIN_SEL1 wb_lvlshift
Xshift_sel0  DVDD AVDD AVSS GAIN_SEL0_D GAIN_SEL0 wb_lvlshift

* Ro tap select
Xtapsel AVDD AVSS GAIN_SEL1 GAIN_SEL0 SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N wb_tapsel

* bias and core
Xbias  AVDD AVSS VREF BIAS_EN VBN VCN VBP VCP VCPC BIAS_OK           wb_bias
Xcore  AVDD AVSS INP INN OUT VREF BIAS_EN VBN VCN VBP VCP VCPC GP GP GN GN
+      SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N wb_core

* output clamp
Xclamp AVDD AVSS CLAMP OUT VREF wb_clamp

.ends wb_analog
