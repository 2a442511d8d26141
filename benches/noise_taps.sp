* ============================================================================
* noise_taps.sp    input-referred noise at gain 128, 1 Hz to 1 kHz
* ============================================================================
* As the noise bench at 32, with the 16-unit tap. The default solver is
* kept, since KLU breaks .noise.

.include $ROOT/cells/wb_analog.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 dc 0.9 ac 1
Vinn   inn_s 0 dc 0.9
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* enabled, clamp open
Ven    en_d    0 {vaon}
Rsen   en_d    BIAS_EN_D 1k
Vcl    clamp_d 0 0
Rscl   clamp_d CLAMP_D 1k

* gain 128
Vgs1   GAIN_SEL1_D 0 {vaon}
Vgs0   GAIN_SEL0_D 0 0

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1
noise v(out, vref) vinp dec 20 1 1k
setplot noise2
let vn_in_uvrms = inoise_total * 1e6
let vn_out_uvrms = onoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_out_uvrms = $&vn_out_uvrms"
.endc
.end
