.. ============================================================================
.. design_review.rst    plan review findings and their tests
.. ============================================================================

================================
wickbridge design review
================================

1 Findings
==========

The plan was checked by hand calculation before circuit work, against the
worst corner with real loads, and again in a second pass on the wake-up,
power-up and hand-off cases. Each finding below names the case that failed on
paper, the change made to the design and the run that now covers it. A run
named here is the project's own bench under ``signoff run``, unless marked
otherwise.

The findings of the first pass are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both loops closed, common mode. No current flows in Rg, so node A sees
       only the sink and its own capacitance and each loop is two integrators
       with no phase margin. A single loop break cannot show it.
     - serious
     - Each buffer is compensated as a two-stage amplifier with a capacitive
       load. A kit MIM capacitor runs through a res_high_po nulling resistor
       to the gate of the main device, and a second MIM capacitor from node
       A to the source of the OTA output cascode (section 2).
     - loop bench (pm_p_deg, pm_n_deg, pm_cm_deg, pm_dm_deg at -10, 0 and
       +10 mV); cmstep bench (cm_step_mv, cm_recover_us)
   * - R2
     - Noise-sized input devices put 4 to 5 pF on node A, which lowers the
       node-A pole towards the loop crossover.
     - minor
     - Crossover held at or below 0.8 MHz at +10 mV, with node capacitances
       taken from the sized devices. The gm/ID tables carry the kit's flicker
       density.
     - loop bench at every corner; noise bench
   * - R3
     - Slow-cold corner after a long sleep. The folding-source line slews
       from AVDD on a 0.46 uA diode and is not settled when READY rises.
     - serious
     - The folding-source line has its own four-unit diode (1.5 uA at
       ss_000C_1v62) and a slew boost that runs until the line delivers half
       its current. N_CLAMP counts from BIAS_OK.
     - channel bench (t_wake_us, gain_ready, bias_err_pct at CLAMP release)
   * - R4
     - A 90 kOhm reference resistor gives 0.57 uA and a total within 3% of
       the supply limit.
     - minor
     - The reference resistor is two 50 kOhm units in series (100 kOhm).
     - supply bench (idd_on_ua)
   * - R5
     - AVDD ramps over 100 us with EN high. A sequencer that counts only
       from BIAS_EN raises READY with nothing in the core conducting.
     - minor
     - BIAS_OK from wb_bias gates the exit from BIAS.
     - startup bench (iref_ramp_ua); ramp bench (ramp_err_pct)
   * - R6
     - Fast-hot corner with low resistors and full scale drives 2.1 uA into
       VREF, and up to 5.2 uA while clamped.
     - minor
     - VREF is rated at 2.2 uA in operation and 6 uA clamped. Benches drive
       VREF through 1 kOhm.
     - channel bench (gain_ready through the VREF source impedance)

The findings of the second pass are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With Cc returned to GP the differential loop slews about 1.75 V on Cc
       at 1 to 2 uA, so the wake-up budget of 22 us for the loops is missed.
     - serious
     - Cc and Rz end on the gate side of the loop break, and part of the
       compensation returns to the OTA cascode source, where it does not load
       GP in differential mode. Nodes A and B are pulled to AVDD in
       power-down so that Cc sleeps near its operating voltage, and the
       folding current of each OTA exceeds its tail current (section 2).
     - channel bench (t_wake_us, wake_time at every corner)
   * - S2
     - READY can rise before OUT has settled, and the -10 mV reading after a
       long off time is never timed.
     - serious
     - Project rows ready_settled (OUT at READY within 0.5% of its final
       step, +10 mV and -10 mV after a long off time) and ready_time (EN to
       READY at most 50 us), at every corner.
     - channel bench (ready_err_pct, t_ready_us)
   * - S3
     - A cross-coupled BIAS_OK shifter with AVDD at 0 V holds either state,
       so READY can rise with no analog supply.
     - serious
     - The BIAS_OK shifter holds no state. It is a ratioed inverter on DVDD
       (a long PMOS and a pull-down NMOS, both gated by BIAS_OK, with a
       second NMOS in series gated by AVDD) followed by a DVDD inverter, so
       AVDD at 0 V reads low from either previous state.
     - shift bench (ok_unpowered_v, project row ok_unpowered)
   * - S4
     - BIAS_OK rises near 1.0 V of AVDD during a ramp, so READY rises before
       OUT can reach its full-scale value.
     - serious
     - BIAS_OK also needs AVDD above about 1.5 V. N_CLAMP counts from
       BIAS_OK, and a fall of BIAS_OK returns the sequencer to BIAS.
     - ramp bench (ramp_err_pct and drop_ready_us, project rows
       ramp_ready_valid and ramp_dropout)

