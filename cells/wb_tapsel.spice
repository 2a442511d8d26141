* ============================================================================
* wb_tapsel.spice    Ro tap decoder on AVDD
* ============================================================================
* The sequencer never latches 11, but that code still selects only the
* 16-unit tap, so exactly one tap is ever steered.

.subckt wb_tapsel AVDD AVSS GAIN_SEL1 GAIN_SEL0 SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N

* ----------------------------------------------------------------------------
* 16 units on GAIN_SEL1
* ----------------------------------------------------------------------------
XMN1 SEL16_N GAIN_SEL1 AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP1 SEL16_N GAIN_SEL1 AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}
XMN2 SEL16   SEL16_N   AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP2 SEL16   SEL16_N   AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}

* ----------------------------------------------------------------------------
* 8 units on GAIN_SEL0 without GAIN_SEL1
* ----------------------------------------------------------------------------
XMN3 SEL8_N  GAIN_SEL0 NAND AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMN4 NAND    SEL16_N   AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP3 SEL8_N  GAIN_SEL0 AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}
XMP4 SEL8_N  SEL16_N   AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}
XMN5 SEL8    SEL8_N    AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP5 SEL8    SEL8_N    AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}

* ----------------------------------------------------------------------------
* 4 units with both bits low
* ----------------------------------------------------------------------------
XMN6 SEL4    GAIN_SEL1 AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMN7 SEL4    GAIN_SEL0 AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP6 NOR     GAIN_SEL1 AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}
XMP7 SEL4    GAIN_SEL0 NOR  AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}
XMN8 SEL4_N  SEL4      AVSS AVSS sky130_fd_pr__nfet_01v8 W={sel_w_n} L={sel_l_n} nf=1
+ ad={sel_w_n*0.29} as={sel_w_n*0.29} pd={2*sel_w_n+0.58} ps={2*sel_w_n+0.58}
XMP8 SEL4_N  SEL4      AVDD AVDD sky130_fd_pr__pfet_01v8 W={sel_w_p} L={sel_l_p} nf=1
+ ad={sel_w_p*0.29} as={sel_w_p*0.29} pd={2*sel_w_p+0.58} ps={2*sel_w_p+0.58}

.ends wb_tapsel
