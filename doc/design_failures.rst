.. ============================================================================
.. design_failures.rst    circuits that failed on the way, cause and fix
.. ============================================================================

=============================
wickbridge design failures
=============================

1 Buffer loops and OTA
======================

Each note below gives the case that failed in simulation, its cause and the
fix now in the design. The runs were single benches at one corner with
``signoff sim`` on the schematic, unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F1
     - With Cc returned to the source of the OTA output cascode, a 0.1 mV
       common-mode step on the bridge grew into a full-swing oscillation
       near 200 kHz at tt_027C_1v80.
     - The cascode source is a low impedance only at 1/gm4, and the output
       branch carried 0.5 uA. The pole gm4/Cc fell inside the loop bandwidth,
       so the common-mode loop was two integrators again.
     - Miller compensation with a nulling resistor, Cc from node A through
       Rz to the gate net of the main devices.
   * - F2
     - With Cc and Rz ending on the OTA side of the loop break, the Tian
       probe read 20 to 50 degrees in common mode while a common-mode step
       settled with 6% overshoot.
     - A break on the OTA side of Cc also opens the local Miller loop, so
       the return ratio mixed the buffer loop with the local loop, whose
       gm1 Rz above one gave an open-loop right-half-plane pole.
     - Cc and Rz end on GP_G, so the probe breaks the buffer loop alone
       with its compensation in place.
   * - F3
     - At ss_000C_1v62 the first wake-up never settled (gain_ready
       -0.33 V/V) and a 20 mV common-mode step moved OUT by 0.3 V.
     - The tail current (2.0 uA) exceeded the folding current (1.5 uA).
       While the loops slewed, the input device on the bridge side took more
       than the folding current, the folding node collapsed onto the tail and
       the OTA stopped driving GP.
     - Folding current 2.0 uA against a tail of 1.5 uA in each OTA, with the
       output stage at 2.5 uA per side to stay within the supply limit.
   * - F4
     - Input-referred noise rose from 4.5 to 7.3 uVrms when the OTA branch
       current was raised to 1.25 uA.
     - The output mirror M9 M10 was a single short stack. Its flicker current
       reaches the input divided by gm1 alone and, at fixed current, falls
       with the square of the length, not with the width.
     - Three devices in series (L of 60 um in effect), which gave
       4.86 uVrms at tt_027C_1v80 in that run.
   * - F5
     - The first wake-up took 68 us at tt_027C_1v80 and OUT was 100% away
       from its final value at READY.
     - In power-down GP sat at AVDD and node A near AVSS, so Cc had to move
       by about 2 V on the OTA output current, and a Cc of 29 pF made the
       differential loop slow.
     - Nodes A and B are pulled to AVDD with GP in power-down, and Cc was
       cut to 20 pF once F3 was fixed.
   * - F6
     - The gain and CMRR benches gave no figure.
     - Each analysis opens a new plot, so a vector from the first analysis
       was out of reach after the second.
     - The first result is carried as a text variable.
   * - F7
     - The loop bench printed a phase margin for a loop with no unity-gain
       crossing (found by the loop bench unit test).
     - A failed ``meas`` keeps its old value and ngspice carries on.
     - Each result is cleared before its measure, and a missing crossing
       stops the run with an error.
   * - F8
     - The first loop bench never ended and grew to 8 GB of memory.
     - ``continue`` inside nested loops of the ngspice control language
       restarted the outer loop, and ``if $side eq p`` read ``p`` as a
       vector name.
     - Numeric loop variables and plain ``if`` blocks, and each result
       measured with ``meas`` rather than a loop over the points.

2 Bias and start-up
===================

These failures were met while wb_bias was built against estimated line
loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F9
     - The start-up injector switched on and off in a relaxation
       oscillation.
     - The start-up pull-up was about as strong as the sense device.
     - Eight long devices in series for the pull-up (about 40 nA) and a
       wider sense device.
   * - F10
     - I_REF was 0.454 uA with the bulk of the K = 4 devices at AVSS and
       0.56 uA with it at their source.
     - Body effect, and an n of about 1.56 in the kit rather than 1.42.
     - Bulk at the midpoint of the reference resistor, 0.49 uA at
       tt_027C_1v80. This needs an isolated p-well under those devices.
   * - F11
     - No operating point at ss_000C_1v62.
     - Series stacks of nfet_01v8 at W = 0.42 um gave an invalid result in
       the kit's model at that corner.
     - W = 0.5 um in every nfet stack.
   * - F12
     - Start-up was 4 us late at ss_000C_1v62, and the VCP line took
       16.7 us to settle.
     - The weak pull-up charged the start-up node slowly, and the VCP feed
       of a quarter of I_REF gave too little gm.
     - A small MIM kick from the boost signal, and a VCP feed of half of
       I_REF with a wider diode.
   * - F13
     - BIAS_OK stayed high for 6.9 us after AVDD fell below 1.5 V at
       ss_000C_1v62 (ramp bench, drop_ready_us).
     - The supply comparator stacked a PMOS mirror diode on an NMOS pair at
       VREF, with its tail on the reference node. Below about 1.4 V the pair
       had no drain headroom and its output stayed low while AVDD fell.
     - The output is loaded by a PMOS copy fed from the reference, the tail
       follows the load's own diode, and hysteresis is switched by BIAS_OK.
       BIAS_OK now falls 0.9 us after AVDD crosses 1.45 V at ss_000C_1v62.

