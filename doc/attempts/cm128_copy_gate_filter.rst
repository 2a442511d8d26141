.. ============================================================================
.. cm128_copy_gate_filter.rst    common-mode step at 128, copy gate filter
.. ============================================================================

=================================================
Common-mode step at 128: filter on the copy gate
=================================================

A 37.5 kOhm res_high_po was placed in series with the gate of the copy
MPA2, as in the attempt at 32, so that the direct copy path would have the
delay of the mirror path. The cmstep_taps bench (gain 128, -1.8 mV) was run
with ``signoff sim`` on the schematic at ss_000C_1v62 and
ff_085C_1v98_rc_high.

The step at 128 rose from 11.97 to 13.68 mV at ss_000C_1v62 and fell from
10.14 to 10.05 mV at ff_085C_1v98_rc_high, against 3.2 mV. The recovery
was 15.58 and 16.20 us, against 10 us. It was not kept.
