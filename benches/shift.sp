* ============================================================================
* shift.sp    BIAS_OK shifter with AVDD unpowered
* ============================================================================
* DVDD stays up while AVDD is at 0 V. BIAS_OK_D must read low whatever the
* shifter held before, or the sequencer would count out the clamp and raise
* READY with the analog side unpowered.

* supplies
Vdvdd  DVDD   0 {vaon}
Vavdd  AVDD_F 0 pwl(0 {vdd} 5u {vdd} 15u 0)
Vzero  AVDD_Z 0 0

* ----------------------------------------------------------------------------
* Case 1: BIAS_OK high, then AVDD falls to 0 V in 10 us
* ----------------------------------------------------------------------------
* AVDD-domain output inverter of the bias block, its input held low
XMN_F  OK_F   0      0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_F  OK_F   0      AVDD_F AVDD_F sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok_F  DVDD   AVDD_F 0 OK_F   OKD_F wb_lvlshift_ok
Cload_F OKD_F 0 10f

* ----------------------------------------------------------------------------
* Case 2: AVDD at 0 V, shifter forced to read high at t = 0
* ----------------------------------------------------------------------------
XMN_Z  OK_Z   0      0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_Z  OK_Z   0      AVDD_Z AVDD_Z sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok_Z  DVDD   AVDD_Z 0 OK_Z   OKD_Z wb_lvlshift_ok
Cload_Z OKD_Z 0 10f

.ic v(OKD_Z)={vaon} v(OK_Z)={vaon} v(xok_z.z)=0

.control
set num_threads=1
save v(AVDD_F) v(OKD_F) v(OKD_Z) v(DVDD)
tran 10n 40u

* level seen once AVDD is at 0 V, and after the first 1 us of case 2
meas tran okd_f_max max v(okd_f) from=15u to=40u
meas tran okd_z_max max v(okd_z) from=1u to=40u
meas tran okd_z_fall when v(okd_z)=0.5 fall=1
let ok_unpowered_v = max(okd_f_max, okd_z_max)
echo "ok_unpowered_v = $&ok_unpowered_v"

* AVDD at which BIAS_OK_D drops during the fall
let half = v(dvdd)[0] / 2
meas tran t_trip when v(okd_f)=half fall=1
meas tran ok_trip_avdd_v find v(avdd_f) at=t_trip
.endc
.end
