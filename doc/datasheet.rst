.. ============================================================================
.. datasheet.rst    wickbridge bridge front end datasheet
.. ============================================================================

=====================
wickbridge datasheet
=====================

1 Description
=============

wickbridge is a microwatt front end for a resistive pressure or strain
bridge, built as a hard macro on SKY130 with 1.8 V devices only. It
amplifies the bridge difference by a gain of 32, 64 or 128 selected by
GAIN[1:0] (section 2.1). At 32 a full scale of ±10 mV in gives ±0.32 V
out around the 0.9 V reference (VREF). It draws at most 24 uA from AVDD at
typical (tt, 1.8 V, 27 C) and less than 200 nA with EN low, and at 32 OUT is
valid within 50 us of EN rising. The current follows the bias reference,
which a res_high_po resistor sets, so it rises with temperature and with low
resistance and exceeds 24 uA at ff_085C_1v98 (wickbridge corner crossings,
section 2). A sensor hub wakes the channel, takes one reading at READY and
powers it down again.

The amplifier works in current mode. Two buffer loops copy the bridge
difference across a gain resistor Rg. PMOS copies of the two loop currents
are subtracted by an NMOS mirror, and the difference flows through a second
resistor Ro to VREF. The gain is 2Ro/Rg, a ratio of res_high_po units, and
the common-mode rejection rests on the matching of the two loops rather
than on resistor matching. A small sequencer on the always-on supply DVDD
releases the bias, holds the output clamp while the loops settle and then
raises READY.

1.1 Block diagram
-----------------

The signal path and the blocks are shown below.

.. code-block:: text

    INP ──►(−)┌────────┐ GP  ┌─────────────────┐  I_B + i   copy ──► IOP ─┬─ steering ─► TAP4 / TAP8 / TAP16 of Ro ── VREF
     A ───►(+)│ wb_ota ├────►│ MPA + cascode   │                          │                    │
              └────────┘  Cc │ node A          │                          │                    └── sense ──► OUT ──┬── wb_clamp ── VREF
                        ◄────┤   Rg (4 units)  │                          │                                        └── 2 pF ADC
    INN ──►(−)┌────────┐ GN  │ node B          │  I_B − i   copy ──► MND ══► MNM ──► ION ─┘ (steered to the same tap)
     B ───►(+)│ wb_ota ├────►│ MPB + cascode   │
              └────────┘     └─────────────────┘   cascoded sinks I_B on A and B

    wb_bias ──► VBN VCN VBP VCP VCPC, BIAS_OK     wb_seq (DVDD) ──► BIAS_EN, CLAMP, GAIN_SEL[1:0] through wb_lvlshift, READY ──► hub
    wb_tapsel ──► SEL4, SEL8, SEL16 and their inverses to the steering and sense switches

The cells of the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - wb_ota
     - folded-cascode OTA with an NMOS input pair in weak inversion
   * - wb_core
     - both OTAs, main devices, copies, sinks, mirror, Rg, the tapped Ro
       string with its steering and sense switches, and the compensation of each loop (a cross-coupled Miller capacitor with a
       nulling resistor, and a capacitor to the OTA cascode source)
   * - wb_bias
     - beta-multiplier reference, start-up, power-down switches, bias and
       cascode lines, BIAS_OK
   * - wb_lvlshift
     - DVDD to AVDD shifter for BIAS_EN, CLAMP and the two GAIN_SEL bits
   * - wb_lvlshift_ok
     - AVDD to DVDD shifter for BIAS_OK, which reads low with AVDD at 0 V
   * - wb_tapsel
     - AVDD decoder of the two GAIN_SEL bits into one selected tap
   * - wb_clamp
     - transmission gate from OUT to VREF
   * - wb_analog
     - analog level above these cells
   * - wb_channel
     - top level, wb_analog and the sequencer
   * - wb_seq
     - wake-up sequencer (section 6)

2 Pins
======

