.. ============================================================================
.. f17_copy_source_capacitor.rst    common-mode step, capacitor on the copy source
.. ============================================================================

=================================================
Common-mode step: capacitor on the copy source
=================================================

A capacitor of 1 to 6 pF was placed from the source of the copy cascode,
XA2, to AVDD, so that the copy MPA2 would answer a common-mode step with
the delay of the subtracting mirror. The cmstep bench was run with
``signoff sim`` on the schematic with the compensation of design failure
note F16.

The step at OUT fell by 6 to 8%, far short of the factor of four to six
that the project row cm_step (at most 3.2 mV) needs. The capacitor was not kept.
Design failure note F17 gives the cause of the step.
