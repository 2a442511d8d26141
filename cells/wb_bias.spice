* ============================================================================
* wb_bias.spice    beta-multiplier reference and bias lines
* ============================================================================

.subckt wb_bias AVDD AVSS VREF BIAS_EN VBN VCN VBP VCP VCPC BIAS_OK

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* logic at L = 0.5 um to keep power-down leakage low
XENN   ENB     BIAS_EN AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}
XENP   ENB     BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* weak inversion, I_REF = n UT ln(4) / R
XMN1   N       N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
* K = 4 as four repeated copies of XMN1. Their bulk sits at the resistor midpoint,
* which halves the body effect and brings I_REF to about 0.49 uA at typical. This
* needs an isolated p-well (deep n-well) under XMN2A to XMN2D.
XMN2A  P       N       RS   RM   sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XMN2B  P       N       RS   RM   sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XMN2C  P       N       RS   RM   sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XMN2D  P       N       RS   RM   sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
* R = 100 kOhm as two 50 kOhm units
XRR1   RS      RM      AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRR2   RM      AVSS    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
* VBP unit density, so P copies the VBP line
XMP1   N       P       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_pu} L={bias_l_pu}
+ ad={bias_w_pu*0.29} as={bias_w_pu*0.29} pd={2*bias_w_pu+0.58} ps={2*bias_w_pu+0.58}
XMP2   P       P       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_pu} L={bias_l_pu}
+ ad={bias_w_pu*0.29} as={bias_w_pu*0.29} pd={2*bias_w_pu+0.58} ps={2*bias_w_pu+0.58}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* weak pull-up, draws about 40 nA while enabled
XSUP1  SU1     ENB     AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP2  SU2     ENB     SU1  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP3  SU3     ENB     SU2  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP4  SU4     ENB     SU3  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP5  SU5     ENB     SU4  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP6  SU6     ENB     SU5  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP7  SU7     ENB     SU6  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
XSUP8  SU      ENB     SU7  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_supu} L={bias_l_supu}
+ ad={bias_w_supu*0.29} as={bias_w_supu*0.29} pd={2*bias_w_supu+0.58} ps={2*bias_w_supu+0.58}
* sense, holds SU low once I_REF flows
XSUS   SU      N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_sus} L={bias_l_sus}
+ ad={bias_w_sus*0.29} as={bias_w_sus*0.29} pd={2*bias_w_sus+0.58} ps={2*bias_w_sus+0.58}
* injector off while disabled
XSUR   SU      ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
* injector, pulls P down
XINJ   P       SU      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_inj} L={bias_l_inj}
+ ad={bias_w_inj*0.29} as={bias_w_inj*0.29} pd={2*bias_w_inj+0.58} ps={2*bias_w_inj+0.58}
* The BOOST edge at enable kicks SU high, so start-up does not wait several
* microseconds for the weak pull-up.
XKICK  BOOST   SU      sky130_fd_pr__cap_mim_m3_1 W={bias_w_kick} L={bias_l_kick}

* ----------------------------------------------------------------------------
* VBN line
* ----------------------------------------------------------------------------
* feed, I_REF
XFBN   VBN     P       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_pu} L={bias_l_pu}
+ ad={bias_w_pu*0.29} as={bias_w_pu*0.29} pd={2*bias_w_pu+0.58} ps={2*bias_w_pu+0.58}
* unit diode
XDBN   VBN     VBN     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_nu} L={bias_l_nu}
+ ad={bias_w_nu*0.29} as={bias_w_nu*0.29} pd={2*bias_w_nu+0.58} ps={2*bias_w_nu+0.58}

