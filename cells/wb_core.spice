* ============================================================================
* wb_core.spice    buffer loops, gain resistors and output stage
* ============================================================================

.subckt wb_core AVDD AVSS INP INN OUT VREF BIAS_EN VBN VCN VBP VCP VCPC GP_O GP_G
+ GN_O GN_G SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* Each OTA takes its own end of Rg on the non-inverting input.
XOTAP  AVDD AVSS A INP GP_O CMP_P VBN VCN VBP VCP wb_ota
XOTAN  AVDD AVSS B INN GN_O CMP_N VBN VCN VBP VCP wb_ota

* Miller capacitor with its nulling resistor, ending on the gate side of
* the loop break so that the stability probe leaves it in place. Each one
* is taken from the other loop's node (B to GP, A to GN). In common mode A
* and B move together and this is plain Miller compensation. In differential
* mode the far node moves against GP, so the capacitor loads GP by about
* (1 - G) instead of (1 + G) times its value, with G near 0.25. The kit's
* MIM is at most 30 um on a side, so each capacitor is built of equal units.
XCCP1  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP2  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP3  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP4  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP5  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP6  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP7  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP8  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP9  B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP10 B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP11 B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCP12 B    RZP   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XRZP   RZP  GP_G AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_rz}
XCCN1  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN2  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN3  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN4  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN5  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN6  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN7  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN8  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN9  A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN10 A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN11 A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XCCN12 A    RZN   sky130_fd_pr__cap_mim_m3_1 W={core_w_cc} L={core_l_cc}
XRZN   RZN  GN_G AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_rz}

* The rest of the compensation returns to the source of the OTA output
* cascode. In differential mode node A sits on Rg / 2 and barely moves, so
* this part adds little to GP and the differential loop stays fast enough
* to settle before READY. All of it there would oscillate in common mode.
XCKP1  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP2  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP3  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP4  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP5  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP6  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP7  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP8  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKP9  A    CMP_P sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN1  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN2  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN3  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN4  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN5  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN6  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN7  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN8  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}
XCKN9  B    CMP_N sky130_fd_pr__cap_mim_m3_1 W={core_w_ck} L={core_l_ck}

* ----------------------------------------------------------------------------
* Main devices and copies
* ----------------------------------------------------------------------------
* Weak inversion keeps Vsg low, so GP stays above the OTA output stack at
* 1.62 V with the current of low resistors. The area is set by flicker noise.
XMPA   XA   GP_G AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_mp} L={core_l_mp}
+ ad={core_w_mp*0.29} as={core_w_mp*0.29} pd={2*core_w_mp+0.58} ps={2*core_w_mp+0.58}
XMPA2  XA2  GP_G AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_mp} L={core_l_mp}
+ ad={core_w_mp*0.29} as={core_w_mp*0.29} pd={2*core_w_mp+0.58} ps={2*core_w_mp+0.58}
XMPB   XB   GN_G AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_mp} L={core_l_mp}
+ ad={core_w_mp*0.29} as={core_w_mp*0.29} pd={2*core_w_mp+0.58} ps={2*core_w_mp+0.58}
XMPB2  XB2  GN_G AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_mp} L={core_l_mp}
+ ad={core_w_mp*0.29} as={core_w_mp*0.29} pd={2*core_w_mp+0.58} ps={2*core_w_mp+0.58}
* one VCPC cascode each, so every copy sees the drain voltage of its main device
XMPAC  A    VCPC XA   AVDD sky130_fd_pr__pfet_01v8 W={core_w_mpc} L={core_l_mpc}
+ ad={core_w_mpc*0.29} as={core_w_mpc*0.29} pd={2*core_w_mpc+0.58} ps={2*core_w_mpc+0.58}
XMPA2C IOP  VCPC XA2  AVDD sky130_fd_pr__pfet_01v8 W={core_w_mpc} L={core_l_mpc}
+ ad={core_w_mpc*0.29} as={core_w_mpc*0.29} pd={2*core_w_mpc+0.58} ps={2*core_w_mpc+0.58}
XMPBC  B    VCPC XB   AVDD sky130_fd_pr__pfet_01v8 W={core_w_mpc} L={core_l_mpc}
+ ad={core_w_mpc*0.29} as={core_w_mpc*0.29} pd={2*core_w_mpc+0.58} ps={2*core_w_mpc+0.58}
XMPB2C ND   VCPC XB2  AVDD sky130_fd_pr__pfet_01v8 W={core_w_mpc} L={core_l_mpc}
+ ad={core_w_mpc*0.29} as={core_w_mpc*0.29} pd={2*core_w_mpc+0.58} ps={2*core_w_mpc+0.58}

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* four VBN units, cascoded so that CMRR rests on their output resistance
XMSA   SA   VBN  AVSS AVSS sky130_fd_pr__nfet_01v8 W={core_w_sink} L={core_l_sink}
+ ad={core_w_sink*0.29} as={core_w_sink*0.29} pd={2*core_w_sink+0.58} ps={2*core_w_sink+0.58}
XMSAC  A    VCN  SA   AVSS sky130_fd_pr__nfet_01v8 W={core_w_snc} L={core_l_snc}
+ ad={core_w_snc*0.29} as={core_w_snc*0.29} pd={2*core_w_snc+0.58} ps={2*core_w_snc+0.58}
XMSB   SB   VBN  AVSS AVSS sky130_fd_pr__nfet_01v8 W={core_w_sink} L={core_l_sink}
+ ad={core_w_sink*0.29} as={core_w_sink*0.29} pd={2*core_w_sink+0.58} ps={2*core_w_sink+0.58}
XMSBC  B    VCN  SB   AVSS sky130_fd_pr__nfet_01v8 W={core_w_snc} L={core_l_snc}
+ ad={core_w_snc*0.29} as={core_w_snc*0.29} pd={2*core_w_snc+0.58} ps={2*core_w_snc+0.58}

