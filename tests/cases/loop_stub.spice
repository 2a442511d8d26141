* ============================================================================
* loop_stub.spice    two ideal two-pole loops in place of the core
* ============================================================================
* Test input only. Each loop runs GP_G (GN_G) through two transconductance
* stages back to GP_O (GN_O). RIN loads the loop input, so the voltage and
* current return ratios differ and only their combination is exact. RO and RIN
* are unequal on the P side, because with equal values a wrong sign on the
* injected current happens to leave the margin almost unchanged.

.param gm1_p = 100u  r1_p = 1meg  c1_p = 16p  gm2_p = 1m    ro_p = 30k  co_p = 1.6p  rin_p = 15k
.param gm1_n = 100u  r1_n = 1meg  c1_n = 16p  gm2_n = 0.2m  ro_n = 40k  co_n = 0.3p  rin_n = 60k

* Resonant side path of the P loop, off unless gmb_p is set. The tank is
* tuned to 10 MHz with a Q of 2, so it can lift the loop gain back over 1
* above the first crossing.
.param gmb_p = 0     gmt_p = 1m  rt_p = 3183  lt_p = 25.33u  ct_p = 10p

.subckt wb_bias AVDD AVSS VREF BIAS_EN VBN VCN VBP VCP VCPC BIAS_OK
Vbn VBN     AVSS 0.6
Vcn VCN     AVSS 0.8
Vbp VBP     AVSS 1.1
Vcp VCP     AVSS 0.5
Vcpc VCPC   AVSS 0.6
Vok BIAS_OK AVSS 1.8
.ends wb_bias

.subckt wb_core AVDD AVSS INP INN OUT VREF BIAS_EN VBN VCN VBP VCP VCPC GP_O GP_G
+ GN_O GN_G SEL4 SEL4_N SEL8 SEL8_N SEL16 SEL16_N
Rout OUT VREF 1k

* P loop
G1p  AVSS mid_p GP_G  AVSS {gm1_p}
R1p  mid_p AVSS {r1_p}
C1p  mid_p AVSS {c1_p}
G2p  GP_O AVSS  mid_p AVSS {gm2_p}
Rop  GP_O AVSS  {ro_p}
Cop  GP_O AVSS  {co_p}
Rinp GP_G AVSS  {rin_p}
Gb1p AVSS tank_p GP_G AVSS {gmb_p}
Rtp  tank_p AVSS {rt_p}
Ltp  tank_p AVSS {lt_p}
Ctp  tank_p AVSS {ct_p}
Gb2p GP_O AVSS  tank_p AVSS {gmt_p}

* N loop
G1n  AVSS mid_n GN_G  AVSS {gm1_n}
R1n  mid_n AVSS {r1_n}
C1n  mid_n AVSS {c1_n}
G2n  GN_O AVSS  mid_n AVSS {gm2_n}
Ron  GN_O AVSS  {ro_n}
Con  GN_O AVSS  {co_n}
Rinn GN_G AVSS  {rin_n}
.ends wb_core
