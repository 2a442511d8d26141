* ============================================================================
* wb_clamp.spice    output clamp from OUT to VREF
* ============================================================================
* CLAMP high closes the switch. At ss_000C on 1.62 V both devices sit near
* threshold with VREF at 0.9 V, so their width is set there, not at typical.

.subckt wb_clamp AVDD AVSS CLAMP OUT VREF

* ----------------------------------------------------------------------------
* Gate inverter
* ----------------------------------------------------------------------------
XMN1 CLAMPB CLAMP AVSS AVSS sky130_fd_pr__nfet_01v8 W={clamp_w_in} L={clamp_l_in} nf=1
+ ad={clamp_w_in*0.29} as={clamp_w_in*0.29} pd={2*clamp_w_in+0.58} ps={2*clamp_w_in+0.58}
XMP1 CLAMPB CLAMP AVDD AVDD sky130_fd_pr__pfet_01v8 W={clamp_w_ip} L={clamp_l_ip} nf=1
+ ad={clamp_w_ip*0.29} as={clamp_w_ip*0.29} pd={2*clamp_w_ip+0.58} ps={2*clamp_w_ip+0.58}

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
XMN2 OUT  CLAMP  VREF AVSS sky130_fd_pr__nfet_01v8 W={clamp_w_n} L={clamp_l_n} nf={clamp_nf_n}
+ ad={clamp_w_n*0.29} as={clamp_w_n*0.29} pd={2*clamp_w_n+0.58*clamp_nf_n} ps={2*clamp_w_n+0.58*clamp_nf_n}
* Open, each gate is at least 0.3 V beyond both ends over the full OUT
* swing, so minimum L leaks under 0.1 nA at ff_085C.
XMP2 OUT  CLAMPB VREF AVDD sky130_fd_pr__pfet_01v8 W={clamp_w_p} L={clamp_l_p} nf={clamp_nf_p}
+ ad={clamp_w_p*0.29} as={clamp_w_p*0.29} pd={2*clamp_w_p+0.58*clamp_nf_p} ps={2*clamp_w_p+0.58*clamp_nf_p}

.ends wb_clamp
