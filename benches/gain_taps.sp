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

* test current into OUT, off unless the string is measured
Itest  0 OUT 0

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Gain 64, full scale 4.7 mV
* ----------------------------------------------------------------------------
* Each analysis opens a new plot, so every reading is carried as text. The
* end slopes are taken over 5% of full scale, as at 32.
alter rsel0u = 1
alter rsel0d = 1e12
foreach input -4.935m -4.7m -4.465m -0.235m 0 0.235m 4.465m 4.7m 4.935m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  op
  let reading = v(out) - v(vref)
  set g64_$input = "$&reading"
end

let gain_64 = ($g64_4.7m - $g64_-4.7m) / 9.4m
let mid_64 = ($g64_0.235m - $g64_-0.235m) / 0.47m
let offset_64_uv = 1e6 * $g64_0 / mid_64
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
foreach input -1.89m -1.8m -1.71m -0.09m 0 0.09m 1.71m 1.8m 1.89m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  op
  let reading = v(out) - v(vref)
  set g128_$input = "$&reading"
end

let gain_128 = ($g128_1.8m - $g128_-1.8m) / 3.6m
let mid_128 = ($g128_0.09m - $g128_-0.09m) / 0.18m
let offset_128_uv = 1e6 * $g128_0 / mid_128
let pos_128 = ($g128_1.89m - $g128_1.71m) / 0.18m
let neg_128 = ($g128_-1.71m - $g128_-1.89m) / 0.18m
let end_slope_128_pct = 100 * (1 - min(pos_128, neg_128) / mid_128)
echo "gain_128 = $&gain_128"
echo "offset_128_uv = $&offset_128_uv"
echo "end_slope_128_pct = $&end_slope_128_pct"

* ----------------------------------------------------------------------------
* Output resistance of the current outputs at 128
* ----------------------------------------------------------------------------
* Moving VREF by 20 mV moves the tap and both output drains with it, and
* the string then carries the change of the output current, so
* d(OUT - VREF) / dVREF = R_string / r_out at each end of full scale. The
* change is tens of microvolts, so the tolerances are tightened here. Its
* magnitude is taken, because either sign moves the gain by R_string / r_out.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
foreach input -1.8m 1.8m
  alter vinp dc = 0.9 + $input / 2
  alter vinn dc = 0.9 - $input / 2
  alter vref dc = 0.89
  op
  let reading = v(out) - v(vref)
  set low_$input = "$&reading"
  alter vref dc = 0.91
  op
  let reading = v(out) - v(vref)
  set high_$input = "$&reading"
end
alter vref dc = 0.9

* The string alone, with the core powered down and two test currents, so
* that leakage cancels. The sense switch adds about 1 kOhm at 85 C, where
* the row is taken, and up to 8 kOhm cold.
alter ven dc = 0
alter itest dc = 0.1u
op
let reading = v(out) - v(vref)
set string_low = "$&reading"
alter itest dc = 0.3u
op
let string_kohm = 1e-3 * (v(out) - v(vref) - $string_low) / 0.2u
echo "string_kohm = $&string_kohm"

let ratio_pos = ($high_1.8m - $low_1.8m) / 20m
let ratio_neg = ($high_-1.8m - $low_-1.8m) / 20m
echo "rout_ratio_pos = $&ratio_pos"
echo "rout_ratio_neg = $&ratio_neg"
let worst_ratio = max(abs(ratio_pos), abs(ratio_neg))
let rout_128_mohm = 1e-3 * string_kohm / worst_ratio
echo "rout_128_mohm = $&rout_128_mohm"
.endc
.end
