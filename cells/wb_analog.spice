* ============================================================================
* wb_analog.spice    analog level: core, bias, shifters and clamp
* ============================================================================
* The loop breaks GP_O/GP_G and GN_O/GN_G are joined here by sharing one net.

.subckt wb_analog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D

* level shifters
Xshift_en    DVDD AVDD AVSS BIAS_EN_D BIAS_EN   wb_lvlshift
Xshift_clamp DVDD AVDD AVSS CLAMP_D   CLAMP     wb_lvlshift
Xshift_ok    DVDD AVDD AVSS BIAS_OK   BIAS_OK_D wb_lvlshift_ok

* bias and core
Xbias  AVDD AVSS VREF BIAS_EN VBN VCN VBP VCP VCPC BIAS_OK           wb_bias
Xcore  AVDD AVSS INP INN OUT VREF BIAS_EN VBN VCN VBP VCP VCPC GP GP GN GN wb_core

* output clamp
Xclamp AVDD AVSS CLAMP OUT VREF wb_clamp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Nets between the cells. Wiring inside wb_core comes from its extraction.
Cwire_out  OUT  AVSS 100f
Cwire_vbn  VBN  AVSS 100f
Cwire_vcn  VCN  AVSS 100f
Cwire_vbp  VBP  AVSS 100f
Cwire_vcp  VCP  AVSS 100f
Cwire_vcpc VCPC AVSS 100f

.ends wb_analog