2 Compensation and wake-up
==========================

Each buffer is a two-stage amplifier, the folded-cascode OTA and the PMOS
main device, with node A as its output. In common mode node A carries only
capacitance, so the loop is compensated as a Miller amplifier. The
compensation is split in two parts. A Miller capacitor of about 18 pF runs
through Rz (about 60 kOhm) to the gate net, and a second capacitor of about
10 pF runs from node A to the source of the OTA output cascode (port CMP).
The Tian probe sits between the OTA output GP_O and GP_G, so it breaks the
buffer loop with its compensation in place.

The Miller capacitors are cross-coupled. The one that ends on GP_G starts
at node B, and the one that ends on GN_G at node A. In common mode A and B
move together, so this is plain Miller compensation. In differential mode
node A sits on Rg / 2 and the main device gains only G = 0.2 to 0.4, so the
far node moves against GP and the capacitor loads GP by about (1 - G)
instead of (1 + G) times its value. Section 7.1 of the design failure
notes gives the poles of both loops. The part at the cascode source carries
current into GP in common mode but adds little to GP in differential mode. Together
they let the common-mode loop keep its margin with low passives while the
differential loop settles before READY with high passives (design failure
notes F16 and F20). The price is a slow differential tail after a
common-mode move at full scale, which note F21 describes.

The charge on the capacitors at wake-up is kept small as well. Nodes A and
B, the gate nets and the OTA folding nodes are pulled to AVDD in
power-down, and a follower from VBP holds the folding nodes up until the
folding sources conduct (note F18). The folding current of each OTA
(1.88 uA) exceeds its tail current (1.5 uA), so the folding node does not
collapse while the loops slew under the clamp (note F3). The clamp is held
for 28 clocks after BIAS_OK and READY follows 12 clocks after the release
(note F36).

The figures of the loops, the wake-up and the common-mode step at every
corner are in the results table of the README. Rows that are still missed
are listed in signoff/pending.

3 Review of the first cut
=========================

The first cut met every row at the three original corners. A second review
ran single benches at the crossings and then the whole sign-off with the
passives at their other extreme, which added the corners
ss_000C_1v62_rc_low and ff_085C_1v98_rc_high. No limit moved. The findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Loop bench at ss_000C_1v62_rc_low. The common-mode phase margin was
       53.0 degrees, and a longer or shorter Rz made it worse.
     - serious
     - An 18.1 pF Miller capacitor, cross-coupled between the two loops,
       and a READY count that leaves the slower differential loop time to
       settle (design failure notes F20 and F21).
     - loop bench at every corner on the extracted core (phase_margin_cm)
   * - V2
     - Noise bench at ff_085C_1v98_rc_high gave 5.38 uVrms, because the
       bias current falls by a quarter with high resistors.
     - serious
     - Folding sources and OTA output mirrors degenerated by one
       res_high_po unit each, with a matching unit under the VBP diodes
       (note F19).
     - noise bench at every corner on the extracted core (noise)
   * - V3
     - Channel bench at ff_085C_1v98_rc_high. After a long off time OUT
       left the 0.5% band only 51.0 us after EN and read 1.98% low at
       READY.
     - serious
     - The OTA folding nodes are parked at AVDD in power-down and held up
       at wake-up by VBP followers, and the clamp and READY counts are 30
       and 12 clocks (notes F18 and F20).
     - channel bench at every corner (wake_time, ready_settled,
       ready_time)
   * - V4
     - Startup bench at ss_000C_1v62_rc_low. VCP sat at 0.092 V, so its
       NMOS feed was at the edge of saturation.
     - minor
     - Not fixed. VCP equals the folding-source drain minus the Vsg of the
       OTA cascode, so with the folding sources saturated it cannot rise
       above about 0.135 V at that corner. A resistor stack in place of
       the upper VCP diode reached only 0.119 V and cost 2 degrees of
       common-mode margin (design failure note F22).
     - startup bench at every corner (vcp_v, printed)
   * - V5
     - ``make typ`` exited with an error because the channel bench also
       carried the missed common-mode step. READY fell on the clock edge on
       which the clamp engaged.
     - minor
     - The common-mode step has its own bench, with a recovery row beside
       the peak row. The sequencer leaves READY through SETTLE, so the
       clamp engages one clock after READY falls.
     - ``make typ``; cmstep bench (cm_step, cm_recover); channel bench
       (project row reading_hold)

4 Review of the core cascode line
=================================

