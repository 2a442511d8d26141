* ============================================================================
* wb_ota.spice    folded-cascode OTA with an NMOS input pair
* ============================================================================

.subckt wb_ota AVDD AVSS INP INN OUT CMP VBN VCN VBP VCP

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* weak inversion, gate area set by the flicker budget
XM1  FN   INP  TAIL AVSS sky130_fd_pr__nfet_01v8 W={ota_w_in} L={ota_l_in} nf={ota_nf_in}
+ ad={ota_w_in*0.29} as={ota_w_in*0.29} pd={2*ota_w_in+0.58*ota_nf_in} ps={2*ota_w_in+0.58*ota_nf_in}
XM2  CMP  INN  TAIL AVSS sky130_fd_pr__nfet_01v8 W={ota_w_in} L={ota_l_in} nf={ota_nf_in}
+ ad={ota_w_in*0.29} as={ota_w_in*0.29} pd={2*ota_w_in+0.58*ota_nf_in} ps={2*ota_w_in+0.58*ota_nf_in}
* three VBN units
XM0  TAIL VBN  AVSS AVSS sky130_fd_pr__nfet_01v8 W={ota_w_tail} L={ota_l_tail}
+ ad={ota_w_tail*0.29} as={ota_w_tail*0.29} pd={2*ota_w_tail+0.58} ps={2*ota_w_tail+0.58}

* ----------------------------------------------------------------------------
* Folding sources
* ----------------------------------------------------------------------------
* four VBP units, two in series for area, strong inversion for low noise current
XM5A F5   VBP  AVDD AVDD sky130_fd_pr__pfet_01v8 W={ota_w_fold} L={ota_l_fold}
+ ad={ota_w_fold*0.29} as={ota_w_fold*0.29} pd={2*ota_w_fold+0.58} ps={2*ota_w_fold+0.58}
XM5B FN   VBP  F5   AVDD sky130_fd_pr__pfet_01v8 W={ota_w_fold} L={ota_l_fold}
+ ad={ota_w_fold*0.29} as={ota_w_fold*0.29} pd={2*ota_w_fold+0.58} ps={2*ota_w_fold+0.58}
XM6A F6   VBP  AVDD AVDD sky130_fd_pr__pfet_01v8 W={ota_w_fold} L={ota_l_fold}
+ ad={ota_w_fold*0.29} as={ota_w_fold*0.29} pd={2*ota_w_fold+0.58} ps={2*ota_w_fold+0.58}
XM6B CMP  VBP  F6   AVDD sky130_fd_pr__pfet_01v8 W={ota_w_fold} L={ota_l_fold}
+ ad={ota_w_fold*0.29} as={ota_w_fold*0.29} pd={2*ota_w_fold+0.58} ps={2*ota_w_fold+0.58}

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* 1.25 uA branches, unit current density of VCP and VCN
XM3  DN   VCP  FN   AVDD sky130_fd_pr__pfet_01v8 W={ota_w_pc} L={ota_l_pc}
+ ad={ota_w_pc*0.29} as={ota_w_pc*0.29} pd={2*ota_w_pc+0.58} ps={2*ota_w_pc+0.58}
XM4  OUT  VCP  CMP  AVDD sky130_fd_pr__pfet_01v8 W={ota_w_pc} L={ota_l_pc}
+ ad={ota_w_pc*0.29} as={ota_w_pc*0.29} pd={2*ota_w_pc+0.58} ps={2*ota_w_pc+0.58}
XM7  DN   VCN  S9   AVSS sky130_fd_pr__nfet_01v8 W={ota_w_nc} L={ota_l_nc}
+ ad={ota_w_nc*0.29} as={ota_w_nc*0.29} pd={2*ota_w_nc+0.58} ps={2*ota_w_nc+0.58}
XM8  OUT  VCN  S10  AVSS sky130_fd_pr__nfet_01v8 W={ota_w_nc} L={ota_l_nc}
+ ad={ota_w_nc*0.29} as={ota_w_nc*0.29} pd={2*ota_w_nc+0.58} ps={2*ota_w_nc+0.58}

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------
* three in series for length, since their noise current reaches the input
* divided by gm1 alone and falls with the square of L
XM9A S9   DN   M9A  AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}
XM9B M9A  DN   M9B  AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}
XM9C M9B  DN   AVSS AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}
XM10A S10  DN   M10A AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}
XM10B M10A DN   M10B AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}
XM10C M10B DN   AVSS AVSS sky130_fd_pr__nfet_01v8 W={ota_w_mir} L={ota_l_mir}
+ ad={ota_w_mir*0.29} as={ota_w_mir*0.29} pd={2*ota_w_mir+0.58} ps={2*ota_w_mir+0.58}

.ends wb_ota
