* ============================================================================
* clamp.sp    wb_clamp on-resistance, OUT to VREF
* ============================================================================
* Two copies take 6 uA each way through the closed switch, the current an
* over-range input drives into OUT while the clamp is on.

* supplies and controls
Vavdd  AVDD   0 {vdd}
Vclamp CLAMP  0 {vdd}
Vref   VREF   0 0.9

* current into OUT and out of it
Xsrc   AVDD 0 CLAMP OUT_SRC  VREF wb_clamp
Xsnk   AVDD 0 CLAMP OUT_SNK  VREF wb_clamp
Isrc   0 OUT_SRC 6u
Isnk   OUT_SNK 0 6u

.control
set num_threads=1
op
let ron_src = (v(out_src) - v(vref)) / 6u
let ron_snk = (v(vref) - v(out_snk)) / 6u
let ron_kohm = max(ron_src, ron_snk) / 1000
let drop_mv = max(ron_src, ron_snk) * 6u * 1000
echo "ron_kohm = $&ron_kohm"
echo "drop_mv = $&drop_mv"
.endc
.end
