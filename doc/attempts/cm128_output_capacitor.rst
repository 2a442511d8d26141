.. ============================================================================
.. cm128_output_capacitor.rst    common-mode step at 128, output filter
.. ============================================================================

=================================================
Common-mode step at 128: filter capacitor on OUT
=================================================

Four Miller-sized MIM units, about 6 pF, were placed from OUT to VREF, so
that the 16-unit Ro averages the short current error of the step. The
cmstep_taps and channel_taps benches were run with ``signoff sim`` on the
schematic at ss_000C_1v62 and ff_085C_1v98_rc_high.

The step at 128 fell to 4.19 mV at ss_000C_1v62 and 3.89 mV at
ff_085C_1v98_rc_high, still over 3.2 mV, and the recovery to 6.78 and
7.36 us. The output time constant grew to about 6 us, so the wake-up at 128
took 69.6 us against 55 us and the reading at READY was 5.1 to 6.3% off,
against 0.5%. It was not kept.