3 Shifters and clamp
====================

These failures were met on the shifters and the clamp with stand-in models
of the core and the bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F14
     - The clamp held OUT 46 to 55 mV from VREF at 6 uA at ss_000C_1v62.
     - Both devices sit near threshold at 0.9 V on 1.62 V, and the PMOS
       body at AVDD adds 0.72 V of back bias.
     - NMOS 96 um and PMOS 288 um in 8 um fingers, 7.1 mV at that corner.
   * - F15
     - BIAS_OK_D stayed high while AVDD fell to 0.07 V at ss_000C_1v62.
     - The AVDD inverter that drives the shifter lost its pull-up and its
       output floated near the threshold.
     - A second pull-down in series, gated by AVDD, so BIAS_OK_D falls at an
       AVDD of 0.4 to 0.6 V.

4 Wake-up accuracy and common-mode steps
========================================

These failures were met on the whole channel with the channel and loop
benches, run one corner at a time with ``signoff sim``. The waveforms, the
step with no differential input and the OTA transconductance behind F17
came from plain ngspice runs of the same decks and of the OTA alone, which
are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F16
     - With all of Cc (20 pF) from node A through Rz to GP, the reading at
       READY was 0.87% from its final value at ss_000C_1v62, and 0.71% in
       the AVDD ramp bench.
     - In differential mode node A sits on Rg / 2, so the main device gains
       only about 0.2 and Cc loads GP almost as a plain capacitor. The
       differential loop crossed over at 19 to 28 kHz at that corner and
       began to settle only when the common-mode slew had ended, about
       13 us after EN. Cc also moved by about 0.5 V at wake-up at 1.62 V.
     - The compensation is split. A 13 pF Miller capacitor with a 67 kOhm
       Rz goes to GP_G, and a 10 pF capacitor from node A to the source of
       the OTA output cascode, which loads GP little in differential mode.
       The reading at READY is within 0.20% at that corner, and the lowest
       common-mode phase margin is 63.3 degrees. A smaller Miller capacitor
       alone (about 14.5 pF) gave 0.14% but only 47.9 degrees at
       ff_085C_1v98.
   * - F17
     - A 20 mV common-mode step in 1 us moves OUT by 13 to 19 mV, against
       the project limit of 3.2 mV. This is still open after three
       attempts.
     - With the compensation of note F16, at -10 mV and tt_027C_1v80, the
       peak (16.3 mV, 1 us after the edge) is almost all a difference
       between A and B of up to 0.72 mV. Both
       loops must charge about 26 pF on A and B (Cc 13 pF, the cascode-node
       capacitor 10 pF, and 2 pF from the OTA input gate to its bulk), but
       at full scale MPA carries 2.1 uA (28.9 uS) and MPB 3.7 uA (42.7 uS),
       so their gates answer the same charge differently. The delay of the
       MND diode (about 85 ns) adds 3.4 mV at the peak, and the differential
       loop then overshoots by 3.5 mV for several microseconds. With no
       differential input the step gives 8 mV, almost all of it the diode
       delay.
     - Three attempts were recorded. (1) A capacitor from the copy cascode
       source XA2 to AVDD, 1 to 6 pF, lowered the step by 6 to 8%. (2) A
       37.5 kOhm res_high_po in series with the MPA2 gate gave the direct
       copy the delay of the mirror path. It cut the step with no
       differential input from 8.0 to 1.8 mV and at +10 mV from 22.2 to
       15.7 mV, but at -10 mV the early cancellation is lost and the row
       rose to 17.1 mV. Filtering both copy gates gave 12.2 mV, but it cut
       the copies off from GP and the reading at READY was 0.48% off at
       tt_027C_1v80.
       (3) The bulk of the OTA input pair on TAIL removed 3.2 pF of
       common-mode charge and lowered the step by 10 to 13%, but the input
       noise rose to 5.12 uVrms at ff_085C_1v98. None was kept. The peak
       scales with the charging current times the difference of 1/gm of MPA
       and MPB, so 3.2 mV needs that term five times smaller and a smaller
       tail as well, which this two-loop structure does not give at these
       currents.

5 Passives against transistors
===============================

