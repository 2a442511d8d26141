* ============================================================================
* cmrr_sweep.sp    common-mode rejection against frequency
* ============================================================================
* The circuit is that of the cmrr bench, swept from 1 Hz to 1 MHz.

.include $ROOT/cells/wb_analog.spice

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

Xdut AVDD 0 DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D wb_analog
Cload OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* common mode
ac dec 20 1 1meg
set cm = $curplot

* differential, half on each side
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 20 1 1meg

let gain_cm = abs({$cm}.out - {$cm}.vref)
let gain_dm = abs(v(out) - v(vref))
let cmrr_db = 20 * log10(gain_dm / gain_cm)
let gain_dm_db = db(gain_dm)
let gain_cm_db = db(gain_cm)
wrdata cmrr_sweep.txt cmrr_db gain_dm_db gain_cm_db

* 50 Hz, as the cmrr bench reads it
meas ac cmrr_50hz find cmrr_db at=50
let cmrr_50hz_db = cmrr_50hz
echo "cmrr_50hz_db = $&cmrr_50hz_db"
.endc
.end
