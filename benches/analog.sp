* ============================================================================
* analog.sp    DC gain of the drawn macro at gain 32
* ============================================================================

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

* enabled, clamp open, gain 32
Ven    BIAS_EN_D   0 {vaon}
Vcl    CLAMP_D     0 0
Vgs1   GAIN_SEL1_D 0 0
Vgs0   GAIN_SEL0_D 0 0

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1

* full scale, both signs
alter vinp dc = 0.905
alter vinn dc = 0.895
op
let out_pos = v(out) - v(vref)
set out_pos_text = "$&out_pos"
let bias_ok = v(bias_ok_d)
set bias_ok_text = "$&bias_ok"
alter vinp dc = 0.895
alter vinn dc = 0.905
op
let out_neg = v(out) - v(vref)

* each analysis opens a new plot, so the first results are carried as text
let out_pos = $out_pos_text
let gain = (out_pos - out_neg) / 0.02
echo "gain = $&gain"
echo "out_pos_v = $&out_pos"
echo "out_neg_v = $&out_neg"
echo "bias_ok_v = $bias_ok_text"
.endc
.end
