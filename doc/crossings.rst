.. ============================================================================
.. crossings.rst    shortest benches between the signed-off corners
.. ============================================================================

==========================
wickbridge corner crossings
==========================

1 Runs
======

The signed-off corners pair slow transistors with 1.62 V and 0 C and fast
transistors with 1.98 V and 85 C. Each block's shortest bench was also run
once at the crossings that those corners leave out. ``make crossings`` runs
benches/crossings.sh, which calls

``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 SETTINGS``

for the benches startup, loop, shift, supply, gain, noise, channel and
cmstep, with the drawn core extracted. benches/crossings.toml adds the two
tt corners with low and high passives to the channel configuration. With
``--samples 0`` every device is nominal, so the gain and CMRR rows, which
need mismatch samples, are not judged there. The loop and startup benches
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

The figures of the run of 2026-12-25 (``make crossings`` on the design of
this revision) are given in the following table. Phase margin is the lowest
of the four loop figures, which was the common-mode one at every crossing.
Supply current is the enabled AVDD current of the supply bench.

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
     - 69.4
     - 0.626
     - 4.54
     - 39.2 / 48.3
     - 0.09
     - 31.72
     - **2.37**
     - 29.0
     - 18.0, 10.0
   * - ss hot
     - 75.2
     - 0.498
     - 4.75
     - 46.6 / 49.3
     - 0.40
     - 31.85
     - **2.23**
     - 23.8
     - 19.6, 13.4
   * - tt low passives
     - 69.7
     - 0.579
     - 4.10
     - 38.3 / 48.3
     - 0.02
     - 31.98
     - 0.07
     - 27.4
     - 21.5, 9.5
   * - tt high passives
     - 80.4
     - 0.432
     - 4.38
     - 44.7 / 48.3
     - 0.30
     - 31.98
     - 0.06
     - 20.5
     - 24.4, 14.3
   * - AVDD high
     - 76.9
     - 0.411
     - 4.15
     - 39.1 / 47.3
     - 0.15
     - 31.98
     - 0.05
     - 19.9
     - 26.1, 14.0
   * - DVDD high
     - not run
     - not run
     - 4.16
     - 47.9 / 49.3
     - 0.40
     - 31.97
     - 0.17
     - 18.7
     - 27.8, 14.5

Every block worked at every crossing. BIAS_OK read at most 3.4 mV with
AVDD at 0 V (row ok_unpowered), power-down current stayed below 3 nA, and
the phase margins, noise, wake time, READY time, gain and the reading at
READY met their limits.

Three results miss a row there. The end slope (row full_scale_fit, at most
1%) reaches 2.4% and 2.2% when hot at 1.62 V, where the output range is
at its edge (design failure note F23). The common-mode step and its
recovery (rows cm_step and cm_recover) miss as they do at the signed-off
corners (design failure notes F17 and F21). The supply current follows
I_REF, which follows 1/R, and reaches 27.4 uA with low passives at
tt_027C_1v80 and 29.0 uA at ff_085C_1v98 and 1.62 V. The specification
gives the supply limit at the typical corner alone, where it is met. The
first two are listed in signoff/pending, the supply figures are given here.