* ----------------------------------------------------------------------------
* Subtracting mirror
* ----------------------------------------------------------------------------
* the cascode gate is VCN, so the diode and its mirror see equal drains
XMND   SD   ND   AVSS AVSS sky130_fd_pr__nfet_01v8 W={core_w_mn} L={core_l_mn}
+ ad={core_w_mn*0.29} as={core_w_mn*0.29} pd={2*core_w_mn+0.58} ps={2*core_w_mn+0.58}
XMNDC  ND   VCN  SD   AVSS sky130_fd_pr__nfet_01v8 W={core_w_mnc} L={core_l_mnc}
+ ad={core_w_mnc*0.29} as={core_w_mnc*0.29} pd={2*core_w_mnc+0.58} ps={2*core_w_mnc+0.58}
XMNM   SM   ND   AVSS AVSS sky130_fd_pr__nfet_01v8 W={core_w_mn} L={core_l_mn}
+ ad={core_w_mn*0.29} as={core_w_mn*0.29} pd={2*core_w_mn+0.58} ps={2*core_w_mn+0.58}
XMNMC  ION  VCN  SM   AVSS sky130_fd_pr__nfet_01v8 W={core_w_mnc} L={core_l_mnc}
+ ad={core_w_mnc*0.29} as={core_w_mnc*0.29} pd={2*core_w_mnc+0.58} ps={2*core_w_mnc+0.58}

* ----------------------------------------------------------------------------
* Gain resistors
* ----------------------------------------------------------------------------
* Rg, four units in parallel
XRG1   A    B    AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRG2   A    B    AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRG3   A    B    AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRG4   A    B    AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}

* Ro, sixteen units in series from VREF, tapped at 4, 8 and 16 units
XRO1   RO1   VREF  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO2   RO2   RO1   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO3   RO3   RO2   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO4   TAP4  RO3   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO5   RO5   TAP4  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO6   RO6   RO5   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO7   RO7   RO6   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO8   TAP8  RO7   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO9   RO9   TAP8  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO10  RO10  RO9   AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO11  RO11  RO10  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO12  RO12  RO11  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO13  RO13  RO12  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO14  RO14  RO13  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO15  RO15  RO14  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}
XRO16  TAP16 RO15  AVSS sky130_fd_pr__res_high_po W={core_w_res} L={core_l_res}