Two corners pair each transistor extreme with the other passive extreme
(ss_000C_1v62_rc_low and ff_085C_1v98_rc_high). The notes below come from
``signoff sim`` runs of single benches at those corners on the schematic.
The Rg trade of F20 and the two crossed compensations were run in scratch
copies of the project. Notes F23 and F24 were run on the extracted core,
with an operating-point probe added to the gain bench in a plain ngspice
run of the deck that ``signoff sim`` wrote.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F18
     - At ff_085C_1v98_rc_high the reading at READY after a long off time
       was 1.98% low and OUT settled 51.0 us after EN, while a wake-up after
       10 us off read 0.15% low.
     - The folding nodes of both OTAs floated in power-down and leaked to
       AVSS at 85 C, while node A was parked at AVDD, so the cascode-node
       capacitor held about 2 V. At wake-up the tail came up before the
       folding sources, both folding nodes collapsed, and CMP had to be
       recharged by about 1.6 V on the folding current. The OTAs regained
       gain only about 20 us after EN.
     - CMP_P and CMP_N are pulled to AVDD in power-down, and an NMOS
       follower from VBP holds FN and CMP up in each OTA until the folding
       sources conduct. With the compensation of F20 the reading at READY
       is 0.36% and the wake time 44.1 us at that corner.
   * - F19
     - Input-referred noise was 5.38 uVrms at ff_085C_1v98_rc_high.
     - I_REF follows 1/R of the beta multiplier and falls from 0.645 uA
       (low resistors) to 0.478 uA (high), so gm1 falls by a quarter and
       the load noise referred through gm1 rises. The folding sources and
       the OTA output mirrors carried a third of the noise power.
     - Each folding source and each OTA mirror source is degenerated by one
       50 kOhm res_high_po unit. The VBP diodes carry the same drop, so the
       folding current stays at 1.88 uA. The VCN feed is wider, to give the
       degenerated mirror its headroom. Noise is 4.93 uVrms at that corner.
       A larger input pair (3840 um2) gave 5.03 uVrms and cost 12.7 degrees
       of common-mode margin, and a larger tail broke the rule of F3.
   * - F20
     - The common-mode phase margin was 53.0 degrees at
       ss_000C_1v62_rc_low. A Miller capacitor large enough for 65 degrees
       there left the reading at READY 0.65% low at ss_000C_1v62 and 0.81%
       at ff_085C_1v98_rc_high.
     - The common-mode crossover rises with gm1/Cc, which is highest with
       low resistors (high current) and low capacitors, while the
       differential loop is slowest with high resistors and capacitors. The
       two limits sit at opposite ends of the passive spread. Rz alone does
       not mend it, and a larger cascode-node capacitor or a shorter OTA
       mirror lowered the margin.
     - The Miller capacitor is 18.1 pF (twelve units) and cross-coupled,
       from B through RZP to GP and from A through RZN to GN. In common
       mode this is plain Miller compensation, and in differential mode it
       loads GP by about (1 - G) instead of (1 + G) times its value. The
       clamp count is 30 and the READY count 11 clocks. The lowest
       common-mode margin is 67.0 degrees on the schematic. The extracted
       core read 0.54% at READY at ff_085C_1v98_rc_high, so READY now
       counts 12 clocks (0.47%, with READY 49.3 us after EN at
       ss_000C_1v62). Two costs remain (F21). Doubling Rg to 25 kOhm with Ro at 400 kOhm made the
       differential loop twice as fast and halved the common-mode step, but
       it also doubled the input-referred noise voltage of the sinks,
       mirror and copies, which took the noise to 5.87 uVrms. An Rg of
       18.75 kOhm gave 5.35 uVrms.
   * - F21
     - With the cross-coupled Miller capacitor, OUT at READY after a 100 us
       AVDD ramp is 0.86% from its final value at ff_085C_1v98_rc_high
       (limit 0.5%), OUT needs 13.8 us to return within 0.5% after the
       common-mode step (stated time 10 us), and the step itself grew to
       16.7 to 24.8 mV. On the extracted core with the core cascode line of
       F24 (CI run of 2026-12-25) these are 0.85%, 14.3 us and 18.9 to
       28.4 mV. They are still open.
     - Each capacitor couples one loop's gate to the other loop's node. This
       cross path gives the differential response a slow tail whenever the
       two loops are moved together while they carry unequal currents, as
       in the ramp with full-scale input and in the step at -10 mV.
     - With the same counts, the direct capacitor of the same size gave
       0.09% in the ramp at ff_085C_1v98_rc_high and 14.0 to 18.3 mV for
       the step, but 0.80% at READY there and 0.64% at ss_000C_1v62. Half
       of each gave 0.54% at READY and 0.51% in the ramp. With the core
       cascode line of F24, five and six of the twelve units made direct met
       both rows on the schematic (0.42% at READY and 0.49% in the ramp,
       and 0.45% and 0.44%), but with the plates moved in the extracted
       netlist they gave 0.59% and 0.53%, and 0.63% and 0.46%. No mix meets
       both rows on the extracted core in these three attempts, so the rows
       stay in signoff/pending with their figures.
   * - F22
     - VCP sits at 0.092 V at ss_000C_1v62_rc_low, so its NMOS feed works
       at the edge of saturation. This is still open.
     - VCP equals the folding-source drain FN minus the Vsg of the OTA
       cascode XM3, which is 1.17 V at that corner. The folding source
       needs about 0.31 V from AVDD, so VCP can rise to about 0.135 V at
       most before the folding sources leave saturation. The two-diode
       stack already follows that need within 35 mV at every corner.
     - A res_high_po stack of 14 units (0.7 MOhm) with one wider diode in
       place of the two diodes raised VCP to 0.119 V, but the folding-source
       margin at ff_085C_1v98 fell from 24 to 6 mV and the lowest
       common-mode margin by 2 degrees, so it was not kept. A stack that
       reached 0.21 V took the folding sources out of saturation at every
       corner (noise 4.98 uVrms, common-mode margin 61.6 degrees). A real
       fix needs a lower Vsg in the OTA cascodes.
   * - F23
     - The incremental gain at an end of full scale fell by 1.18% against
       mid-scale in one of 100 mismatch samples at ss_000C_1v62_rc_low
       (project row full_scale_fit, at most 1%), and by 2.4% with nominal
       devices at ff_085C_1v98 with 1.62 V and 2.2% at ss_000C_1v62 at
       85 C.
     - The top end limits. An operating-point probe of the gain bench at
       ff_085C_1v98 with 1.62 V put the copy cascode XMPA2C at 39 mV of
       source-drain voltage at +10.5 mV, while the copy MPA2 above it still
       had 0.35 V. The top of the OUT range is about VCP plus the threshold
       of XMPA2C, and VCP is at its floor (note F22).
     - The four core cascodes take a line of their own, VCPC, which sits
       ten 50 kOhm units above VCP on the VCP feed current (note F24). The
       worst sample of full_scale_fit is 0.28%, and the nominal end slope
       is 0.84% at ff_085C_1v98 with 1.62 V and 0.43% at ss_000C_1v62 at
       85 C.
   * - F24
     - The first cuts of VCPC cost phase margin or settling. With sixteen
       units (0.2 V) the common-mode margin at ss_000C_1v62_rc_low fell to
       58.8 degrees. With twelve it was 61.8 degrees, and the reading at
       READY at ff_085C_1v98_rc_high was 0.65% (0.54% with the string
       shorted while BOOST is high). With only the copy cascodes on VCPC
       the gain fell to 30.1 V/V (3 sigma) at ss_000C_1v62. A 5 pF bypass
       on VCPC took the wake time at ff_085C_1v98_rc_high to 62 us.
     - A higher VCPC takes the headroom from the main devices, which are
       in moderate inversion, and the common-mode loop loses phase as they
       approach the edge of saturation. A copy on a different cascode line
       from its main device sees a different drain voltage, and the copy
       ratio then moves the gain. VCPC is charged through the string, so
       any capacitance on it delays the settling of the copies after the
       clamp is released.
     - Ten units (about 0.13 V, proportional to n UT ln 4 and to a ratio
       of res_high_po units, so it does not follow the resistor corner) on
       all four core cascodes, with no bypass. The common-mode margin is
       62.8 degrees at ss_000C_1v62_rc_low, the reading at READY 0.43% at
       ff_085C_1v98_rc_high and the wake time 48.5 us at ss_000C_1v62.