The pins of the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - AVDD, AVSS
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - DVDD
     - supply
     - 1.62 to 1.98 V
     - always-on supply of the sequencer and the shifter inputs
   * - INP, INN
     - input
     - analog
     - bridge outputs, 0.9 V common mode, full scale of each gain in
       section 2.1
   * - VREF
     - input
     - analog
     - 0.9 V reference of the ADC, up to 2.2 uA in operation and 6 uA
       while clamped; must not be driven while AVDD is off, because it then
       forward-biases junctions into AVDD
   * - OUT
     - output
     - analog
     - VREF ± 0.32 V at full scale at 32 into 2 pF (section 2.1)
   * - EN
     - input
     - DVDD
     - wakes the channel, asynchronous to CLK
   * - CLK
     - input
     - DVDD
     - 1 MHz clock of the sequencer
   * - RST_N
     - input
     - DVDD
     - always-on reset, active low
   * - GAIN[1:0]
     - input
     - DVDD
     - gain select, asynchronous to CLK, latched when the channel leaves
       OFF (section 2.1)
   * - READY
     - output
     - DVDD
     - OUT is valid. The clamp engages one clock after READY falls, so OUT
       may still be sampled on that edge.

2.1 Gain modes
--------------

Ro is a string of sixteen res_high_po units from VREF, tapped after 4, 8
and 16 units. Both current outputs are steered to the selected tap by
switches in series with their cascode drains, and OUT senses the same tap
through a switch that carries no current in READY, so the gain is
2·n·R_unit/Rg, a ratio of one unit. The unused part of the string carries
no current. The clamp holds OUT, and through the closed sense switch the
selected tap, at VREF. The loops, Rg and the bias are the same in every
mode, so the input-referred noise and offset are those of gain 32.

The sequencer synchronises GAIN, latches it when the channel leaves OFF
and holds it until the channel returns to OFF, so a change while the
channel is awake takes effect at the next wake-up. A change in OFF starts
the OFF count again. In OFF the latched code is 00. The full scale at 64
and 128 is set so that full scale plus a 3-sigma offset (1.04 mV, the
largest offset sigma over the corners being 348 uV) times the gain stays
inside the 0.37 V that the output holds at 1.62 V. The modes are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 18 18 16 18

   * - GAIN
     - Gain
     - Ro tap
     - Full scale
     - OUT at full scale
     - READY count
     - EN to READY, worst corner
   * - 00
     - 32
     - 4 units
     - ±10 mV
     - VREF ± 0.32 V
     - 12 clocks
     - 48.3 us
   * - 01
     - 64
     - 8 units
     - ±4.7 mV
     - VREF ± 0.30 V
     - 14 clocks
     - 49.3 us
   * - 10, 11
     - 128
     - 16 units
     - ±1.8 mV
     - VREF ± 0.23 V
     - 22 clocks
     - 58.3 us

The specification's wake-up limit of 50 us is written for the fixed gain
of 32, which every bench of a locked row keeps. At 128 the output time
constant is four times that at 32, so gain 128 has its own rows (at most
55 us from EN to OUT within 0.5%, and at most 60 us to READY). The rows at
each gain are given in section 3 with the rest. The common-mode step moves
OUT four times as much at 128 as at 32 for the same current error, and
its rows at 128 are pending (section 8). The full-scale rows at 64 and 128
are pending as well, on one mismatch sample of the extracted macro whose
offset is -853 uV.

2.2 Macro pins
--------------

The hard macro wb_analog holds the analog part of the channel. The
sequencer stays soft, so EN, CLK, RST_N, GAIN[1:0] and READY are pins of
the synthesised wb_seq, which drives the macro's DVDD logic pins. The
analog pins and the supplies are on the top edge and the logic pins on the
left edge. Its pins are listed in the following table, with the centre of
each pin shape in the macro's own coordinates (origin at the lower left).

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12 12 28

   * - Pin
     - Direction
     - Metal
     - Edge
     - x (um)
     - y (um)
     - Connects to
   * - AVSS
     - ground
     - met4
     - top
     - 11.50
     - 552.38
     - analog ground, the hub's substrate
   * - AVDD
     - power
     - met4
     - top
     - 16.50
     - 550.88
     - analog supply
   * - INP
     - input
     - met4
     - top
     - 22.90
     - 553.38
     - bridge
   * - INN
     - input
     - met4
     - top
     - 230.44
     - 553.38
     - bridge
   * - OUT
     - output
     - met4
     - top
     - 240.34
     - 553.38
     - ADC input
   * - VREF
     - input
     - met4
     - top
     - 246.64
     - 553.38
     - ADC reference
   * - BIAS_EN_D
     - input
     - met3
     - left
     - 0.75
     - 362.14
     - wb_seq BIAS_EN
   * - BIAS_OK_D
     - output
     - met3
     - left
     - 0.75
     - 363.14
     - wb_seq BIAS_OK
   * - CLAMP_D
     - input
     - met3
     - left
     - 0.75
     - 364.14
     - wb_seq CLAMP
   * - DVDD
     - power
     - met3
     - left
     - 0.75
     - 366.14
     - always-on supply
   * - GAIN_SEL0_D
     - input
     - met3
     - left
     - 0.75
     - 368.14
     - wb_seq GAIN_SEL[0]
   * - GAIN_SEL1_D
     - input
     - met3
     - left
     - 0.75
     - 369.14
     - wb_seq GAIN_SEL[1]

