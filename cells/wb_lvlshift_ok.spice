* ============================================================================
* wb_lvlshift_ok.spice    BIAS_OK shifter from AVDD to DVDD
* ============================================================================
* The stage holds no state, so BIAS_OK_D reads low whenever AVDD is down,
* whatever it read before. The pull-down is a two-device stack, one gate at
* IN and one at AVDD, because IN can float near a threshold while AVDD
* collapses and would otherwise keep the output high. The long PMOS load
* sees at most DVDD - AVDD (0.36 V) while IN is high and stays in weak
* inversion.

.subckt wb_lvlshift_ok DVDD AVDD AVSS IN OUT

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
XMN1 Z    IN   MID  AVSS sky130_fd_pr__nfet_01v8 W={ls_w_okn} L={ls_l_okn} nf=1
+ ad={ls_w_okn*0.29} as={ls_w_okn*0.29} pd={2*ls_w_okn+0.58} ps={2*ls_w_okn+0.58}
XMN2 MID  AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_okn} L={ls_l_okn} nf=1
+ ad={ls_w_okn*0.29} as={ls_w_okn*0.29} pd={2*ls_w_okn+0.58} ps={2*ls_w_okn+0.58}
XMP1 Z    IN   DVDD DVDD sky130_fd_pr__pfet_01v8 W={ls_w_okp} L={ls_l_okp} nf=1
+ ad={ls_w_okp*0.29} as={ls_w_okp*0.29} pd={2*ls_w_okp+0.58} ps={2*ls_w_okp+0.58}

* ----------------------------------------------------------------------------
* DVDD output inverter
* ----------------------------------------------------------------------------
XMN3 OUT  Z    AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_dn} L={ls_l_dn} nf=1
+ ad={ls_w_dn*0.29} as={ls_w_dn*0.29} pd={2*ls_w_dn+0.58} ps={2*ls_w_dn+0.58}
XMP3 OUT  Z    DVDD DVDD sky130_fd_pr__pfet_01v8 W={ls_w_dp} L={ls_l_dp} nf=1
+ ad={ls_w_dp*0.29} as={ls_w_dp*0.29} pd={2*ls_w_dp+0.58} ps={2*ls_w_dp+0.58}

.ends wb_lvlshift_ok
