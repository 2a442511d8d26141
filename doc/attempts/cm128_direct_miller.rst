.. ============================================================================
.. cm128_direct_miller.rst    common-mode step at 128, direct Miller capacitor
.. ============================================================================

=================================================
Common-mode step at 128: direct Miller capacitor
=================================================

The cross-coupled Miller capacitor (B to GP, A to GN) was replaced by a
direct one of the same size (A to GP, B to GN), as in the attempt at 32.
The cmstep_taps and channel_taps benches were run with ``signoff sim`` on
the schematic at ss_000C_1v62 and ff_085C_1v98_rc_high.

The step at 128 was 10.33 mV at ss_000C_1v62 and 10.47 mV at
ff_085C_1v98_rc_high, against 3.2 mV. The recovery was 12.84 us at
ss_000C_1v62, against 10 us, and 7.72 us at ff_085C_1v98_rc_high. The
reading at READY at 128 grew from 0.034% to 0.163% at
ff_085C_1v98_rc_high, and at 32 the same change had taken the reading at
READY over the 0.5% row. It was not kept.
