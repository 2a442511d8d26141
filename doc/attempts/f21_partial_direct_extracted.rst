.. ============================================================================
.. f21_partial_direct_extracted.rst    differential tail, five or six units direct
.. ============================================================================

=======================================================
Differential tail: five or six units direct, extracted
=======================================================

With the core cascode line VCPC, five and then six of the twelve Miller
units were made direct. On the schematic both met the rows ready_settled
and ramp_ready_valid (0.42% at READY and 0.49% after the ramp, and 0.45%
and 0.44%). The plates were then moved in the extracted netlist of the
drawn core and the channel and ramp decks that ``signoff sim`` wrote were
run in plain ngspice. They gave 0.59% and 0.53%,
and 0.63% and 0.46%, so no mix met both rows on the extracted core. None
was kept.
