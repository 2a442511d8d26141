bias: reference current of wb_bias alone, read through a replica of its lower reference unit
* ============================================================================
* bias.sp    I_REF of the drawn bias block
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
Vavdd  AVDD   0      {vdd}
Ven    EN     0      pwl(0 0 1u 0 1.005u {vdd})
Vref   VREF   0      0.9

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias  AVDD 0 VREF EN VBN VCN VBP VCP VCPC BIAS_OK wb_bias

* gate loads of wb_core, two thirds of Cox W L on each line
Cvbn   VBN    0      3.6p
Cvcn   VCN    0      0.8p
Cvbp   VBP    0      29p
Cvcp   VCP    0      0.9p
Cvcpc  VCPC   0      1.8p

* ----------------------------------------------------------------------------
* I_REF replica
* ----------------------------------------------------------------------------
* A copy of XRR2 held at its drop (RM to AVSS) carries I_REF, within the
* mismatch of one unit.
Erep   rep    0      xbias.rm 0 1
Vrep   rep    rep_r  0
Xrep   rep_r  0      0       sky130_fd_pr__res_high_po W={bias_w_res} L={bias_l_res}

.control
set num_threads=1
save v(xbias.rm) i(vrep)
tran 20n 80u
meas tran iref avg i(vrep) from=70u to=80u
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
