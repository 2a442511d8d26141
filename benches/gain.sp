* ============================================================================
* gain.sp    DC differential gain over full scale
* ============================================================================

.include $ROOT/cells/wb_analog.spice

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vdvdd  DVDD   0 {vaon}
Vref   vref_s 0 0.9
Rref   vref_s VREF 1k

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 0.9
Vinn   inn_s 0 0.9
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

* full scale, both signs
alter vinp dc = 0.905
alter vinn dc = 0.895
op
let out_pos = v(out) - v(vref)
set out_pos_text = "$&out_pos"
alter vinp dc = 0.895
alter vinn dc = 0.905
op
let out_neg = v(out) - v(vref)

* each analysis opens a new plot, so the first result is carried as text
let out_pos = $out_pos_text
let gain = (out_pos - out_neg) / 0.02
echo "gain = $&gain"
echo "out_pos_v = $&out_pos"
echo "out_neg_v = $&out_neg"
.endc
.end