The LEF abstract layout/wb_analog.lef is written by layout/lef.py from the
drawn macro. It is CLASS BLOCK, gives each pin on its own metal, and
covers li1 to metal 4 with obstructions everywhere else, so the hub can
route over the macro on metal 5 only.

3 Electrical characteristics
============================

Every row of the specification, of the project's own configuration and of
the configuration of each drawn block and of the macro is given in the
following table. A row must
hold at each of the five corners tt_027C_1v80, ss_000C_1v62, ff_085C_1v98,
ss_000C_1v62_rc_low and ff_085C_1v98_rc_high unless it names its own, and
the table gives the worst of those corners with the range over corners and
samples. Rows with samples hold over 20 mismatch samples with fixed seeds
at each corner. In the Source column, extracted layout means that the bench
simulated the capacitance-only extraction of the whole drawn macro
wb_analog, or of the drawn blocks that it instantiates alone (wb_core and
wb_bias in the loop and startup benches, wb_lvlshift_ok in the shift
bench, and each block in the bench of its own configuration). Stretch rows are printed and gate nothing, and
the offset rows carry no limit because the offset is left untrimmed. The
table is written by doc/datasheet_tables.py (``make datasheet``) from the
sign-off run that it names.

.. include:: datasheet_characteristics.rst

3.1 Model
---------

The Verilog-A model (model/wb_channel.va) carries the gain, offset and DC
transfer curve of the channel with its output limits, a first pole and a
complex pole pair with two zeros, the output resistance and capacitance,
and white and 1/f input noise. Two inputs carry the gain setting, and the
gain, offset, curve, output limits, output resistance and capacitance are
fitted at each gain, while the loop response and the noise, which the tap
does not change, are shared. The model bench runs the transistors at each
corner and at each gain, fits the parameters and then runs the model
through OSDI against
the same source impedances and load, so every figure below comes from the
model and was fitted in the same run. The fitted parameters are given in
the following table.

.. include:: datasheet_model.rst

The model follows the transistors within 0.02% of full scale inside
±10 mV at 32, and its full-scale gain at 64 and 128 within 0.04% of theirs.
Between 20 and 30 mV, where the transistors leave the linear range,
it is 10 to 40 mV off, so it is not meant for readings beyond full scale.
The noise is that of nominal devices, and the offset of the table is the
systematic one. The mismatch offset is given by the offset rows above.

3.2 Records from the model
--------------------------

Records too long for the sign-off run are made with the model. ``make
model`` runs the model bench at tt_027C_1v80, then runs the fitted model
alone over a slow ramp of the input and over a long noise record, and
writes build/model/figures.txt. The figures of the ``make model`` run of
2026-12-25 are given in the following table. Every one of them comes from
the model, with the parameters fitted at tt_027C_1v80 on the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Condition
   * - integral nonlinearity, end-point line
     - 0.0071%
     - ±10 mV, of the 0.64 V span
   * - integral nonlinearity, best-fit line
     - 0.0068%
     - ±10 mV, of the 0.64 V span
   * - integral nonlinearity, end-point line
     - 0.024%
     - ±12 mV, of the 0.64 V span
   * - input-referred noise
     - 2.17 uVrms
     - 0.1 Hz to 10 Hz, 5 kOhm bridge arms
   * - input-referred noise
     - 4.18 uVrms
     - 1 Hz to 1 kHz, 5 kOhm bridge arms

4 Typical curves
================

Each curve below is made by ``make plots``. The noise, channel, loop and
cmrr benches of the sign-off write their curves into their run folders,
and ``make plots`` runs each of them with ``signoff sim`` at typical and at
the worst corner of its row, on the extracted wb_core. doc/plots/plot.py
then draws the figures from those files, so every curve comes from the same
deck as its row. The curves below are from the ``make plots`` run of
2026-12-25, whose figures equal those of the CI run at the same corners.

