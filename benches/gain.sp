* ============================================================================
* gain.sp    DC differential gain over full scale
* ============================================================================

.include $ROOT/cells/wb_analog.spice

* KLU solves each operating point about a quarter faster here. It breaks
* .noise, so the noise bench keeps the default solver.
.option klu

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

* gain 32
Vgs1   GAIN_SEL1_D 0 0
Vgs0   GAIN_SEL0_D 0 0

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1

* OUT - VREF at each differential input; each analysis opens a new plot,
* so every reading is carried as text
foreach input -10.5m -10m -9.5m -0.5m 0 0.5m 9.5m 10m 10.5m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  op
  let reading = v(out) - v(vref)
  set out_$input = "$&reading"
end

* full scale, both signs
let out_pos = $out_10m
let out_neg = $out_-10m
let gain = (out_pos - out_neg) / 0.02
echo "gain = $&gain"
echo "out_pos_v = $&out_pos"
echo "out_neg_v = $&out_neg"

* input-referred offset
let gain_mid = ($out_0.5m - $out_-0.5m) / 1m
let offset_uv = 1e6 * $out_0 / gain_mid
echo "offset_uv = $&offset_uv"

* slope at each end of full scale against the middle, with this sample's offset
let slope_pos = ($out_10.5m - $out_9.5m) / 1m
let slope_neg = ($out_-9.5m - $out_-10.5m) / 1m
let end_slope_pct = 100 * (1 - min(slope_pos, slope_neg) / gain_mid)
echo "end_slope_pct = $&end_slope_pct"
.endc
.end
