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

The figures of the ``make crossings`` run of 2026-12-25 on the reworked
buffers (main devices in weak inversion, the design of commit 37e84ef) are given
in the following table. The run took 35.2 minutes while other jobs shared
the machine. Phase margin is the lowest of the four loop figures, which was
the common-mode one at every crossing. Supply current is the enabled AVDD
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
     - 71.2
     - 0.626
     - 4.43
     - 36.4 / 46.3
     - 0.03
     - 31.97
     - 0.17
     - 29.0
     - 27.5, 10.3
   * - ss hot
     - 79.6
     - 0.498
     - 4.68
     - 38.1 / 47.3
     - 0.05
     - 31.98
     - 0.10
     - 23.8
     - 29.0, 14.1
   * - ss hot low passives
     - 71.4
     - 0.667
     - 4.35
     - 37.3 / 47.3
     - 0.02
     - 31.96
     - 0.37
     - 31.6
     - 25.1, 9.1
   * - tt low passives
     - 66.9
     - 0.579
     - 4.02
     - 36.2 / 46.3
     - 0.02
     - 31.99
     - 0.06
     - 27.4
     - 31.6, 9.7
   * - tt high passives
     - 76.6
     - 0.432
     - 4.31
     - 37.0 / 46.3
     - 0.04
     - 31.98
     - 0.06
     - 20.5
     - 35.9, 15.0
   * - AVDD high
     - 72.2
     - 0.411
     - 4.10
     - 36.7 / 45.3
     - 0.09
     - 31.99
     - 0.05
     - 19.9
     - 38.5, 14.5
   * - DVDD high
     - not run
     - not run
     - 4.10
     - 38.1 / 47.3
     - 0.05
     - 31.99
     - 0.05
     - 18.7
     - 40.7, 15.1

Every block worked at every crossing. BIAS_OK read at most 3.4 mV with
AVDD at 0 V (row ok_unpowered), power-down current stayed below 3 nA, and
the phase margins, noise, wake time, READY time and the reading at READY
met their limits. The single-loop DC gain of the loop bench was at least
68.2 dB (ss hot low passives) and the differential crossover 31 to 52 kHz.

The gain bench with samples gave the figures in the following table. The
gain rows now run at 0 and 85 C, so at ff hot low the samples ran at both
temperatures with 1.62 V, and at the two ss crossings at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Gain, 3 sigma of 20 samples (V/V)
     - End slope, worst sample (%)
     - Samples over 1%
   * - ff hot low
     - 31.53
     - 0.29
     - 0
   * - ss hot
     - 31.61
     - 0.17
     - 0
   * - ss hot low passives
     - 31.61
     - 0.60
     - 0

Two results miss a row there, as they do at the signed-off corners.

- The common-mode step and its recovery (rows cm_step and cm_recover),
  which carry out_of_reach (design failure notes F17 and F21).
- The supply current follows I_REF, which follows 1/R and rises with
  temperature. It reaches 27.4 uA with low passives at tt_027C_1v80,
  29.0 uA at ff_085C_1v98 and 1.62 V and 31.6 uA at ss hot low passives.
  The specification gives the supply limit at the typical corner alone,
  where it is met, so the supply figures are given here and are not listed
  as pending.

The two misses of the previous run, the gain at ss hot low passives
(30.83 V/V at 3 sigma) and the end slope hot at 1.62 V (1.71% and 2.16%),
are mended by the rework (wickbridge design review, section 5, X1), and each case is
kept as a row: the lock's gain row runs at 0 and 85 C, and the project rows
full_scale_fit and full_scale_fit_low_supply cover the end slope hot and
cold and at 1.62 V with fast devices.

3 Gain modes
============

The benches of the gain modes (gain_taps, channel_taps and rout) were run
once at the same seven crossings on the design with the tapped Ro string
(commit 99763c1), with the same ``signoff sim`` command and settings as
section 1, on 2026-12-25. At the three crossings that are hot at 1.62 V the
gain_taps bench ran again with the 20 mismatch samples of its rows. The
other benches were not run again at the crossings on this design. The
figures with nominal devices are given in the following table, where the
end slope is the larger of 64 and 128 and the reading at READY the larger
of the 128 and 64 wake-ups.

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 10 11 11 11 11

   * - Crossing
     - gain 64 (V/V)
     - gain 128 (V/V)
     - end slope (%)
     - wake at 128 (us)
     - READY at 128 (us)
     - reading at READY (%)
     - r_out at 128 (MOhm)
   * - ff hot low
     - 63.92
     - 127.82
     - 0.170
     - 44.67
     - 56.26
     - 0.004
     - 498
   * - ss hot
     - 63.95
     - 127.88
     - 0.112
     - 49.42
     - 57.26
     - 0.024
     - 751
   * - ss hot low passives
     - 63.91
     - 127.83
     - 0.398
     - 45.60
     - 57.26
     - 0.004
     - 434
   * - tt low passives
     - 63.96
     - 127.89
     - 0.056
     - 44.26
     - 56.26
     - 0.004
     - 488
   * - tt high passives
     - 63.96
     - 127.87
     - 0.046
     - 47.93
     - 56.26
     - 0.033
     - 700
   * - AVDD high
     - 63.97
     - 127.88
     - 0.044
     - 47.73
     - 55.26
     - 0.076
     - 719
   * - DVDD high
     - 63.97
     - 127.92
     - 0.085
     - 48.64
     - 57.26
     - 0.035
     - 751

With the mismatch samples, gain_64 lay between 63.33 and 64.92 V/V and
gain_128 between 126.72 and 129.72 V/V at 3 sigma, and the end slope
reached 0.89% at 64 and 0.53% at 128 at ss hot low passives, the sample
that also sets full_scale_fit at 32. Every row of the gain modes was met at
every crossing. The rout bench ran at 85 C and 1.62 V, the settings of its
row, at every crossing but AVDD high, where it ran at 1.98 V.
