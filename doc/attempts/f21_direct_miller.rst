.. ============================================================================
.. f21_direct_miller.rst    differential tail, direct Miller capacitor
.. ============================================================================

==============================================
Differential tail: direct Miller capacitor
==============================================

The cross-coupled Miller capacitor (B to GP, A to GN) was replaced by a
direct one of the same size (A to GP, B to GN), with the same counts. The
ramp, cmstep and channel benches were run with ``signoff sim`` on the
schematic.

After the 100 us AVDD ramp the reading at READY was 0.09% at
ff_085C_1v98_rc_high and the common-mode step 14.0 to 18.3 mV, but the
reading at READY after a long off time was 0.80% there and 0.64% at
ss_000C_1v62, over the project row ready_settled (at most 0.5%). It was not
kept.