* ----------------------------------------------------------------------------
* VBP line
* ----------------------------------------------------------------------------
* 4 unit diodes against 4 copies of XMN1, at least 1.5 uA at the slow corner.
* Their common source carries one 50 kOhm unit, the same drop as the
* degenerated fold sources of wb_ota.
XDBP1  VBP     VBP     SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP2  VBP     VBP     SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP3  VBP     VBP     SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XDBP4  VBP     VBP     SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_bpd} L={bias_l_bpd}
+ ad={bias_w_bpd*0.29} as={bias_w_bpd*0.29} pd={2*bias_w_bpd+0.58} ps={2*bias_w_bpd+0.58}
XRBP   AVDD    SBP     AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XKBP1  VBP     N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XKBP2  VBP     N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XKBP3  VBP     N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
XKBP4  VBP     N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_ref} L={bias_l_ref} nf={bias_nf_ref}
+ ad={bias_w_ref*0.29} as={bias_w_ref*0.29} pd={2*bias_w_ref+0.58*bias_nf_ref} ps={2*bias_w_ref+0.58*bias_nf_ref}
* slew boost, on until the VBP copy reaches half of its final current
XBBP   VBP     BOOST   BBP  AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XCBP   BBP     VBN     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_bst} L={bias_l_bst}
+ ad={bias_w_bst*0.29} as={bias_w_bst*0.29} pd={2*bias_w_bst+0.58} ps={2*bias_w_bst+0.58}

* ----------------------------------------------------------------------------
* VCP line
* ----------------------------------------------------------------------------
* diode stack, puts the VBP unit drain near AVDD - 0.3 V
XDCP1  CP1     VCP     AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cpd} L={bias_l_cpd}
+ ad={bias_w_cpd*0.29} as={bias_w_cpd*0.29} pd={2*bias_w_cpd+0.58} ps={2*bias_w_cpd+0.58}
XDCP2  VCPC    VCP     CP1  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cpd} L={bias_l_cpd}
+ ad={bias_w_cpd*0.29} as={bias_w_cpd*0.29} pd={2*bias_w_cpd+0.58} ps={2*bias_w_cpd+0.58}
* Core cascode line, VCP plus the feed current through fourteen 50 kOhm units
* (about 0.18 V). It gives the copy cascodes at OUT headroom at the top of
* full scale at 1.62 V and 85 C, and the main devices in weak inversion keep
* their own drain margin. The OTA cascodes stay on VCP.
XRCP1  VCPC    RCP1    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP2  RCP1    RCP2    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP3  RCP2    RCP3    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP4  RCP3    RCP4    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP5  RCP4    RCP5    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP6  RCP5    RCP6    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP7  RCP6    RCP7    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP8  RCP7    RCP8    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP9  RCP8    RCP9    AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP10 RCP9    RCP10   AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP11 RCP10   RCP11   AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP12 RCP11   RCP12   AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP13 RCP12   RCP13   AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
XRCP14 RCP13   VCP     AVSS      sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}
* feed, I_REF / 2
XKCP   VCP     N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cps} L={bias_l_cps}
+ ad={bias_w_cps*0.29} as={bias_w_cps*0.29} pd={2*bias_w_cps+0.58} ps={2*bias_w_cps+0.58}
* slew boost, with the VBP one
XBCP   VCP     BOOST   BCP  AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XCCP   BCP     VBN     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cbst} L={bias_l_cbst}
+ ad={bias_w_cbst*0.29} as={bias_w_cbst*0.29} pd={2*bias_w_cbst+0.58} ps={2*bias_w_cbst+0.58}