.. figure:: typical_noise.png
   :width: 100%

   Figure 1. Input-referred noise density, noise bench at
   tt_027C_1v80 and ff_085C_1v98_rc_high.

Flicker noise dominates up to about 1 kHz, above which the density
flattens at 80 to 100 nV/√Hz. The legend gives the 1 Hz to 1 kHz total of
each corner.

.. figure:: typical_wakeup.png
   :width: 100%

   Figure 2. Wake-up by EN with +10 mV on the bridge after a long off time,
   channel bench at tt_027C_1v80 and ss_000C_1v62.

The lower panel gives OUT − VREF from its final value, and the shaded band
is 0.5% of the final step, which OUT enters 36.6 us after EN at
tt_027C_1v80 and 38.1 us after EN at ss_000C_1v62.

.. figure:: typical_loop_gain.png
   :width: 100%

   Figure 3. Loop gain T of the two buffer loops broken together, loop
   bench at tt_027C_1v80 and ss_000C_1v62_rc_low.

Each panel shows the input and side with the lowest margin of -5, 0 and
+5 mV, and the bar at the unity-gain frequency marks the phase margin
(72.0 and 64.4 degrees in common mode, 87.1 and 83.2 degrees in
differential mode). The differential loop gain has a second bump near
600 kHz, where its phase is close to a whole turn. Such a bump can lift the
loop gain back over 0 dB in some cases, so the loop bench takes the margin
at every unity-gain crossing, not only at the first.

.. figure:: typical_cmrr.png
   :width: 100%

   Figure 4. CMRR against frequency, cmrr bench at tt_027C_1v80 and
   ff_085C_1v98, nominal devices and mismatch samples 1 to 3.

With nominal devices the CMRR at 50 Hz is 124 dB, and it falls at 20 dB a
decade. The mismatch samples, run at each corner's own temperature, are
flat up to a few hundred hertz, at 94 to 100 dB at tt_027C_1v80 and 89 to
105 dB at ff_085C_1v98, so mismatch sets the figure at 50 Hz.

.. figure:: model_transfer.png
   :width: 100%

   Figure 5. DC transfer of the Verilog-A model fitted at tt_027C_1v80 and
   its deviation from a straight line, with the transistors' ramp, made by
   ``make model``.

The model's integral nonlinearity over ±10 mV is given in section 3.2.

5 Layout
========

wickbridge is delivered as the hard macro wb_analog, 263.84 um by
553.88 um, an area of 146,136 um² by the LVS figure. Every analog block is
drawn by its own script in layout/ from the device primitives of
layout/devices.py, and layout/wb_analog.py places the blocks, draws the
supply rings and straps, runs the wires between the blocks on tracks fixed
in the script and puts the pins at the edge. The sequencer is not part of
the macro. The hub synthesises rtl/wb_seq.sv in its always-on domain
(section 6) and connects it to the macro's DVDD pins (section 2.2).

.. figure:: wb_analog_layout.png
   :width: 45%

   Figure 6. Layout of the macro wb_analog, drawn by layout/wb_analog.py
   and pictured by layout/plot.py.

wb_core sits at the bottom. Above it a row holds the five shifters, the
tap decoder and the clamp, with their ports facing up into one channel of
metal 3 tracks, and wb_bias is placed mirrored above the channel with its
ports facing down. The AVSS ring runs outside the AVDD ring, on metal 3
along the top and bottom edges and on metal 4 up the sides. The loop-break
pairs GP_O and GP_G, and GN_O and GN_G, are joined by short metal 1 bars
at the top edge of wb_core, so the loop bench keeps its probes outside the
extracted core. INP, INN, OUT and VREF rise on metal 4 to the top edge.
The drawn blocks are listed in the following table, with the sizes and
wiring capacitance of ``signoff run`` on each block's configuration.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 14 16 18

   * - Block
     - Script
     - Width (um)
     - Height (um)
     - Area (um²)
     - Wiring (fF)
   * - wb_core
     - layout/wb_core.py
     - 241.8
     - 334.7
     - 80,955
     - 8,000
   * - wb_bias
     - layout/wb_bias.py
     - 216.74
     - 162.24
     - 35,164
     - 2,210
   * - wb_lvlshift
     - layout/wb_lvlshift.py
     - 30.13
     - 9.37
     - 282
     - 26
   * - wb_lvlshift_ok
     - layout/wb_lvlshift_ok.py
     - 23.82
     - 7.84
     - 187
     - 15
   * - wb_tapsel
     - layout/wb_tapsel.py
     - 31.64
     - 10.04
     - 318
     - 41
   * - wb_clamp
     - layout/wb_clamp.py
     - 47.14
     - 16.20
     - 763
     - 150
   * - wb_analog
     - layout/wb_analog.py
     - 263.84
     - 553.88
     - 146,136
     - 11,292

