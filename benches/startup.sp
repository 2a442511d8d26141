startup: bias start-up from a steady supply, a supply ramp and a short off time
* ============================================================================
* startup.sp    wb_bias start-up, settling and supply current
* ============================================================================

* 0 for the steady supply, 1 for the supply ramp
.param sramp = 0

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
Vavdd  AVDD   0      pwl(0 {vdd*(1-sramp)} 100u {vdd} 1 {vdd})
* wb_bias supply alone
Vbias  AVDD   AVDDB  0

* enable at 5 us, off from 60 us to 100 us and from 140 us to 144 us
Vpulse en_p   0      pwl(0 0 5u 0 5.005u {vdd} 60u {vdd} 60.005u 0 100u 0 100.005u {vdd}
+                        140u {vdd} 140.005u 0 144u 0 144.005u {vdd})
* During the ramp BIAS_EN follows AVDD. The B-source reads sramp by name,
* because a braced parameter inside its expression evaluates wrongly.
Ben    en_s   0      V=sramp*v(AVDD)+(1-sramp)*v(en_p)
Ren    en_s   EN     1k
Vref   vref_s 0      0.9
Rref   vref_s VREF   1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias  AVDDB 0 VREF EN VBN VCN VBP VCP VCPC BIAS_OK wb_bias

* core as the load on every line, bridge at 0.9 V
Vinp   inp_s  0      0.905
Vinn   inn_s  0      0.895
Rinp   inp_s  INP    2.5k
Rinn   inn_s  INN    2.5k
* 4-unit tap, gain 32
Xcore  AVDD 0 INP INN OUT VREF EN VBN VCN VBP VCP VCPC GP GP GN GN
+       AVDD 0 0 AVDD 0 AVDD wb_core
Cadc   OUT    0      2p

* I_REF from a copy of XRR2 held at its drop (RM to AVSS), within the
* mismatch of one unit, which also reads the extracted block
Erep   rep    0      xbias.rm 0 1
Vrep   rep    rep_r  0
Xrep   rep_r  0      0       sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}

.control
set num_threads=1
save v(avdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(bias_ok) i(vbias) i(vrep)

* ----------------------------------------------------------------------------
* Run 1: steady supply
* ----------------------------------------------------------------------------
tran 10n 170u
let iref = i(vrep)
let idd = i(vbias)
meas tran iref_en find iref at=25u
meas tran iref_reen find iref at=164u
meas tran idd_on avg idd from=50u to=59u
meas tran idd_off avg idd from=90u to=99u

* settling, each line against its value at 59 us, PMOS lines in AVDD - V
let avdd0 = v(avdd)[0]
meas tran vbn_fin find v(vbn) at=59u
meas tran vcn_fin find v(vcn) at=59u
meas tran vbp_fin find v(vbp) at=59u
meas tran vcp_fin find v(vcp) at=59u
let err_vbn = abs(v(vbn) - vbn_fin) / vbn_fin
let err_vcn = abs(v(vcn) - vcn_fin) / vcn_fin
let err_vbp = abs(v(vbp) - vbp_fin) / (avdd0 - vbp_fin)
let err_vcp = abs(v(vcp) - vcp_fin) / (avdd0 - vcp_fin)
meas tran t_vbn when err_vbn=0.01 fall=last from=5u to=59u
meas tran t_vcn when err_vcn=0.01 fall=last from=5u to=59u
meas tran t_vbp when err_vbp=0.01 fall=last from=5u to=59u
meas tran t_vcp when err_vcp=0.01 fall=last from=5u to=59u
let bias_settle_us = (max(max(t_vbn, t_vcn), max(t_vbp, t_vcp)) - 5u) * 1e6

let iref_en_ua = iref_en * 1e6
let iref_reen_ua = iref_reen * 1e6
let idd_bias_ua = idd_on * 1e6
let idd_bias_off_na = idd_off * 1e9
let vbn_settle_us = (t_vbn - 5u) * 1e6
let vcn_settle_us = (t_vcn - 5u) * 1e6
let vbp_settle_us = (t_vbp - 5u) * 1e6
let vcp_settle_us = (t_vcp - 5u) * 1e6

echo "iref_en_ua = $&iref_en_ua"
echo "iref_reen_ua = $&iref_reen_ua"
echo "bias_settle_us = $&bias_settle_us"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_bias_off_na = $&idd_bias_off_na"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vcn_settle_us = $&vcn_settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "vcp_settle_us = $&vcp_settle_us"
echo "vbn_v = $&vbn_fin"
echo "vcn_v = $&vcn_fin"
echo "vbp_v = $&vbp_fin"
echo "vcp_v = $&vcp_fin"

* ----------------------------------------------------------------------------
* Run 2: supply ramp
* ----------------------------------------------------------------------------
alterparam sramp = 1
reset
save v(avdd) v(bias_ok) i(vrep)
tran 10n 125u
let iref_r = i(vrep)
meas tran iref_ramp find iref_r at=120u
let ok_rise = v(bias_ok) - 0.5 * v(avdd) - 0.05
meas tran t_ok when ok_rise=0 rise=1
meas tran ok_ramp_v_avdd find v(avdd) at=t_ok
let iref_ramp_ua = iref_ramp * 1e6

echo "iref_ramp_ua = $&iref_ramp_ua"
echo "ok_ramp_v_avdd = $&ok_ramp_v_avdd"
.endc
.end