* ----------------------------------------------------------------------------
* VCN line
* ----------------------------------------------------------------------------
* feed, about half of I_REF, for the headroom of the degenerated OTA mirror
XFCN   VCN     P       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cnf} L={bias_l_cnf}
+ ad={bias_w_cnf*0.29} as={bias_w_cnf*0.29} pd={2*bias_w_cnf+0.58} ps={2*bias_w_cnf+0.58}
* diode stack, puts the VBN unit drain near 0.3 V
XDCN1  VCN     VCN     CN1  AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cnd} L={bias_l_cnd}
+ ad={bias_w_cnd*0.29} as={bias_w_cnd*0.29} pd={2*bias_w_cnd+0.58} ps={2*bias_w_cnd+0.58}
XDCN2  CN1     VCN     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cnd} L={bias_l_cnd}
+ ad={bias_w_cnd*0.29} as={bias_w_cnd*0.29} pd={2*bias_w_cnd+0.58} ps={2*bias_w_cnd+0.58}

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
* PMOS lines and P to AVDD, NMOS lines and N to AVSS
XSP    P       BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_swp} L={bias_l_swp}
+ ad={bias_w_swp*0.29} as={bias_w_swp*0.29} pd={2*bias_w_swp+0.58} ps={2*bias_w_swp+0.58}
XSN    N       ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XSBP   VBP     BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_swp} L={bias_l_swp}
+ ad={bias_w_swp*0.29} as={bias_w_swp*0.29} pd={2*bias_w_swp+0.58} ps={2*bias_w_swp+0.58}
XSCP   VCP     BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_swp} L={bias_l_swp}
+ ad={bias_w_swp*0.29} as={bias_w_swp*0.29} pd={2*bias_w_swp+0.58} ps={2*bias_w_swp+0.58}
XSBN   VBN     ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XSCN   VCN     ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}

* ----------------------------------------------------------------------------
* VBP current check
* ----------------------------------------------------------------------------
* VBP copy at I_REF / 4, from the degenerated source of the diodes
XOKP   D       VBP     SBP  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_okp} L={bias_l_okp}
+ ad={bias_w_okp*0.29} as={bias_w_okp*0.29} pd={2*bias_w_okp+0.58} ps={2*bias_w_okp+0.58}
* VBN sink at half of the copy
XOKN1  D       VBN     OK1  AVSS sky130_fd_pr__nfet_01v8 W={bias_w_okn} L={bias_l_okn}
+ ad={bias_w_okn*0.29} as={bias_w_okn*0.29} pd={2*bias_w_okn+0.58} ps={2*bias_w_okn+0.58}
XOKN2  OK1     VBN     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_okn} L={bias_l_okn}
+ ad={bias_w_okn*0.29} as={bias_w_okn*0.29} pd={2*bias_w_okn+0.58} ps={2*bias_w_okn+0.58}
* D starts low at every enable
XOKR   D       ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XDNN   DN      D       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}
XDNP   DN      D       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
* BOOST = not (D or ENB)
XBOP1  BO1     D       AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
XBOP2  BOOST   ENB     BO1  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
XBON1  BOOST   D       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}
XBON2  BOOST   ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}