6 Model, sequencer checks and benches
=====================================

The notes below were met while the Verilog-A model, the sequencer's
testbenches and the flow were built, in runs of the model, logic and flow
benches with ``signoff sim`` and in plain ngspice and Icarus runs of their
decks, and while the typical curves were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F25
     - A DC sweep of the transistors over ±40 mV in 0.5 mV steps took
       186 s at tt_027C_1v80, too long for a bench that runs at five
       corners.
     - Every point fell back to gmin stepping, and no solver option helped.
     - The transfer curve comes from a slow triangular ramp, with the
       rising and falling halves averaged. It agrees with DC points within
       2 uV over full scale. The gain is still read from DC points at
       ±10 mV, as the gain bench reads it.
   * - F26
     - Fits of the model's response with one to three poles were off by 9%
       to 100%.
     - The loop response has zeros from the compensation, which a model
       of poles alone cannot follow.
     - Three poles and two zeros, fitted up to where the response falls to
       0.2 of its DC value. The fit is within 0.9% in that band at every
       corner.
   * - F27
     - The first compiled model gave 2.908 mV at zero input in a DC sweep
       where the operating point gave 3.200 mV.
     - ngspice accepts each sweep step within reltol of the 0.9 V node,
       which is up to 0.9 mV there.
     - The model decks set reltol=1e-6.
   * - F28
     - With the open Rg unit planted, the extraction stopped before the
       output limit, so the model's gain row was left unmeasured instead of
       failing.
     - At 24 V/V the ±40 mV ramp does not reach the limit of OUT.
     - The ramp spans ±60 mV.
   * - F29
     - The reset test counted 306 unknown outputs although they read 0, 1
       and 0.
     - Icarus 13 returned 1 from ``$isunknown`` on the concatenated
       outputs.
     - Each output is tested by a reduction XOR compared with x.
   * - F30
     - The first pass through the flow warned that EN and BIAS_OK had no
       input delay, so their first flops were left unconstrained.
     - The asynchronous inputs had only a maximum delay.
     - A zero input delay under the 10 ns bound, and no hold check.
   * - F31
     - On the design before the core cascode line, the plot of the loop
       gain at ss_000C_1v62_rc_low showed a differential bump near 600 kHz
       that rose back over 0 dB, while the loop bench read the phase
       margin only at the first unity crossing.
     - A second crossing was never judged.
     - The loop bench takes the margin at every unity crossing. Its unit
       test has a stub with a resonant side path whose third crossing is
       the worst.
   * - F37
     - ``make plots`` stopped with "no run in
       build/plots/cmrr/spec/cmrr/tt_027C_1v80_sample_1".
     - The cmrr row of the lock now runs at 0 and 85 C, so ``signoff sim``
       ran the samples at both temperatures and named their folders with
       the temperature.
     - ``make plots`` runs the samples of each corner at its own
       temperature into a folder of its own, and doc/plots/plot.py reads
       them from there.
   * - F38
     - The first ``out_of_reach`` lists of the rows cm_step, cm_recover and
       ramp_ready_valid stopped those rows with "there is no file".
     - signoff reads each entry as the path of a record of one attempt,
       and the entries were sentences.
     - Each attempt has a short record in doc/attempts, and the rows name
       those files.

