* ============================================================================
* lvlshift.sp    wb_lvlshift propagation delay
* ============================================================================
* DVDD is held at its lowest level at every corner while AVDD follows the
* corner, which gives the pull-downs the least drive against the latch.

* supplies and input
Vdvdd  DVDD   0 1.62
Vavdd  AVDD   0 {vdd}
Vin    IN     0 pulse(0 1.62 1u 1n 1n 2u 4u)

* The load stands for the heaviest output, CLAMP, on the clamp's NMOS gate
* (96 um by 0.15 um), its gate inverter and the wire to it.
Xdut   DVDD AVDD 0 IN OUT wb_lvlshift
Cload  OUT    0 0.3p

.control
set num_threads=1
save v(in) v(out) v(avdd)
tran 0.1n 5u

let half = v(avdd)[0] / 2
meas tran rise_s trig v(in) val=0.81 rise=1 targ v(out) val=half rise=1
meas tran fall_s trig v(in) val=0.81 fall=1 targ v(out) val=half fall=1
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
