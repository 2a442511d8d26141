loop: phase margins of the two buffer loops
* ============================================================================
* loop.sp    Tian-probe phase margins of the buffer loops
* ============================================================================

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
* 4-unit tap, gain 32
XCORE avdd 0 inp inn out vref en vbn vcn vbp vcp vcpc gp_o gp_g gn_o gn_g
+     avdd 0 0 avdd 0 avdd wb_core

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
* Configurations: P alone, N alone, both in phase, both in antiphase
* ----------------------------------------------------------------------------
set names = ( pm_p_deg pm_n_deg pm_cm_deg pm_dm_deg )
set gains = ( dc_gain_p_db dc_gain_n_db )
set speeds = ( f_cross_p_hz f_cross_n_hz f_cross_cm_hz f_cross_dm_hz )
set modes = ( p n cm dm )
set sides = ( p n )
set ampp  = ( 1 0 1 1 )
set ampn  = ( 0 1 1 1 )
set phn   = ( 0 0 0 180 )

let cfg = 1
while cfg <= 4
  set ap = $ampp[$&cfg]
  set an = $ampn[$&cfg]
  set ph = $phn[$&cfg]
  set name = $modes[$&cfg]
  let worst = 1000
  let dc_low = 1000
  let f_low = 1e12

  foreach vd -5 0 5
    alter vinp dc = 0.9 + $vd * 1e-3
    alter vinn dc = 0.9 - $vd * 1e-3

    * voltage injection
    alter @vpp[acmag] = $ap
    alter @vpn[acmag] = $an
    alter @vpn[acphase] = $ph
    alter @ipp[acmag] = 0
    alter @ipn[acmag] = 0
    ac dec 10 1m 100meg
    set pv = $curplot

    * current injection
    alter @vpp[acmag] = 0
    alter @vpn[acmag] = 0
    alter @ipp[acmag] = $ap
    alter @ipn[acmag] = $an
    alter @ipn[acphase] = $ph
    ac dec 10 1m 100meg
    set pc = $curplot

    * Middlebrook's combination of the two return ratios on each driven side
    foreach side 1 2
      let use = 0
      if $side = 1
        if $ap = 1
          let use = 1
          let tv = -{$pv}.gp_o / {$pv}.gp_g
          let il = -{$pc}.vpp#branch
        end
      else
        if $an = 1
          let use = 1
          let tv = -{$pv}.gn_o / {$pv}.gn_g
          let il = -{$pc}.vpn#branch
          if $ph = 180
            let il = -il
          end
        end
      end
      if use = 1
        let ti = (1 - il) / il
        let t = (tv * ti - 1) / (tv + ti + 2)
        let mag = abs(t)
        let phase = cph(t) * 180 / pi

        * Every unity crossing counts, because a resonance above the first
        * one can lift the gain back over 1. The first crossing keeps the
        * sign of the lag, so a loop of the wrong sign reads below zero.
        * Later ones are judged by their distance to the nearest odd multiple
        * of 180 degrees.
        let crossings = 0
        let pm = 1000
        let f_pm = 0
        let f_first = 0
        let count = length(mag)
        let k = 1
        while k < count
          let below = mag[k - 1] - 1
          let above = mag[k] - 1
          if below * above <= 0
            if below ne 0
              let share = below / (below - above)
              let phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
              let wrapped = phase_unity - 360 * floor((phase_unity + 180) / 360)
              if crossings = 0
                let f_first = real(frequency[k - 1]) + share * real(frequency[k] - frequency[k - 1])
                let pm_here = 180 + wrapped
                if wrapped > 0
                  let pm_here = wrapped - 180
                end
              else
                let pm_here = 180 - abs(wrapped)
              end
              if pm_here < pm
                let pm = pm_here
                let f_pm = real(frequency[k - 1]) + share * real(frequency[k] - frequency[k - 1])
              end
              let crossings = crossings + 1
            end
          end
          let k = k + 1
        end
        if crossings = 0
          echo "error: no unity-gain crossing"
          quit 1
        end
        if pm < worst
          let worst = pm
        end
        * slowest first crossing, which sets the settling
        if f_first < f_low
          let f_low = f_first
        end

        * loop gain at the lowest frequency of the sweep
        let dc_here = db(mag[0])
        if dc_here < dc_low
          let dc_low = dc_here
        end

        * each curve and its worst crossing, for the datasheet
        let mag_db = db(t)
        let phase_deg = phase
        set file = "loop_{$name}_{$vd}_$sides[$side].txt"
        wrdata $file mag_db phase_deg
        echo "curve {$name}_{$vd}_$sides[$side]: f_unity_hz = $&f_pm pm_deg = $&pm"

      end
    end
    destroy $pv $pc
  end

  echo "$names[$&cfg] = $&worst"
  echo "$speeds[$&cfg] = $&f_low"
  if cfg <= 2
    echo "$gains[$&cfg] = $&dc_low"
  end
  let cfg = cfg + 1
end
.endc
.end
