* ============================================================================
* wb_lvlshift.spice    DVDD to AVDD level shifter
* ============================================================================
* With AVDD at 0 V every AVDD node sits at 0 V and no current flows. With
* DVDD at 0 V the latch keeps its last state.

.subckt wb_lvlshift DVDD AVDD AVSS IN OUT

* ----------------------------------------------------------------------------
* DVDD input inverters
* ----------------------------------------------------------------------------
XMN1 INB  IN   AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_dn} L={ls_l_dn} nf=1
+ ad={ls_w_dn*0.29} as={ls_w_dn*0.29} pd={2*ls_w_dn+0.58} ps={2*ls_w_dn+0.58}
XMP1 INB  IN   DVDD DVDD sky130_fd_pr__pfet_01v8 W={ls_w_dp} L={ls_l_dp} nf=1
+ ad={ls_w_dp*0.29} as={ls_w_dp*0.29} pd={2*ls_w_dp+0.58} ps={2*ls_w_dp+0.58}
XMN2 INT  INB  AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_dn} L={ls_l_dn} nf=1
+ ad={ls_w_dn*0.29} as={ls_w_dn*0.29} pd={2*ls_w_dn+0.58} ps={2*ls_w_dn+0.58}
XMP2 INT  INB  DVDD DVDD sky130_fd_pr__pfet_01v8 W={ls_w_dp} L={ls_l_dp} nf=1
+ ad={ls_w_dp*0.29} as={ls_w_dp*0.29} pd={2*ls_w_dp+0.58} ps={2*ls_w_dp+0.58}

* ----------------------------------------------------------------------------
* Cross-coupled stage on AVDD
* ----------------------------------------------------------------------------
* The pull-downs must flip the latch with DVDD at 1.62 V and AVDD at 1.98 V.
XMN3 XB   INT  AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_pull} L={ls_l_pull} nf=1
+ ad={ls_w_pull*0.29} as={ls_w_pull*0.29} pd={2*ls_w_pull+0.58} ps={2*ls_w_pull+0.58}
XMN4 X    INB  AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_pull} L={ls_l_pull} nf=1
+ ad={ls_w_pull*0.29} as={ls_w_pull*0.29} pd={2*ls_w_pull+0.58} ps={2*ls_w_pull+0.58}
XMP3 XB   X    AVDD AVDD sky130_fd_pr__pfet_01v8 W={ls_w_latch} L={ls_l_latch} nf=1
+ ad={ls_w_latch*0.29} as={ls_w_latch*0.29} pd={2*ls_w_latch+0.58} ps={2*ls_w_latch+0.58}
XMP4 X    XB   AVDD AVDD sky130_fd_pr__pfet_01v8 W={ls_w_latch} L={ls_l_latch} nf=1
+ ad={ls_w_latch*0.29} as={ls_w_latch*0.29} pd={2*ls_w_latch+0.58} ps={2*ls_w_latch+0.58}

* ----------------------------------------------------------------------------
* AVDD output inverter
* ----------------------------------------------------------------------------
XMN5 OUT  XB   AVSS AVSS sky130_fd_pr__nfet_01v8 W={ls_w_on} L={ls_l_on} nf=1
+ ad={ls_w_on*0.29} as={ls_w_on*0.29} pd={2*ls_w_on+0.58} ps={2*ls_w_on+0.58}
XMP5 OUT  XB   AVDD AVDD sky130_fd_pr__pfet_01v8 W={ls_w_op} L={ls_l_op} nf=1
+ ad={ls_w_op*0.29} as={ls_w_op*0.29} pd={2*ls_w_op+0.58} ps={2*ls_w_op+0.58}

.ends wb_lvlshift
