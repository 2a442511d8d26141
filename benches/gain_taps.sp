* ============================================================================
* gain_taps.sp    DC gain at 64 and 128 over each full scale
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

* gain select bits from DVDD through dividers that the control block sets
Rsel1u DVDD GAIN_SEL1_D 1e12
Rsel1d GAIN_SEL1_D 0    1
Rsel0u DVDD GAIN_SEL0_D 1e12
Rsel0d GAIN_SEL0_D 0    1

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1

* Each analysis opens a new plot, so every reading is carried as text. The
* end slopes are taken over 5% of full scale, as at 32. The gain over full
* scale is the mean of the two readings around each end, which differs
* from the reading at full scale by under 1e-5 of it and saves two
* operating points.

* ----------------------------------------------------------------------------
* Gain 64, full scale 4.7 mV
* ----------------------------------------------------------------------------
alter rsel0u = 1
alter rsel0d = 1e12
foreach input -4.935m -4.465m -0.235m 0.235m 4.465m 4.935m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  op
  let reading = v(out) - v(vref)
  set g64_$input = "$&reading"
end

let gain_64 = ($g64_4.935m + $g64_4.465m - $g64_-4.465m - $g64_-4.935m) / 18.8m
let mid_64 = ($g64_0.235m - $g64_-0.235m) / 0.47m
let offset_64_uv = 1e6 * ($g64_0.235m + $g64_-0.235m) / (2 * mid_64)
let pos_64 = ($g64_4.935m - $g64_4.465m) / 0.47m
let neg_64 = ($g64_-4.465m - $g64_-4.935m) / 0.47m
let end_slope_64_pct = 100 * (1 - min(pos_64, neg_64) / mid_64)
echo "gain_64 = $&gain_64"
echo "offset_64_uv = $&offset_64_uv"
echo "end_slope_64_pct = $&end_slope_64_pct"

* ----------------------------------------------------------------------------
* Gain 128, full scale 1.8 mV
* ----------------------------------------------------------------------------
alter rsel0u = 1e12
alter rsel0d = 1
alter rsel1u = 1
alter rsel1d = 1e12
foreach input -1.89m -1.71m -0.09m 0.09m 1.71m 1.89m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  op
  let reading = v(out) - v(vref)
  set g128_$input = "$&reading"
end

let gain_128 = ($g128_1.89m + $g128_1.71m - $g128_-1.71m - $g128_-1.89m) / 7.2m
let mid_128 = ($g128_0.09m - $g128_-0.09m) / 0.18m
let offset_128_uv = 1e6 * ($g128_0.09m + $g128_-0.09m) / (2 * mid_128)
let pos_128 = ($g128_1.89m - $g128_1.71m) / 0.18m
let neg_128 = ($g128_-1.71m - $g128_-1.89m) / 0.18m
let end_slope_128_pct = 100 * (1 - min(pos_128, neg_128) / mid_128)
echo "gain_128 = $&gain_128"
echo "offset_128_uv = $&offset_128_uv"
echo "end_slope_128_pct = $&end_slope_128_pct"
.endc
.end