* ----------------------------------------------------------------------------
* Supply check
* ----------------------------------------------------------------------------
* T = 3/5 AVDD meets VREF at AVDD = 1.5 V
XRD1   AVDD    RD1     AVSS      sky130_fd_pr__res_high_po W={bias_w_div} L={bias_l_div}
XRD2   RD1     T       AVSS      sky130_fd_pr__res_high_po W={bias_w_div} L={bias_l_div}
XRD3   T       RD3     AVSS      sky130_fd_pr__res_high_po W={bias_w_div} L={bias_l_div}
XRD4   RD3     RD4     AVSS      sky130_fd_pr__res_high_po W={bias_w_div} L={bias_l_div}
XRD5   RD4     DB      AVSS      sky130_fd_pr__res_high_po W={bias_w_div} L={bias_l_div}
* divider off while disabled
XDSW   DB      BIAS_EN AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_dsw} L={bias_l_dsw}
+ ad={bias_w_dsw*0.29} as={bias_w_dsw*0.29} pd={2*bias_w_dsw+0.58} ps={2*bias_w_dsw+0.58}
* CO is high while T is below VREF
XCMA   CO      T       CT   AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmpi} L={bias_l_cmpi}
+ ad={bias_w_cmpi*0.29} as={bias_w_cmpi*0.29} pd={2*bias_w_cmpi+0.58} ps={2*bias_w_cmpi+0.58}
XCMB   AVDD    VREF    CT   AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmpi} L={bias_l_cmpi}
+ ad={bias_w_cmpi*0.29} as={bias_w_cmpi*0.29} pd={2*bias_w_cmpi+0.58} ps={2*bias_w_cmpi+0.58}
* load and tail feed, an N copy into a PMOS diode
XCMS   CP      N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmps} L={bias_l_cmps}
+ ad={bias_w_cmps*0.29} as={bias_w_cmps*0.29} pd={2*bias_w_cmps+0.58} ps={2*bias_w_cmps+0.58}
XCMD   CP      CP      AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
* The feed triples while BOOST is high, so CP and TD settle before DN falls.
* Load and tail scale together and the threshold does not move.
XCMBS  CP      BOOST   CB   AVSS sky130_fd_pr__nfet_01v8 W={bias_w_swn} L={bias_l_swn}
+ ad={bias_w_swn*0.29} as={bias_w_swn*0.29} pd={2*bias_w_swn+0.58} ps={2*bias_w_swn+0.58}
XCMBN  CB      N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmps} L={bias_l_cmps}
+ ad={bias_w_cmps*0.29} as={bias_w_cmps*0.29} pd={2*bias_w_cmps+0.58} ps={2*bias_w_cmps+0.58}
XCMBM  CB      N       AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmps} L={bias_l_cmps}
+ ad={bias_w_cmps*0.29} as={bias_w_cmps*0.29} pd={2*bias_w_cmps+0.58} ps={2*bias_w_cmps+0.58}
* CO is loaded by a CP copy, not by a mirror of XCMB. A mirror diode on XCMB
* leaves it no headroom below about 1.4 V at ss, and CO then stays low while
* AVDD falls.
XCML1  CL      CP      AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
XCML2  CO      CP      CL   AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
* hysteresis, BIAS_OK low adds two thirds of the load (1.44 V falling, 1.51 V rising)
XCMH1  CH1     CP      AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
XCMH2  CH2     CP      CH1  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
XCMH3  CH      CP      CH2  AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
XCMW   CO      BIAS_OK CH   AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
* The tail is two units of a diode fed from CP, so it can never run ahead
* of the load. A tail taken straight from N wins the race at start-up and
* lets BIAS_OK pulse high before the supply is good.
XCMQ   TD      CP      AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_cmpl} L={bias_l_cmpl}
+ ad={bias_w_cmpl*0.29} as={bias_w_cmpl*0.29} pd={2*bias_w_cmpl+0.58} ps={2*bias_w_cmpl+0.58}
XCMR   TD      TD      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmpt} L={bias_l_cmpt}
+ ad={bias_w_cmpt*0.29} as={bias_w_cmpt*0.29} pd={2*bias_w_cmpt+0.58} ps={2*bias_w_cmpt+0.58}
XCMT1  CT      TD      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmpt} L={bias_l_cmpt}
+ ad={bias_w_cmpt*0.29} as={bias_w_cmpt*0.29} pd={2*bias_w_cmpt+0.58} ps={2*bias_w_cmpt+0.58}
XCMT2  CT      TD      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_cmpt} L={bias_l_cmpt}
+ ad={bias_w_cmpt*0.29} as={bias_w_cmpt*0.29} pd={2*bias_w_cmpt+0.58} ps={2*bias_w_cmpt+0.58}
* CO starts high at every enable
XCMU   CO      BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}

* ----------------------------------------------------------------------------
* BIAS_OK = not (DN or CO or ENB)
* ----------------------------------------------------------------------------
XOP1   O1      DN      AVDD AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
XOP2   O2      CO      O1   AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
XOP3   BIAS_OK ENB     O2   AVDD sky130_fd_pr__pfet_01v8 W={bias_w_logp} L={bias_l_logp}
+ ad={bias_w_logp*0.29} as={bias_w_logp*0.29} pd={2*bias_w_logp+0.58} ps={2*bias_w_logp+0.58}
XON1   BIAS_OK DN      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}
XON2   BIAS_OK CO      AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}
XON3   BIAS_OK ENB     AVSS AVSS sky130_fd_pr__nfet_01v8 W={bias_w_logn} L={bias_l_logn}
+ ad={bias_w_logn*0.29} as={bias_w_logn*0.29} pd={2*bias_w_logn+0.58} ps={2*bias_w_logn+0.58}

.ends wb_bias
