.. ============================================================================
.. f21_half_direct.rst    differential tail, half of the Miller units direct
.. ============================================================================

===============================================
Differential tail: half of the units direct
===============================================

Half of each Miller capacitor was made direct (A to GP, B to GN) and half
left cross-coupled. The channel and ramp benches were run with ``signoff
sim`` on the schematic.

The reading at READY was 0.54% after a long off time and 0.51% after the
AVDD ramp, both over their project rows (at most 0.5%). It was not kept.
