* ============================================================================
* rout.sp    output resistance of the current outputs at 128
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

* gain 128
Vgs1   GAIN_SEL1_D 0 {vaon}
Vgs0   GAIN_SEL0_D 0 0

* test current into OUT, off unless the string is measured
Itest  0 OUT 0

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+    wb_analog
Cload OUT 0 2p

.control
set num_threads=1

* Moving VREF by 20 mV moves the tap and both output drains with it, and
* the string then carries the change of the output current, so
* d(OUT - VREF) / dVREF = -R_string / (R_string + r_out) at each end of
* full scale. Its magnitude is taken, because either sign moves the gain
* by the same share. The change is tens of microvolts, under the default
* tolerance of an operating point, so the tolerances are tightened, and the
* readings are taken from their own plots (op1 to op6) rather than as text.
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* -1.8 mV, VREF 0.89 V and 0.91 V
alter vinp dc = 0.8991
alter vinn dc = 0.9009
alter vref dc = 0.89
op
let reading = v(out) - v(vref)
alter vref dc = 0.91
op
let reading = v(out) - v(vref)

* +1.8 mV
alter vinp dc = 0.9009
alter vinn dc = 0.8991
alter vref dc = 0.89
op
let reading = v(out) - v(vref)
alter vref dc = 0.91
op
let reading = v(out) - v(vref)

* The string alone, with the core powered down and two test currents, so
* that leakage cancels. The sense switch adds about 1 kOhm at 85 C, where
* the row is taken, and up to 8 kOhm cold. The reading is about 0.2 V, and
* with the core off some nodes float, which the tight current tolerance
* would not let converge, so the tolerances return to ngspice's defaults.
option reltol=1e-3 vntol=1e-6 abstol=1e-12
alter vref dc = 0.9
alter ven dc = 0
alter itest dc = 0.1u
op
let reading = v(out) - v(vref)
alter itest dc = 0.3u
op
let reading = v(out) - v(vref)

let string_kohm = 1e-3 * (op6.reading - op5.reading) / 0.2u
let ratio_neg = (op2.reading - op1.reading) / 20m
let ratio_pos = (op4.reading - op3.reading) / 20m
let worst_ratio = max(abs(ratio_pos), abs(ratio_neg))
let rout_128_mohm = 1e-3 * string_kohm * (1 / worst_ratio - 1)
echo "string_kohm = $&string_kohm"
echo "rout_ratio_pos = $&ratio_pos"
echo "rout_ratio_neg = $&ratio_neg"
echo "rout_128_mohm = $&rout_128_mohm"
.endc
.end