7 Buffer headroom and the differential loop
===========================================

The notes below were met while the buffer loops were reworked for headroom
at 1.62 V and for a faster differential settle. They come from ``signoff
sim`` runs of single benches on the schematic at the named corners, with
``--at temp=0,85`` where a temperature is given, and from operating-point
and waveform probes added to plain ngspice runs of the decks that ``signoff
sim`` wrote. The variants were run in scratch copies of the project.

7.1 Differential loop
---------------------

In differential mode node A sits on Rg / 2, and the main device gains only
G = gm_MPA Rg / 2 from GP to node A. The loop is a single integrator on GP,

   T_dm(s) = gm1 G / (s C_eff),   C_eff = C_GP + (1 - G) Cc + G Ck,

with Cc the cross-coupled Miller capacitor from the far node, Ck the
capacitor from node A to the OTA cascode source, and C_GP the gates of the
main device and its copy. The higher poles, estimated from the device
capacitances, are the node-A pole 1 / (2 pi C_A Rg / 2) near 1.5 MHz, the
OTA mirror (a pole and a zero at twice its frequency, near 0.5 MHz) and the
folding nodes above 5 MHz. The zero of Rz and Cc lies near 400 kHz and acts
in both modes. At ff_085C_1v98_rc_high at 85 C on the
side that carries I_B - i at full scale, gm1 = 17.6 uS, gm_MPA = 30.4 uS,
Rg = 15.0 kOhm (G = 0.23) and C_GP = 3.7 pF, and with high capacitors Cc
is 20.3 pF and Ck about 11 pF. C_eff is then about 22 pF and the crossover
gm1 G / (2 pi C_eff) about 29 kHz, as the loop bench reads (30 kHz on that
side, 100 kHz on the other). Without Cc and Ck the same loop crosses at
155 kHz. A crossover of 80 kHz needs C_eff below about 8 pF, which leaves
about 5 pF for Cc and Ck together.

The common-mode loop needs far more. Between the dominant pole and the
node-A pole it crosses at gm1 / (2 pi Cc), about 260 kHz at
ss_000C_1v62_rc_low (16.0 pF with low capacitors), and node A there carries
the input gate (about 5.5 pF effective), Ck and the wiring, so its pole
gm_MPA / (2 pi C_A) lies near 450 kHz and must be cancelled by the Rz
zero. Both crossovers scale with
gm1 / C, which changes by a factor of about 1.7 between the two passive
corners, so the differential loop is slowest at ff_085C_1v98_rc_high while
the common-mode margin is least at ss_000C_1v62_rc_low.

