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
       the project limit of 3.2 mV. This is still open.
     - The common-mode loop crosses over near 200 kHz, so A and B lag the
       bridge by about 16 mV during the edge and then catch up. At full
       scale the two loops carry different currents and follow the edge
       differently, which gives a short differential error that OUT shows
       with the gain of 32. With no differential input the step still moves
       OUT by 8 mV at tt_027C_1v80, from the copy path and the mirror path
       and the kick on VCP and VCN.
     - A capacitor from the copy cascode source XA2 to AVDD, meant to match
       the delay of the mirror path, was tried at 1 to 6 pF. The best value
       lowered the step by 6 to 8%, so it was not kept. A faster common-mode loop
       is limited by the pole of the OTA output mirror near 250 kHz at
       ff_085C_1v98, whose three long devices in series are set by the noise
       limit (note F4).
