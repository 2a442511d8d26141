* ============================================================================
* core.sp    DC gain of the drawn core alone
* ============================================================================

* supplies and reference
Vavdd  AVDD   0 {vdd}
Vref   VREF   0 0.9
Ven    BIAS_EN 0 {vdd}

* bridge, Thevenin form of 5 kOhm arms
Vinp   inp_s 0 0.9
Vinn   inn_s 0 0.9
Rbp    inp_s INP 2.5k
Rbn    inn_s INN 2.5k

* Bias lines from ideal I_REF copies into diodes sized as in wb_bias. The
* currents are the typical ones and do not follow the reference over corners.
Ibn    AVDD VBN 0.5u
XDBN   VBN  VBN  0    0    sky130_fd_pr__nfet_01v8 W={bias_w_nu} L={bias_l_nu}
+ ad={bias_w_nu*0.29} as={bias_w_nu*0.29} pd={2*bias_w_nu+0.58} ps={2*bias_w_nu+0.58}

* four VBP diodes over one degeneration unit
Ibp    VBP  0    2u
XDBP1  VBP  VBP  SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP2  VBP  VBP  SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP3  VBP  VBP  SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP4  VBP  VBP  SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XRBP   AVDD SBP  0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}

Icp    VCP  0    0.25u
XDCP1  CP1  VCP  AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cpd} L={bias_l_cpd}
+ ad={bias_w_cpd*0.29} as={bias_w_cpd*0.29} pd={2*bias_w_cpd+0.58} ps={2*bias_w_cpd+0.58}
XDCP2  VCPC VCP  CP1  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cpd} L={bias_l_cpd}
+ ad={bias_w_cpd*0.29} as={bias_w_cpd*0.29} pd={2*bias_w_cpd+0.58} ps={2*bias_w_cpd+0.58}
XRCP1  VCPC RCP1 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP2  RCP1 RCP2 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP3  RCP2 RCP3 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP4  RCP3 RCP4 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP5  RCP4 RCP5 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP6  RCP5 RCP6 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP7  RCP6 RCP7 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP8  RCP7 RCP8 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP9  RCP8 RCP9 0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP10 RCP9 VCP  0    sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}

* The VCN feed of wb_bias carries 0.27 uA at typical, not a plain fraction
* of I_REF, because its width leaves room for the degenerated OTA mirror.
Icn    AVDD VCN  0.27u
XDCN1  VCN  VCN  CN1  0    sky130_fd_pr__nfet_01v8 W={bias_w_cnd} L={bias_l_cnd}
+ ad={bias_w_cnd*0.29} as={bias_w_cnd*0.29} pd={2*bias_w_cnd+0.58} ps={2*bias_w_cnd+0.58}
XDCN2  CN1  VCN  0    0    sky130_fd_pr__nfet_01v8 W={bias_w_cnd} L={bias_l_cnd}
+ ad={bias_w_cnd*0.29} as={bias_w_cnd*0.29} pd={2*bias_w_cnd+0.58} ps={2*bias_w_cnd+0.58}

* both loops closed
* 4-unit tap, gain 32
Xdut AVDD 0 INP INN OUT VREF BIAS_EN VBN VCN VBP VCP VCPC GP GP GN GN
+    AVDD 0 0 AVDD 0 AVDD wb_core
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
