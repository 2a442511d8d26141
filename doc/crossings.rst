.. ============================================================================
.. crossings.rst    shortest benches between the signed-off corners
.. ============================================================================

===========================
wickbridge corner crossings
===========================

1 Runs
======

The signed-off corners pair slow transistors with 1.62 V and 0 C and fast
transistors with 1.98 V and 85 C. Each block's shortest bench was also run
once at the crossings that those corners leave out. ``make crossings`` runs
benches/crossings.sh, which calls

``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 SETTINGS``

for the benches startup, loop, shift, supply, gain, noise, channel and
cmstep, with the drawn core extracted. At the three crossings that are hot
at 1.62 V it then runs the gain bench again with the 20 mismatch samples of
the gain rows. benches/crossings.toml adds the two
tt corners with low and high passives to the channel configuration. With
``--samples 0`` every device is nominal, so the gain and CMRR rows, which
need mismatch samples, are not judged in those runs. The loop and startup benches
have no DVDD, so the DVDD crossing does not apply to them. The runs are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Crossing
     - CORNER and SETTINGS
     - What it covers
   * - ff hot low
     - ff_085C_1v98, ``--at vdd=1.62 --at vaon=1.62``
     - fast and hot at the lowest supply
   * - ss hot
     - ss_000C_1v62, ``--at temp=85``
     - slow and hot at the lowest supply
   * - ss hot low passives
     - ss_000C_1v62_rc_low, ``--at temp=85``
     - slow and hot at the lowest supply with the highest bias current
   * - tt low passives
     - tt_027C_1v80_rc_low
     - resistors and capacitors low against typical transistors
   * - tt high passives
     - tt_027C_1v80_rc_high
     - resistors and capacitors high against typical transistors
   * - AVDD high
     - ss_000C_1v62, ``--at vdd=1.98``
     - AVDD at 1.98 V with DVDD at 1.62 V
   * - DVDD high
     - ss_000C_1v62, ``--at vaon=1.98``
     - DVDD at 1.98 V with AVDD at 1.62 V

2 Results
=========

The figures of the runs of 2026-12-25 on the design with the core cascode
line VCPC are given in the following table. The crossing ss hot low
passives and the runs with samples were added after a review of that line
(wickbridge design review, section 4), and they were run with the same
commands as ``make crossings`` after the other six crossings (15.4 minutes
for those six, 4.3 minutes for the rest). Phase margin is the lowest of the four loop figures, which was the
common-mode one at every crossing. Supply current is the enabled AVDD
current of the supply bench.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 11 11 9 9 9 8

   * - Crossing
     - Phase margin (deg)
     - I_REF (uA)
     - Noise (uVrms)
     - Wake / READY (us)
     - Reading at READY (%)
     - Gain (V/V)
     - End slope (%)
     - Supply (uA)
     - Step (mV, us)
   * - ff hot low
     - 68.8
     - 0.626
     - 4.54
     - 39.0 / 48.3
     - 0.05
     - 31.77
     - 0.84
     - 29.0
     - 18.8, 10.0
   * - ss hot
     - 78.9
     - 0.498
     - 4.75
     - 47.4 / 49.3
     - 0.38
     - 31.90
     - 0.43
     - 23.8
     - 20.6, 13.4
   * - ss hot low passives
     - 68.9
     - 0.666
     - 4.43
     - 39.7 / 49.3
     - 0.01
     - **31.09**
     - **1.24**
     - 31.6
     - 13.5, 9.6
   * - tt low passives
     - 66.2
     - 0.579
     - 4.09
     - 38.4 / 48.3
     - 0.02
     - 31.98
     - 0.07
     - 27.4
     - 22.4, 9.5
   * - tt high passives
     - 77.0
     - 0.432
     - 4.38
     - 45.3 / 48.3
     - 0.32
     - 31.98
     - 0.06
     - 20.5
     - 25.5, 14.1
   * - AVDD high
     - 72.5
     - 0.411
     - 4.15
     - 41.3 / 47.3
     - 0.21
     - 31.98
     - 0.05
     - 19.9
     - 27.2, 13.8
   * - DVDD high
     - not run
     - not run
     - 4.16
     - 48.5 / 49.3
     - 0.45
     - 31.97
     - 0.08
     - 18.7
     - 28.4, 14.3

Every block worked at every crossing. BIAS_OK read at most 3.4 mV with
AVDD at 0 V (row ok_unpowered), power-down current stayed below 3 nA, and
the phase margins, noise, wake time, READY time and the reading at READY
met their limits.

The gain bench with samples gave the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Gain, 3 sigma of 20 samples (V/V)
     - End slope, worst sample (%)
     - Samples over 1%
   * - ff hot low
     - 31.54
     - **1.71**
     - 2
   * - ss hot
     - 31.68
     - 0.99
     - 0
   * - ss hot low passives
     - **30.83**
     - **2.16**
     - 15

Four results miss a row there.

- At ss hot low passives the gain is 31.09 V/V with nominal devices and
  30.83 V/V at 3 sigma, below the specification's 31.04 V/V. The OTA
  output NMOS cascode (gate VCN, drain GP_O) sits 56 mV inside triode at
  mid-scale there, because the highest bias current and the lowest supply
  leave GP_O too little room. This is finding W2 of the design review.
- Hot at 1.62 V the end slope of full scale (row full_scale_fit, at most
  1%) is met with nominal devices but missed in 2 of 20 samples at ff hot
  low (1.71%) and in 15 of 20 at ss hot low passives (2.16%). The copy
  cascode XMPA2C is still short of saturation at +12 mV there (finding W1).
- The common-mode step and its recovery (rows cm_step and cm_recover) miss
  as they do at the signed-off corners (design failure notes F17 and F21).
- The supply current follows I_REF, which follows 1/R and rises with
  temperature. It reaches 27.4 uA with low passives at tt_027C_1v80,
  29.0 uA at ff_085C_1v98 and 1.62 V and 31.6 uA at ss hot low passives.
  The specification gives the supply limit at the typical corner alone,
  where it is met, so the supply figures are given here and are not listed
  as pending.

The first two are listed in signoff/pending. Before the core cascode line
VCPC (design failure note F23), the nominal end slope was 2.37% at ff hot
low and 2.23% at ss hot.