The four core cascodes moved from VCP to a line of their own, VCPC, which
sits ten res_high_po units above VCP on the VCP feed current (design
failure notes F23 and F24). A review that had no part in the change worked
the saturation margins of every device in the output path at the corners
and crossings, the settling of VCPC at wake-up after a long and a short off
time, power-down, start-up with the AVDD ramp, and stability, with
operating-point probes added to plain ngspice runs of the decks that
``signoff sim`` wrote. Each finding is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Gain bench with 20 mismatch samples hot at 1.62 V. The end slope
       (project row full_scale_fit, at most 1%) reached 1.71% at
       ff_085C_1v98 with 1.62 V and 1.34% at tt at 85 C and 1.62 V, and
       0.99% at ss_000C_1v62 at 85 C. At +12 mV the copy cascode XMPA2C was
       still 25 to 50 mV short of saturation there, because the VCPC shift
       is only 127 to 141 mV at 85 C.
     - medium
     - Fixed in the rework of section 5 (X1). VCPC sits fourteen units
       above VCP, which the main devices in weak inversion leave room for
       (design failure note F34).
     - project rows full_scale_fit (every corner at 0 and 85 C) and
       full_scale_fit_low_supply (ff_085C_1v98 at 1.62 V, 0 and 85 C);
       ``make crossings``
   * - W2
     - Gain bench with 20 samples at ss_000C_1v62_rc_low at 85 C. The gain
       (3 sigma) was 30.83 V/V against the limit of 31.04 V/V, and the end
       slope 2.16%. The mid-scale slope with nominal devices was 31.12 V/V
       with the change and 31.13 V/V without it, so the change is not the
       cause. At mid-scale the OTA output NMOS cascode (gate VCN, drain
       GP_O) sat 56 mV inside triode there, which cuts the loop gain.
     - serious
     - Fixed in the rework of section 5 (X1), with the main devices in
       weak inversion (design failure note F32).
     - the gain and CMRR rows of the lock, which now run at 0 and 85 C at
       every corner; ``make crossings``
   * - W3
     - The core area, the absence of VCPC in the documents and note F23,
       which still said that no fix was in the design.
     - low
     - The documents were brought up to date.
     - doc/datasheet.rst, README.md, doc/design_failures.rst

Cases worked that found no fault: the main devices and copies keep at least
63 mV of saturation margin (71 mV at ss_000C_1v62, where it was 150 mV),
the other cascodes at least 284 mV, and the shift lies between 104 mV at
0 C and 141 mV at 85 C whatever the resistor corner. VCPC settles to 1% of
its swing 16.8 us after BIAS_OK at ss_000C_1v62 and 6.5 us after it at
ff_085C_1v98_rc_high, well before the clamp is released, and it reaches
AVDD within 0.1 mV in power-down. Power-down current (3.07 nA), supply
current (23.32 uA), bias start-up from a steady and a ramped AVDD, the
common-mode margin (62.8 degrees at ss_000C_1v62_rc_low) and the CMRR
(83.4 dB worst of 20 samples) were unchanged or met.

5 Review of the drawn core
==========================

A review of the CI run of 27746e4 found three faults of margin, named X1 to
X3 below. The buffer loops were then reworked (design failure notes F32 to
F36). Each finding is listed in the following table with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Loop bench at ss_000C_1v62_rc_low. The single-loop DC gain was
       51 dB, and 34 dB at 85 C, where the gain with 20 samples was 30.9
       to 31.4 V/V against the specification's 31.04 V/V. The OTA output
       NMOS cascode had left saturation with the bias current of low
       resistors at 1.62 V.
     - serious
     - The main devices and copies are 98 by 5 um in weak inversion, so GP
       sits about 0.1 V higher. The OTA NMOS cascodes are 8 um wide and
       VCPC is fourteen units above VCP. The input pair is 3000 um2, which
       keeps the noise within its limit (notes F32 to F34).
     - the lock's gain and CMRR rows at 0 and 85 C at every corner; loop
       bench (dc_gain_p_db and dc_gain_n_db, printed); project rows
       full_scale_fit and full_scale_fit_low_supply
   * - X2
     - Channel bench. OUT was 0.44% short of its final value at READY at
       ss_000C_1v62 and 0.42% at ff_085C_1v98_rc_high, and READY rose
       49.3 us after EN. The differential loop crossed over near 30 kHz.
     - serious
     - Partly fixed. With the changes of X1 the reading at READY is within
       0.05% at four corners. The differential crossover is still 30 to
       60 kHz, because the common-mode loop needs the whole Miller
       capacitor with low passives. Three other compensations were tried
       and not kept (note F35). The counts are 28 and 12 clocks, which
       leaves 0.24% at ff_085C_1v98_rc_high with READY 47.3 us after EN
       (note F36).
     - loop bench (f_cross_cm_hz and f_cross_dm_hz, printed); channel
       bench (wake_time, ready_settled, ready_time)
   * - X3
     - The common-mode step (cm_step, cm_recover) and the reading after an
       AVDD ramp (ramp_ready_valid) are missed after three recorded
       attempts each (notes F17 and F21).
     - decision
     - The rows keep their limits and carry out_of_reach with the records
       of their attempts in doc/attempts. They were measured again on the
       reworked design and stay printed as unmet with their figures in
       signoff/pending.
     - cmstep bench (cm_step, cm_recover); ramp bench (ramp_ready_valid)

