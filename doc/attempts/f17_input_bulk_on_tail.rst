.. ============================================================================
.. f17_input_bulk_on_tail.rst    common-mode step, input pair bulk on TAIL
.. ============================================================================

===========================================
Common-mode step: input pair bulk on TAIL
===========================================

The bulk of the OTA input pair was moved from AVSS to TAIL, which removes
about 3.2 pF of gate-to-bulk charge from nodes A and B. The cmstep and
noise benches were run with ``signoff sim`` on the schematic.

The step fell by 10 to 13%, and the input-referred noise rose to
5.12 uVrms at ff_085C_1v98, over the specification's 5 uVrms. On the design
with the main devices in weak inversion the same change gave 5.13 uVrms at
ff_085C_1v98_rc_high (design failure note F33). It was not kept.
