loop_gain: loop gain of the buffer loops in common and differential mode
* ============================================================================
* loop_gain.sp    Tian-probe loop gain against frequency
* ============================================================================
* The circuit and the probe arithmetic are those of the loop bench, with both
* loops broken together.

* ----------------------------------------------------------------------------
* Supplies, bridge and reference
* ----------------------------------------------------------------------------
VDD   avdd  0      {vdd}
VEN   en_s  0      {vdd}
REN   en_s  en     1k

VINP  inp_s 0      0.9
VINN  inn_s 0      0.9
RINP  inp_s inp    2.5k
RINN  inn_s inn    2.5k

VREFS vref_s 0     0.9
RREF  vref_s vref  1k

* ADC input
CADC  out   0      2p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XBIAS avdd 0 vref en vbn vcn vbp vcp vcpc bias_ok wb_bias
XCORE avdd 0 inp inn out vref en vbn vcn vbp vcp vcpc gp_o gp_g gn_o gn_g wb_core

* Tian probes, one at each loop break
VPP   gp_g  gp_o   dc 0 ac 0
IPP   0     gp_o   dc 0 ac 0
VPN   gn_g  gn_o   dc 0 ac 0
IPN   0     gn_o   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Modes: both loops driven in phase, then in antiphase
* ----------------------------------------------------------------------------
set modes  = ( cm dm )
set phases = ( 0 180 )
set sides  = ( p n )

let mode = 1
while mode <= 2
  set name = $modes[$&mode]
  set ph = $phases[$&mode]
  let worst = 1000

  foreach vd -5 0 5
    alter vinp dc = 0.9 + $vd * 1e-3
    alter vinn dc = 0.9 - $vd * 1e-3

    * voltage injection
    alter @vpp[acmag] = 1
    alter @vpn[acmag] = 1
    alter @vpn[acphase] = $ph
    alter @ipp[acmag] = 0
    alter @ipn[acmag] = 0
    ac dec 10 1m 100meg
    set pv = $curplot

    * current injection
    alter @vpp[acmag] = 0
    alter @vpn[acmag] = 0
    alter @ipp[acmag] = 1
    alter @ipn[acmag] = 1
    alter @ipn[acphase] = $ph
    ac dec 10 1m 100meg
    set pc = $curplot

    * Middlebrook's combination on each side
    foreach side 1 2
      if $side = 1
        let tv = -{$pv}.gp_o / {$pv}.gp_g
        let il = -{$pc}.vpp#branch
      else
        let tv = -{$pv}.gn_o / {$pv}.gn_g
        let il = -{$pc}.vpn#branch
        if $ph = 180
          let il = -il
        end
      end
      let ti = (1 - il) / il
      let t = (tv * ti - 1) / (tv + ti + 2)
      let mag_db = db(t)
      let mag = abs(t)
      let phase_deg = cph(t) * 180 / pi
      set file = "loop_{$name}_{$vd}_$sides[$side].txt"
      wrdata $file mag_db phase_deg

      * A failed measure keeps its old value, so each result is cleared first.
      let f_unity = 0
      meas ac f_unity when mag=1 fall=1
      if f_unity = 0
        echo "error: no unity-gain crossing"
        quit 1
      end
      let phase_unity = 1000
      meas ac phase_unity find phase_deg at=f_unity
      if phase_unity = 1000
        echo "error: no phase at the unity-gain crossing"
        quit 1
      end
      let wrapped = phase_unity - 360 * floor((phase_unity + 180) / 360)
      let pm = 180 + wrapped
      if wrapped > 0
        let pm = wrapped - 180
      end
      echo "curve {$name}_{$vd}_$sides[$side]: f_unity_hz = $&f_unity pm_deg = $&pm"
      if pm < worst
        let worst = pm
      end
    end
    destroy $pv $pc
  end

  echo "pm_{$name}_deg = $&worst"
  let mode = mode + 1
end
.endc
.end