7.2 Notes
---------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F32
     - The single-loop DC gain was 34.2 dB at ss_000C_1v62_rc_low at 85 C
       and 46.5 dB at 0 C, and the gain there was 31.06 V/V with nominal
       devices (the design review's X1).
     - GP sits at AVDD less the Vsg of the main device. The main devices
       (49 by 10 um) ran in moderate inversion with a Vsg of 1.12 V at
       4.0 uA, so GP fell to 0.50 V. The OTA output NMOS cascode then had
       52 mV across it against a saturation voltage of 112 mV, and the OTA
       gain collapsed.
     - The main devices and copies are 98 by 5 um, the same area at four
       times the W/L, in weak inversion. Vsg is 1.015 V at 5 uA, GP sits
       at 0.605 V at +10 mV and the cascode has 136 mV. The OTA NMOS
       cascodes are 8 um wide instead of 5, which gives the mirror below
       them more drain voltage. The DC gain is at least 67.9 dB at every
       tried corner at 0 and 85 C. Sizes of 98 by 7 um gave 58.4 dB,
       140 by 7 um 65.9 dB with 64.4 degrees of common-mode margin, and
       3 um cascodes 63.6 dB with 5.14 uVrms of noise.
   * - F33
     - With the main devices in weak inversion the noise rose to
       5.00 uVrms at ff_085C_1v98_rc_high.
     - The flicker current of a device in weak inversion rises with its
       gm, and the share of the main devices and copies went from 3% to 6%
       of the noise power.
     - The input pairs are 300 by 10 um (3000 um2) instead of 300 by 8 um,
       and the wider OTA cascodes of F32 add less noise. The noise is
       4.80 uVrms there on the schematic. An input pair of 450 by 8 um gave
       4.68 uVrms but cost 16 degrees of common-mode margin. Twice the
       width in every VBN device, sinks and mirror included, gave
       5.06 uVrms, and the input pair's bulk on TAIL 5.13 uVrms.
   * - F34
     - The end slope of full scale was 0.91% at ss_000C_1v62_rc_low at
       85 C with nominal devices.
     - The copy cascode XMPA2C had 88 mV across it at +10 mV, short of
       saturation, because VCPC sat only ten units above VCP.
     - VCPC is fourteen units above VCP. The main devices in weak
       inversion need less drain voltage than before, so the common-mode
       margin lost only 0.7 degrees. The end slope is 0.37%. Eighteen
       units gave 0.34% and lost 2.2 degrees.
   * - F35
     - The differential loop crosses over at 30 to 58 kHz, against a
       target of 80 kHz at every corner. This is still open after three
       attempts.
     - The cross-coupled Miller capacitor loads GP by (1 - G) of its
       value, and the common-mode loop needs all of it at
       ss_000C_1v62_rc_low (section 7.1).
     - Three attempts were recorded, each against the design of F32 to
       F34. (1) Fewer Miller units. Ten gave 37.8 kHz at
       ff_085C_1v98_rc_high and 64.6 degrees of common-mode margin at
       ss_000C_1v62_rc_low, eight gave 44.5 kHz and 54.2 degrees. A longer
       Rz with ten units gave 49.4 degrees. (2) A common-mode path that
       does not load GP in differential mode: Rg split into eight plus
       eight units around a midpoint, and 25 kOhm in series with 60 pF
       from the midpoint to AVSS, which carries no current at DC. Without a
       Miller capacitor the differential loop crossed at 155 to 213 kHz,
       but the common-mode loop was unstable (-43 degrees), because the
       path keeps node A at about 56 kOhm in common mode and its pole falls
       near the crossover. With four Miller units the common-mode margin
       was 30 to 42 degrees. (3) The cascode-node capacitor moved from node
       A to the midpoint of Rg, where it carries no differential signal.
       With twelve Miller units the margin fell from 67.4 to 63.8 degrees
       and the crossover rose only from 32.2 to 33.1 kHz, and with fewer
       Miller units and more cascode-node units the margin fell to 48 to
       54 degrees. None was kept.
   * - F36
     - With the clamp and READY counts cut from 30 and 12 to 27 and 10
       clocks, READY rose 44.3 us after EN at ss_000C_1v62, but OUT at
       READY was 0.42% from its final value at ff_085C_1v98_rc_high on
       the extracted core (0.29% on the schematic), against 0.05% or less
       at the other corners, and 2.6% after the AVDD ramp there.
     - At that corner the differential loop settles with a time constant
       of about 5 us after the common-mode wake-up ends. The wake-up
       itself ends late there, because node A overshoots to 1.31 V and
       then falls at the Miller slew rate of the OTA, about 0.05 V/us.
       Without the pull-ups that park nodes A and B at AVDD the reading
       at READY was 3.6% off there (schematic).
     - The counts are 28 and 12 clocks. On the extracted core READY rises
       47.3 us after EN at ss_000C_1v62 and OUT at READY is 0.24% off at
       ff_085C_1v98_rc_high, 1.5% after the ramp. With 30 and 12 clocks it
       was 0.14% and 1.1% with READY at 49.3 us, and with 27 and 13 clocks
       0.25%. The error at READY depends on the sum of the two counts
       alone, and READY within 45 us of EN is not reached with 0.25%.

8 Design targets not reached
============================

Beyond the limits of the specification, the rework of section 7 aimed at
the targets in the following table, each at the worst of the five corners
on the extracted core, and at 0 and 85 C where the table says so. The
figures come from the ``signoff run`` of signoff/wickbridge.toml of
2026-12-25 at commit 37e84ef, except the loop figures at 0 and 85 C, which
come from ``signoff sim`` of the loop bench with ``--at temp=0,85`` at the
same commit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 34

   * - Target
     - Reached
     - Corner
     - Status
   * - single-loop DC gain at least 66 dB, at 0 and 85 C
     - 68.2 dB
     - ss_000C_1v62_rc_low, 85 C
     - met (note F32)
   * - gain 31.52 to 32.48 V/V at 3 sigma, at 0 and 85 C
     - 31.51 to 32.44 V/V
     - ff_085C_1v98_rc_high, 0 C
     - missed by 0.01 V/V at the low end. The copies in weak inversion
       turn their threshold mismatch into a larger current error. Main
       devices of 120 by 6 um gave 31.60 V/V but 60.4 degrees of
       common-mode margin (schematic).
   * - differential crossover at least 80 kHz, at 0 and 85 C
     - 29.0 kHz
     - ff_085C_1v98_rc_high, 0 C
     - missed (notes F35 and section 7.1)
   * - READY within 45 us of EN
     - 47.3 us
     - ss_000C_1v62
     - missed, kept for the reading at READY (note F36)
   * - OUT within 0.1% of final at READY
     - 0.24%
     - ff_085C_1v98_rc_high
     - missed there, 0.05% or less at the other corners (note F36)
   * - common-mode phase margin at least 65 degrees
     - 64.4 degrees
     - ss_000C_1v62_rc_low
     - missed by 0.6 degrees. On the schematic the input pair of note F33
       cost about 5 degrees there and the fourteen VCPC units of note F34
       0.7 degrees, and a larger Miller capacitor gained nothing (13 units,
       68.2 against 68.1 degrees). The extraction costs about 3 degrees.
   * - noise at most 4.75 uVrms
     - 4.79 uVrms
     - ff_085C_1v98_rc_high
     - missed (note F33). The input pairs carry about half of the noise
       power, and a larger pair costs common-mode margin.
   * - supply current at most 23.5 uA
     - 23.32 uA
     - tt_027C_1v80
     - met

9 Programmable second gain
==========================

These failures were met while the tapped Ro string, the tap switches and
the GAIN latch were built, with single benches under ``signoff sim`` on the
schematic and on the drawn core, one corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F39
     - A 20 mV common-mode step at 128 and -1.8 mV moves OUT by 9.3 to
       13.7 mV, against the project limit of 3.2 mV, and OUT takes 11.1 to
       17.0 us to return within 0.5%, against 10 us (cmstep_taps bench,
       drawn core, five corners). This is still open after three attempts.
     - The mechanism of notes F17 and F21. The step's charge on nodes A and
       B reaches OUT as a current error, which the 16-unit Ro turns into
       four times the voltage of gain 32, and the slow differential tail
       sets the recovery. Near zero input the two sides' transconductance
       differs little, so the mirror's delay carries most of the peak.
     - Three attempts were recorded (doc/attempts). (1) The copy gate
       filter of note F17 raised the step at ss_000C_1v62 from 11.97 to
       13.68 mV (schematic). (2) The direct Miller capacitor of note F21
       gave 10.3 to 10.5 mV, and 7.7 us of recovery at
       ff_085C_1v98_rc_high but 12.8 us at ss_000C_1v62, and it takes the
       reading at READY at 32 over its row. (3) About 6 pF from OUT to VREF
       gave 3.9 to 4.2 mV and 6.8 to 7.4 us, but a wake-up at 128 of
       69.6 us and a reading at READY 5 to 6% off. None was kept, and both
       rows stand in signoff/pending.
   * - F40
     - The first output resistance run at 128 gave -2000 MOhm at
       tt_027C_1v80, and the string read 800.3 kOhm.
     - The figure is a change of tens of microvolts at OUT, under the
       default tolerance of an operating point (reltol 1e-3 of 0.23 V).
     - The rout bench tightens reltol, vntol and abstol and takes the
       magnitude of the change, since either sign moves the gain by the same
       share. Its readings are taken from their own plots, because text
       carries only six digits, about 1 uV at the tap. The string then reads
       796.0 kOhm at tt_027C_1v80.
   * - F41
     - Icarus stopped with "Sorry: cannot evaluate VEC4 expression" and a
       segmentation fault while compiling the sequencer.
     - The GAIN synchroniser was written as an unpacked array of two-bit
       stages and assigned with an assignment pattern.
     - Each stage is a register of its own (gain_meta, gain_sync).
   * - F42
     - The model bench fitted an output resistance of 226 kOhm at 32 at
       ss_000C_1v62_rc_low, 60 kOhm above four units. The sense gates of
       2 and 6 um were 44 kOhm at 0.9 V, 0 C and 1.62 V, so the clamp held
       the selected tap only through them.
     - At 0.9 V both halves of a standard gate sit near threshold at the
       slow, cold corner, as in the clamp itself.
     - The sense gates are 8 and 48 um, 8.0 kOhm at that corner and
       1.9 kOhm at 85 C, so the tap stays within about 13 mV of VREF with
       the full-scale current of gain 32 under the clamp. A low-threshold
       gate (5 and 15 um at 0.35 um) gave 1.16 kOhm, but the device
       primitives of the layout have no low-threshold implant yet.
   * - F43
     - The first CI run with the gain rows at 64 and 128 spent 60 to 95 s on
       each of the 205 runs of their bench, about 40 minutes of the run.
     - Every operating point of the channel goes through dynamic gmin
       stepping, about 2 s each, and the bench took 24 of them (nine at each
       gain and six for the output resistance). A DC sweep was slower,
       because every point stepped gmin again (144 s a run), and larger
       iteration limits (306 s) or a shunt on every node (137 s) did not
       help.
     - Each gain takes six points, and its gain over full scale is the mean
       of the two readings around each end. The output resistance has a
       bench of its own, which runs once at each corner. A run of the gain
       bench takes 19 s.
   * - F44
     - OUT at READY at 128 is 0.18% from its final value at
       ff_085C_1v98_rc_high (channel_taps bench, drawn core), against the
       design target of 0.1%.
     - The slow tail of the differential loop (section 7.1), as at 32. The
       output time constant of the 16-unit Ro, about 2 us there, has
       settled by READY.
     - Not mended. With a READY count of 24 clocks at 128 the reading was
       0.114% at that corner (``signoff sim`` on a copy), and READY comes
       two clocks later, 59.3 us after EN at ss_000C_1v62, 0.7 us inside
       the 60 us row.
       The count stays 22 clocks, which gives 0.18% with READY at 57.3 us.

10 Drawn macro
==============

These failures were met while the blocks and the macro were drawn, with
``signoff run`` on each block's configuration and single benches under
``signoff sim`` on the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failure
     - Cause
     - Fix
   * - F45
     - The startup bench could no longer read I_REF once wb_bias was
       simulated from its extraction.
     - The bench read the drain current of XMN1 by its device name, and the
       extracted netlist renumbers every device.
     - I_REF is read on a copy of the lower reference unit XRR2 held at its
       own drop (RM to AVSS) by an ideal controlled source. At tt the copy
       reads 0.4923 uA where XMN1 carried 0.4924 uA on the schematic.
   * - F46
     - The first tap decoder bench reported no wrong output whatever the
       decoder did, and left a stray file in its run folder.
     - Inside an ngspice control block, ``<`` and ``>`` in a ``let`` line
       are read as file redirection.
     - The bench compares with ``lt`` and ``gt``. A copy with one expected
       level changed reports 2 wrong outputs.
   * - F47
     - The clamp drawn with the default source and drain stripes put about
       30% more junction area on OUT than the schematic gives.
     - The stripe width of 0.7 um that the primitives give gates under
       0.3 um long.
     - The clamp's stripes are 0.5 um wide, which brings the OUT junction
       near the schematic's.
   * - F48
     - With wb_bias drawn, BIAS_OK rose 1.7 us later at ss_000C_1v62 (7.2 us
       after BIAS_EN against 5.6 us on the schematic), and READY came two
       clocks later, 49.26 us after EN against the project limit of 50 us
       (channel bench, extracted macro).
     - The start-up kick capacitor XKICK (6 by 6 um, about 70 fF) drives
       SU, which carries about 60 fF of drawn wiring, so the kick at enable
       fell to about half and the reference started slowly.
     - XKICK is 10 by 10 um, about 210 fF. BIAS_OK then rises 5.5 us after
       BIAS_EN at ss_000C_1v62, and READY returns to 47.26 us there
       (``signoff sim`` of the channel and startup benches on a copy).
   * - F49
     - With the macro extracted, READY falls 5.04 to 6.89 us after AVDD
       drops below 1.5 V, against the project limit of 5 us, two clocks
       later than with wb_bias from its schematic (ramp bench, CI run at
       a2abcea). This is still open.
     - The supply comparator's PMOS loads take their gate CP from a diode
       fed by 30 nA. In the 5 us fall of the ramp bench CP must slew
       0.36 V/us, and with the drawn wiring on CP and CO it lags, so the
       loads turn off and CO never rises. BIAS_OK then falls only when
       AVDD collapses under the shifter's AVDD-gated stack. On wb_bias
       alone the drawn comparator never trips where the schematic trips
       0.6 us after 1.5 V at tt_027C_1v80 (``signoff sim`` of a dropout
       deck on a copy).
     - One attempt, on a copy: four times the comparator feed (XCMS 20 um)
       trips 1.1 to 1.7 us after 1.5 V on wb_bias alone, about 0.4 uA more
       supply and 15 um more macro height, and was not simulated in the
       channel. Not adopted. A capacitor from CP to AVDD, which keeps the
       loads' gate drive through a fast fall at no current, is the next
       attempt.
   * - F50
     - full_scale_fit_64 and full_scale_fit_128 reach 1.54 % and 1.72 % on
       one mismatch sample at ss_000C_1v62_rc_low and 85 C (offset
       -853 uV), against 1 % (CI run at a2abcea). This is still open.
     - The 20 fixed seeds draw another set of samples on the flat macro's
       netlist (sample 20 had +303 uV at this corner in the run at
       99763c1), whose offset sigma is 357 to 453 uV
       against the 275 to 348 uV from which the full scale of ±4.7 mV and
       ±1.8 mV was set. At 1.62 V and 85 C the low side of OUT holds about
       0.35 V below VREF, and this sample takes 64 times 5.55 mV there.
     - Not mended. Set again from this run's largest sigma (3 sigma
       1.36 mV), the full scale would be about ±4.4 mV at 64 and ±1.5 mV
       at 128, which changes the rows' input range and is left to the
       plan. More room at the low side of the output stage would keep the
       full scale.