The core is drawn as before. Each input pair is a common-centroid quad,
the sixteen Ro units and four Rg units share one row with a dummy at each
end, and Rg and each group of Ro units between two taps are placed
symmetrically about the middle of the row, so a linear gradient leaves the
ratio unchanged at every tap. The core is shown below.

.. figure:: wb_core_layout.png
   :width: 70%

   Figure 7. Layout of wb_core, drawn by layout/wb_core.py and pictured
   by layout/plot.py.

In wb_bias the two reference units sit
symmetrically about the VBP source unit among the fourteen units of the
VCPC line, with a dummy at each end of the row. The reference pair is
split over three rows about one axis, with the four K devices (XMN2A to
XMN2D) in the middle row in a p-well isolated by deep n-well, because
their bulk is the resistor midpoint RM. The PMOS mirror row interleaves
the VBP diodes with XMP1, XFBN and XMP2. The BIAS_OK divider is drawn as
50 units of 138 um with a dummy at each end, and the units above and
below the tap alternate, so both halves share one centroid.

Each drawn block has a sign-off configuration of its own (signoff/ and the
block's name), which runs the kit's KLayout DRC deck, Magic's full rules,
Magic's extraction and netgen LVS, and one row on the block alone. The
rows are given in section 3 with the rest and are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Block
     - Row
     - Condition
   * - wb_core
     - core_gain
     - DC gain with both loops closed and ideal bias currents
   * - wb_bias
     - bias_iref
     - I_REF at typical, read through a replica of the lower reference unit
   * - wb_lvlshift
     - lvlshift_delay
     - IN to OUT, DVDD at 1.62 V and AVDD at the corner's supply
   * - wb_lvlshift_ok
     - ok_delay
     - IN to OUT at DVDD 1.62 V
   * - wb_tapsel
     - tapsel_wrong
     - outputs away from their rail over the four GAIN_SEL codes
   * - wb_clamp
     - clamp_ron
     - on-resistance from OUT to VREF at 6 uA
   * - wb_analog
     - macro_gain
     - DC gain of the whole macro at gain 32, enabled, clamp open

The benches of the channel simulate the flat capacitance-only extraction
of the whole macro. Antenna and density rules are not run, and the macro
carries no ESD protection, because its pins are meant to be wired inside
the hub.

6 Sequencer
===========

The sequencer runs from DVDD on a 1 MHz CLK. EN and BIAS_OK each pass a
two-flop synchroniser, and every state is encoded as its own output word,
so BIAS_EN, CLAMP and READY come straight from flops. The states are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 58

   * - State
     - BIAS_EN
     - CLAMP
     - READY
     - Leaves when
   * - OFF
     - 0
     - 1
     - 0
     - EN is high and the channel has been off for at least N_OFF clocks
   * - BIAS
     - 1
     - 1
     - 0
     - BIAS_OK has been high for N_CLAMP clocks, counted only while it is
       high
   * - SETTLE
     - 1
     - 0
     - 0
     - the READY count of the latched gain has passed, or back to BIAS if
       BIAS_OK falls
   * - READY
     - 1
     - 0
     - 1
     - EN or BIAS_OK falls, through SETTLE for one clock

Any state returns to OFF when the synchronised EN is low. READY always
passes through SETTLE, so READY falls one clock before the clamp engages.
The counts and the measured timing are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Interval
     - Count
     - tt_027C_1v80
     - ss_000C_1v62
     - Limit
   * - shortest off time, N_OFF
     - 4 clocks
     -
     -
     -
   * - BIAS_OK synchronised to CLAMP release, N_CLAMP
     - 28 clocks
     -
     -
     -
   * - CLAMP release to READY at 32, N_READY_32
     - 12 clocks
     - 12.0 us
     - 12.0 us
     -
   * - CLAMP release to READY at 64, N_READY_64
     - 14 clocks
     -
     -
     -
   * - CLAMP release to READY at 128, N_READY_128
     - 22 clocks
     -
     -
     -
   * - EN rising to CLAMP release
     -
     - 34.3 us
     - 35.3 us
     -
   * - EN rising to READY at 32
     -
     - 46.3 us
     - 47.3 us
     - 50 us
   * - EN rising to READY at 128
     -
     - 56.3 us
     - 57.3 us
     - 60 us
   * - READY falling to the clamp engaged
     - 1 clock
     - 1.00 us
     - 1.00 us
     - at least 0.5 us

The measured times at 32 are from the channel bench of the ``make plots``
run of 2026-12-25 (Figure 2), in which EN falls at 75 us, and those at 128
from the channel_taps bench on the drawn core under ``signoff sim`` on
2026-12-25.

6.1 Verification of the sequencer
---------------------------------

A self-checking testbench runs rtl/wb_seq.sv in Icarus against a reference
model of its states, counts and latched gain, compared in the middle of
every clock, and
drives it from a behavioural model of the analog side. It covers a normal
wake-up at each gain with every count checked, EN falling in every state,
EN pulses shorter than a clock, BIAS_OK falling in SETTLE and in READY,
BIAS_OK never rising, GAIN changing in every state and within 1 ns of the
edge that leaves OFF, reset in every state and 400 random steps. A
separate reset test holds RST_N low from time zero with EN and GAIN
unknown and BIAS_OK undriven, and
counts every output sample that is not 0 or 1. The sequencer also passes
the stock OpenROAD flow on sky130hd at 1 MHz, with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty and a derate of 5%. The
figures of both are rows logic_bench, logic_reset and flow_* of section 3.

7 Planted faults
================

Each sign-off configuration carries deliberate slips that its checks must
catch. ``signoff run`` applies each patch to a copy of the project, runs its
build step where one is given and requires the named check to fail. Where
a slip is in a layout script of the channel's configuration, the build
draws every block and the macro again, because the benches simulate the
extracted macro. The slips are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 14 44 22

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - rref_one_unit
     - wickbridge
     - the first reference resistor unit of wb_bias ends on AVSS in both
       the schematic and the layout, so R falls to 50 kOhm and every bias
       current doubles (layout rebuilt)
     - spec:supply_current
   * - cc_skips_rz
     - wickbridge
     - the Miller capacitor of the INP loop is drawn to GP_G without its
       nulling resistor (layout rebuilt)
     - spec:phase_margin_cm
   * - rg_unit_open
     - wickbridge
     - one end of the fourth Rg unit is drawn on net b instead of B, so the
       unit is left open and the gain falls to about 24 V/V (layout
       rebuilt), which moves the gain that the model is fitted with
     - spec:model_fit_gain
   * - model_norton_doubled
     - wickbridge
     - the output current of the Verilog-A model is written as 2y/Ro, so
       the model's gain doubles
     - spec:model_gain
   * - clamp_from_bias_en
     - wickbridge
     - the clamp count of the sequencer is no longer held at zero while
       BIAS_OK is low, so it runs from BIAS_EN and the clamp can be
       released on the first clock that sees BIAS_OK
     - spec:logic_bench
   * - rg_unit_open
     - wb_core
     - the same open Rg unit, against the schematic
     - lvs
   * - gain_bits_swapped
     - wickbridge
     - the two GAIN bits are crossed at the first synchroniser stage, so 01
       selects gain 128 and 10 gain 64, each with the other's READY count
     - spec:logic_bench
   * - rg_five_units
     - wb_core
     - a fifth Rg unit in parallel in the schematic, so the gain would rise
       to about 40 V/V
     - lvs
   * - ro_tap8_off_by_one
     - wb_core
     - the 64 tap of the Ro string is drawn after seven units instead of
       eight, so gain 64 would fall to 56 V/V
     - lvs
   * - ok_divider_tap_shifted
     - wb_bias
     - the tap T of the BIAS_OK divider is drawn one unit too high, so the
       supply at which BIAS_OK falls would move from 1.5 V to about 1.45 V
     - lvs

The results of the sign-off run are given in the following table.

.. include:: datasheet_faults.rst

8 Pending rows
==============

Every row that fails and every part not built yet stands in
signoff/pending with its reason, and no release is cut while one does. The
list at the time of the run is given in the following table.

.. include:: datasheet_pending.rst