* ----------------------------------------------------------------------------
* Tap steering
* ----------------------------------------------------------------------------
* Both current outputs are steered to the selected tap by switches in series
* with their cascode drains, where the switch resistance does not change the
* current. Each side's switch is strong at the end of the swing where its
* cascode has the least room and acts as a second cascode at the other end.
XSWP4  TAP4  SEL4_N  IOP AVDD sky130_fd_pr__pfet_01v8 W={core_w_stp} L={core_l_stp}
+ ad={core_w_stp*0.29} as={core_w_stp*0.29} pd={2*core_w_stp+0.58} ps={2*core_w_stp+0.58}
XSWP8  TAP8  SEL8_N  IOP AVDD sky130_fd_pr__pfet_01v8 W={core_w_stp} L={core_l_stp}
+ ad={core_w_stp*0.29} as={core_w_stp*0.29} pd={2*core_w_stp+0.58} ps={2*core_w_stp+0.58}
XSWP16 TAP16 SEL16_N IOP AVDD sky130_fd_pr__pfet_01v8 W={core_w_stp} L={core_l_stp}
+ ad={core_w_stp*0.29} as={core_w_stp*0.29} pd={2*core_w_stp+0.58} ps={2*core_w_stp+0.58}
XSWN4  TAP4  SEL4    ION AVSS sky130_fd_pr__nfet_01v8 W={core_w_stn} L={core_l_stn}
+ ad={core_w_stn*0.29} as={core_w_stn*0.29} pd={2*core_w_stn+0.58} ps={2*core_w_stn+0.58}
XSWN8  TAP8  SEL8    ION AVSS sky130_fd_pr__nfet_01v8 W={core_w_stn} L={core_l_stn}
+ ad={core_w_stn*0.29} as={core_w_stn*0.29} pd={2*core_w_stn+0.58} ps={2*core_w_stn+0.58}
XSWN16 TAP16 SEL16   ION AVSS sky130_fd_pr__nfet_01v8 W={core_w_stn} L={core_l_stn}
+ ad={core_w_stn*0.29} as={core_w_stn*0.29} pd={2*core_w_stn+0.58} ps={2*core_w_stn+0.58}

* OUT senses the selected tap. The sense gates carry no current in READY,
* only the clamp current while CLAMP holds OUT, and so the tap, at VREF.
XSNN4  OUT   SEL4    TAP4  AVSS sky130_fd_pr__nfet_01v8 W={core_w_snn} L={core_l_snn}
+ ad={core_w_snn*0.29} as={core_w_snn*0.29} pd={2*core_w_snn+0.58} ps={2*core_w_snn+0.58}
XSNP4  OUT   SEL4_N  TAP4  AVDD sky130_fd_pr__pfet_01v8 W={core_w_snp} L={core_l_snp}
+ ad={core_w_snp*0.29} as={core_w_snp*0.29} pd={2*core_w_snp+0.58} ps={2*core_w_snp+0.58}
XSNN8  OUT   SEL8    TAP8  AVSS sky130_fd_pr__nfet_01v8 W={core_w_snn} L={core_l_snn}
+ ad={core_w_snn*0.29} as={core_w_snn*0.29} pd={2*core_w_snn+0.58} ps={2*core_w_snn+0.58}
XSNP8  OUT   SEL8_N  TAP8  AVDD sky130_fd_pr__pfet_01v8 W={core_w_snp} L={core_l_snp}
+ ad={core_w_snp*0.29} as={core_w_snp*0.29} pd={2*core_w_snp+0.58} ps={2*core_w_snp+0.58}
XSNN16 OUT   SEL16   TAP16 AVSS sky130_fd_pr__nfet_01v8 W={core_w_snn} L={core_l_snn}
+ ad={core_w_snn*0.29} as={core_w_snn*0.29} pd={2*core_w_snn+0.58} ps={2*core_w_snn+0.58}
XSNP16 OUT   SEL16_N TAP16 AVDD sky130_fd_pr__pfet_01v8 W={core_w_snp} L={core_l_snp}
+ ad={core_w_snp*0.29} as={core_w_snp*0.29} pd={2*core_w_snp+0.58} ps={2*core_w_snp+0.58}

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* BIAS_EN low pulls GP and GN to AVDD, which turns off the main devices.
* Nodes A and B are pulled to AVDD as well, so Cc sleeps near its operating
* voltage and need not be slewed through 2 V at wake-up. CMP_P and CMP_N go
* to AVDD too. Left floating they leak to AVSS during a long off time at
* 85 C, and the cascode-node capacitor then has to be recharged by about
* 1.6 V from the fold current before the loops can settle.
XMSWP  GP_G BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}
XMSWN  GN_G BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}
XMSWA  A    BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}
XMSWB  B    BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}
XMSWCP CMP_P BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}
XMSWCN CMP_N BIAS_EN AVDD AVDD sky130_fd_pr__pfet_01v8 W={core_w_sw} L={core_l_sw}
+ ad={core_w_sw*0.29} as={core_w_sw*0.29} pd={2*core_w_sw+0.58} ps={2*core_w_sw+0.58}

.ends wb_core
