.. ============================================================================
.. f17_copy_gate_filter.rst    common-mode step, filter on the copy gate
.. ============================================================================

==========================================
Common-mode step: filter on the copy gate
==========================================

A 37.5 kOhm res_high_po was placed in series with the gate of the copy
MPA2, so that the direct copy path would have the delay of the mirror
path. The cmstep bench was run with ``signoff sim`` on the schematic.

The step with no differential input fell from 8.0 to 1.8 mV and the step at
+10 mV from 22.2 to 15.7 mV, but at -10 mV the early cancellation was lost
and the step rose to 17.1 mV. Filtering both copy gates gave 12.2 mV, but
it cut the copies off from GP, and the reading at READY was 0.48% off at
tt_027C_1v80 (channel bench). Neither was kept.