6 Review of the programmable second gain
========================================

The plan of the second gain was reviewed by hand before it was built, on
the output range, the output time constant, the latch of GAIN and the
offset that sets the input range at each gain. Each finding is listed in
the following table with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Gain 128 with +2.5 mV and a +0.77 mV offset sample drives OUT to
       1.32 V, past the 1.27 V that the output stage holds at 1.62 V. The
       loss Ro/r_out of the current outputs is four times larger at 128.
     - serious
     - Full scale is set per gain from the offset spread (L4). The two
       current outputs are steered to the tap by switches in series with
       their cascode drains, so the switches do not change the current, and
       OUT senses the tap through a switch that carries no current in
       READY.
     - project rows gain_64, gain_128, full_scale_fit_64 and
       full_scale_fit_128 over 20 samples at every corner at 0 and 85 C;
       output_resistance_128 (at least 160 MOhm at 1.62 V and 85 C)
   * - P2
     - At ff_085C_1v98_rc_high the 16-unit Ro gives a time constant near
       2.2 us, so the READY count of gain 32 leaves 0.43% from the RC
       alone.
     - serious
     - The READY count is latched with GAIN: 12 clocks at 32, 14 at 64 and
       22 at 128. N_CLAMP stays 28 at every gain.
     - channel_taps bench (ready_time_128, ready_settled_128,
       ready_settled_64, wake_time_128); sequencer bench (READY count per
       gain)
   * - P4
     - GAIN changing inside the setup window of the edge that leaves OFF
       can latch 00 or 11, or a metastable level.
     - serious
     - Each GAIN bit passes a two-flop synchroniser, and a change of the
       synchronised GAIN restarts the N_OFF count, so the code that is
       latched has been steady for N_OFF cycles. flow/wb_seq.sdc declares
       GAIN asynchronous.
     - sequencer bench (GAIN in every state, within 1 ns of the edge that
       leaves OFF and of the two edges before it); reset test with GAIN
       unknown; flow rows; planted fault gain_bits_swapped
   * - L4
     - An offset spread that grows with Rg moves the output past its range
       at 64 and 128 with the full scale of the plan.
     - serious
     - With Rg of 4 units the offset sigma is at most 348 uV (3 sigma
       1.04 mV), so the full scale is 4.7 mV at 64 and 1.8 mV at 128, which
       keeps full scale plus 3 sigma inside 0.37 V.
     - full_scale_fit_64 and full_scale_fit_128 with each sample's own
       offset at every corner at 0 and 85 C
   * - L5
     - Gain 128 cannot meet the specification's 50 us wake-up, because the
       output time constant is four times that at 32.
     - serious
     - The specification's limit is written for the fixed gain of 32, which
       every locked bench keeps. Gain 128 has its own project rows, at most
       55 us to 0.5% and 60 us to READY.
     - channel_taps bench (wake_time_128, ready_time_128)

The common-mode step at 128 (cm_step_128 and cm_recover_128) is missed
after three recorded attempts (design failure note F39) and stands in
signoff/pending with its figures.

On the extracted macro (CI run of 2026-12-25 at ed15076) full_scale_fit_64
and full_scale_fit_128 miss on one mismatch sample, whose offset of
-853 uV comes from a new sample set with an offset sigma of up to 453 uV,
so the full scale of L4 is open again (design failure note F50, signoff/pending).

7 Review of the drawn macro
===========================

The plan's review of the drawn macro had one finding, listed in the
following table with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Once the benches simulate the extracted macro, a planted fault in a
       block's layout script that rebuilds only that block's GDS leaves the
       macro unpatched, and the fault is not caught.
     - minor
     - Every layout fault of the channel's configuration builds with
       ``make -B build/gds/wb_analog.gds``, which draws every block and the
       macro again.
     - faults cc_skips_rz, rg_unit_open and rref_one_unit, caught in the CI
       run at ed15076 (6 of 6 faults of the channel)
