* ============================================================================
* noise_density.sp    input-referred noise density, 1 Hz to 10 kHz
* ============================================================================
* The circuit is that of the noise bench. The default solver is kept, since
* KLU breaks .noise.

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

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D wb_analog
Cload OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* spectrum over the plotted range
noise v(out, vref) vinp dec 20 1 10k
setplot noise1
let in_nv = inoise_spectrum * 1e9
let out_uv = onoise_spectrum * 1e6
wrdata noise_density.txt in_nv out_uv

* band of the noise row
noise v(out, vref) vinp dec 20 1 1k
setplot noise4
let vn_in_uvrms = inoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
