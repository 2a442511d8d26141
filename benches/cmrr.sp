* ============================================================================
* cmrr.sp    common-mode rejection at 50 Hz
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
Vinp   inp_s 0 dc 0.9 ac 1
Vinn   inn_s 0 dc 0.9 ac 1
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

* common mode
ac lin 1 50 50
let gain_cm = abs(v(out) - v(vref))
set gain_cm_text = "$&gain_cm"

* differential, half on each side
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 50 50
let gain_dm = abs(v(out) - v(vref))

* each analysis opens a new plot, so the first result is carried as text
let gain_cm = $gain_cm_text
let cmrr_50hz_db = 20 * log10(gain_dm / gain_cm)
let gain_dm_50hz = gain_dm
echo "cmrr_50hz_db = $&cmrr_50hz_db"
echo "gain_dm_50hz = $&gain_dm_50hz"

* both responses against frequency for the datasheet curve
set wr_singlescale
set wr_vecnames
ac dec 20 1 1meg
set dm = $curplot
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac dec 20 1 1meg
let cmrr_db = db({$dm}.out - {$dm}.vref) - db(v(out) - v(vref))
wrdata cmrr_sweep.txt cmrr_db
.endc
.end
