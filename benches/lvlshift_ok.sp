* ============================================================================
* lvlshift_ok.sp    wb_lvlshift_ok propagation delay
* ============================================================================
* IN swings on AVDD at the corner's supply and OUT on DVDD at its lowest
* level, where the weak load charges the inner node most slowly.

* supplies and input
Vdvdd  DVDD   0 1.62
Vavdd  AVDD   0 {vdd}
Vin    IN     0 pulse(0 {vdd} 1u 1n 1n 2u 4u)

* load of the sequencer's first synchroniser stage and its wire
Xdut   DVDD AVDD 0 IN OUT wb_lvlshift_ok
Cload  OUT    0 20f

.control
set num_threads=1
save v(in) v(out) v(avdd)
tran 0.1n 5u

let half_in = v(avdd)[0] / 2
meas tran rise_s trig v(in) val=half_in rise=1 targ v(out) val=0.81 rise=1
meas tran fall_s trig v(in) val=half_in fall=1 targ v(out) val=0.81 fall=1
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
