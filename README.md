# wickbridge

wickbridge is a microwatt front end for a resistive pressure or strain bridge, built as a hard macro on SKY130 with 1.8 V devices only. It amplifies the bridge difference by a gain of 32, 64 or 128 selected by GAIN[1:0], draws at most 24 uA from AVDD at typical (tt, 1.8 V, 27 C), sleeps below 200 nA and at gain 32 is ready within 50 us of EN. The current follows the bias reference, which a res_high_po resistor sets, so it rises with temperature and with low resistance and exceeds 24 uA at ff_085C_1v98 (wickbridge corner crossings, section 2). A sensor hub wakes the channel, takes one reading at READY and powers it down again.

The amplifier works in current mode. Two buffer loops copy the bridge difference across a gain resistor Rg, PMOS copies of the two loop currents are subtracted by an NMOS mirror, and the difference flows through a tap of a second resistor string Ro to the hub's 0.9 V reference. The gain is 2Ro/Rg, a ratio of one res_high_po unit, and the tap of 4, 8 or 16 units sets it to 32, 64 or 128, and CMRR rests on the matching of the two loops rather than on resistor matching. A small sequencer on the always-on supply releases the bias, holds the output clamp while the loops settle and then raises READY.

## 1 Block diagram

The signal path and the blocks are shown below.

```
 INP ──►(−)┌────────┐ GP  ┌─────────────────┐  I_B + i   copy ──► IOP ─┬─ steering ─► TAP4 / TAP8 / TAP16 of Ro (16 units) ── VREF
  A ───►(+)│ wb_ota ├────►│ MPA + cascode   │                          │                    │
           └────────┘  Cc │ node A          │                          │                    └── sense ──► OUT ──┬── wb_clamp ── VREF
                     ◄────┤   Rg (4 units)  │                          │                                        └── 2 pF ADC
 INN ──►(−)┌────────┐ GN  │ node B          │  I_B − i   copy ──► MND ══► MNM ──► ION ─┘ (steered to the same tap)
  B ───►(+)│ wb_ota ├────►│ MPB + cascode   │
           └────────┘     └─────────────────┘   cascoded sinks I_B on A and B

 wb_bias ──► VBN VCN VBP VCP VCPC, BIAS_OK     wb_seq (DVDD) ──► BIAS_EN, CLAMP, GAIN_SEL[1:0] through wb_lvlshift, READY ──► hub
 wb_tapsel ──► SEL4, SEL8, SEL16 and their inverses to the steering and sense switches
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| wb_ota | folded-cascode OTA with an NMOS input pair in weak inversion |
| wb_core | both OTAs, main devices, copies, sinks, mirror, Rg, the tapped Ro string with its steering and sense switches, and the compensation of each loop (a cross-coupled Miller capacitor with Rz, and a capacitor to the OTA cascode source); drawn by layout/wb_core.py |
| wb_bias | beta-multiplier reference, start-up, power-down switches, bias lines, the OTA cascode line VCP and the core cascode line VCPC, BIAS_OK; drawn by layout/wb_bias.py |
| wb_lvlshift | DVDD to AVDD shifter for BIAS_EN, CLAMP and the two GAIN_SEL bits; drawn by layout/wb_lvlshift.py |
| wb_lvlshift_ok | AVDD to DVDD shifter for BIAS_OK, reads low with AVDD at 0 V; drawn by layout/wb_lvlshift_ok.py |
| wb_tapsel | AVDD decoder of the two GAIN_SEL bits into one selected tap; drawn by layout/wb_tapsel.py |
| wb_clamp | transmission gate from OUT to VREF; drawn by layout/wb_clamp.py |
| wb_analog | the hard macro: every analog block with the supply rings, the wires between the blocks and the pins; drawn by layout/wb_analog.py, with its LEF abstract layout/wb_analog.lef written by layout/lef.py |
| wb_channel | top level of the benches: wb_analog and the sequencer in d_cosim |
| wb_seq | rtl/wb_seq.sv, wake-up sequencer (OFF, BIAS, SETTLE, READY) and GAIN latch; soft, synthesised by the hub in its always-on domain |

## 2 Results

The table below gives the rows of the specification, from the CI run of 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run` on a fresh clone at commit ed15076, exit 0 after 4,153 s, which ran `signoff run` on every configuration in signoff/: each drawn block's and the macro's ending SIGNOFF PASS, and signoff/wickbridge.toml ending SIGNOFF OPEN with the eight rows of signoff/pending as its only open items). Each figure is the worst over the corners tt_027C_1v80, ss_000C_1v62, ff_085C_1v98, ss_000C_1v62_rc_low and ff_085C_1v98_rc_high, at 0 and 85 C where the row asks for both, or at the one corner that the row names. "Extracted" means that the bench simulated the capacitance-only extraction of the drawn macro. The first line of each run folder's cells.spice names the netlist that the bench got, and the benches got the following.

| Benches | Netlist |
|---|---|
| channel, channel_taps, cmrr, cmstep, cmstep_taps, gain, gain_taps, noise, noise_taps, ramp, rout, supply, model | wb_analog, extracted by Magic (the whole macro, flat) |
| loop, startup | wb_core and wb_bias, each extracted by Magic |
| shift | wb_lvlshift_ok, extracted by Magic |
| each block's own bench (core, bias, lvlshift, lvlshift_ok, tapsel, clamp, analog) | that block, extracted by Magic |

Every locked bench runs at gain 32. Every row, the project's own rows among them, is given with its range in doc/datasheet.rst, section 3, whose table doc/datasheet_tables.py writes from the same run.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| supply_current | at most 24 uA | 23.32 uA | tt_027C_1v80 | extracted | met |
| powerdown_current | at most 200 nA | 3.07 nA | ff_085C_1v98 | extracted | met |
| wake_time | at most 50 us | 41.74 us | ff_085C_1v98_rc_high | extracted | met |
| gain (3 sigma of 20 samples, 0 and 85 C) | 31.04 to 32.96 V/V | 31.58 to 32.49 V/V | ss_000C_1v62 at 0 C | extracted | met |
| cmrr (20 samples, 0 and 85 C) | at least 70 dB | 81.4 dB | ff_085C_1v98 at 85 C | extracted | met |
| noise | at most 5 uVrms | 4.78 uVrms | ff_085C_1v98_rc_high | extracted | met |
| phase_margin_p, _n, _cm, _dm | at least 60 deg | 84.9, 86.5, 64.5, 83.7 deg | ss_000C_1v62_rc_low | extracted | met |
| cmrr_stretch, noise_stretch | at least 90 dB, at most 3 uVrms | 81.4 dB, 4.78 uVrms | as above | extracted | missed (stretch) |
| function_typical, function | 31.04 to 32.96 V/V | 31.99 V/V, 31.90 V/V | tt_027C_1v80, ff_085C_1v98_rc_high | extracted | met |
| bias_startup_enable, _ramp | at least 0.1 uA | 0.396 uA, 0.396 uA | ss_000C_1v62 | extracted | met |
| model_gain | -2 to 2 % | 0.014 % | ss_000C_1v62_rc_low | model against extracted | met |
| logic_bench, logic_reset | 0 | 0 of 13,493 checks, 0 of 306 samples | one run | RTL in Icarus | met |
| flow_drc | 0 | 0 | one run | routed sequencer | met |
| flow_setup_slow, _fast | at least 0 ns | 9.38 ns, 9.81 ns | one run | routed sequencer | met |
| flow_hold_slow, _fast | at least 0 ns | 0.399 ns, 0.150 ns | one run | routed sequencer | met |

The rows of the higher gains are the project's own, from the same run, and are given in the following table. The full scale is ±4.7 mV at 64 and ±1.8 mV at 128 (section 3.1).

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| gain_64 (3 sigma of 20 samples, 0 and 85 C) | 62.08 to 65.92 V/V | 63.13 to 65.04 V/V | ss_000C_1v62 at 0 C | met |
| gain_128 (as gain_64) | 124.16 to 131.84 V/V | 126.21 to 130.06 V/V | ss_000C_1v62 at 0 C | met |
| full_scale_fit_64, _128 (every sample, 0 and 85 C) | at most 1 % | 1.54 %, 1.72 % | ss_000C_1v62_rc_low at 85 C, sample 20 | missed, pending |
| output_resistance_128 (1.62 V, 85 C) | at least 160 MOhm | 425.6 MOhm | ss_000C_1v62_rc_low | met |
| wake_time_128 | at most 55 us | 50.14 us | ff_085C_1v98_rc_high | met |
| ready_time_128 | at most 60 us | 58.26 us | ss_000C_1v62_rc_low | met |
| ready_settled_128, ready_settled_64 | at most 0.5 % | 0.14 %, 0.28 % | ff_085C_1v98_rc_high | met |
| noise_128 | at most 5 uVrms | 4.78 uVrms | ff_085C_1v98_rc_high | met |
| model_gain_128 | -2 to 2 % | 0.037 % | ff_085C_1v98_rc_high | met |
| cm_step_128 | at most 3.2 mV | 13.88 mV | ss_000C_1v62 | missed, pending |
| cm_recover_128 | at most 10 us | 16.92 us | ff_085C_1v98_rc_high | missed, pending |

The reading at READY at 128 is 0.14 % from its final value at ff_085C_1v98_rc_high, against a design target of 0.1 % (doc/design_failures.rst, note F44). full_scale_fit_64 and _128 miss on one mismatch sample with an offset of -853 uV at 1.62 V and 85 C. The 20 fixed seeds draw other samples on the flat macro's netlist, with an offset sigma of 357 to 453 uV against the 348 uV from which the full scale was set, and the low side of OUT holds about 0.35 V there (note F50).

Eight of the project's own rows are missed and stand in signoff/pending. Three carry out_of_reach with the records of their attempts in doc/attempts: the common-mode step on the bridge (cm_step, 38.7 mV against 3.2 mV at ss_000C_1v62), its recovery (cm_recover, 15.4 us against 10 us at ff_085C_1v98_rc_high) and the reading at READY after an AVDD ramp (ramp_ready_valid, 1.32 % against 0.5 % at ff_085C_1v98_rc_high). The common-mode step at 128 (cm_step_128) and its recovery (cm_recover_128) have three recorded attempts each (note F39) and carry no out_of_reach. The dropout row (ramp_dropout, 6.89 us against 5 us at ss_000C_1v62) is missed because the drawn supply comparator does not follow a fast AVDD fall, and BIAS_OK falls only when AVDD collapses (note F49). The two full-scale rows above are the other two. The other project rows at 32 are met, among them ready_time (48.26 us at ss_000C_1v62_rc_low), ready_settled (0.28 %), reading_hold (1.00 us), full_scale_fit (0.87 % worst of 200 samples), full_scale_fit_low_supply (0.40 %) and model_fit_gain (31.98 V/V). The six planted faults of signoff/wickbridge.toml, the three of signoff/wb_core.toml and the one of signoff/wb_bias.toml are caught. rref_one_unit now makes its slip in both the schematic and the layout of wb_bias, so LVS still matches and the supply row catches it (41.46 uA), and the new slip ok_divider_tap_shifted (the BIAS_OK divider tap drawn one unit high) is caught by the LVS of wb_bias. Each fault in a layout script of the channel draws every block and the macro again before its rows run.

Every analog block is drawn, each by its own script in layout/ and each with its own configuration of kind analog (DRC with the kit's KLayout deck and Magic's full rules, Magic's extraction, netgen LVS and one row on the block alone), and layout/wb_analog.py assembles them into the hard macro, pictured in doc/wb_analog_layout.png beside the core's doc/wb_core_layout.png (`$PYTHON_EXE layout/plot.py`). The sequencer stays soft (section 5.2). The blocks are listed below with the area and wiring capacitance from their own configurations.

| Block | Width x height (um) | Area (um2) | Wiring (fF) | Own row |
|---|---|---|---|---|
| wb_core | 241.8 x 334.7 | 80,955 | 8,000 | core_gain, DC gain with ideal bias currents |
| wb_bias | 216.74 x 162.24 | 35,164 | 2,210 | bias_iref, I_REF at typical |
| wb_lvlshift | 30.13 x 9.37 | 282 | 26 | lvlshift_delay, IN to OUT with DVDD at 1.62 V |
| wb_lvlshift_ok | 23.82 x 7.84 | 187 | 15 | ok_delay, IN to OUT at DVDD 1.62 V |
| wb_tapsel | 31.64 x 10.04 | 318 | 41 | tapsel_wrong, outputs off their rail over the four codes |
| wb_clamp | 47.14 x 16.20 | 763 | 150 | clamp_ron, OUT to VREF at 6 uA |
| wb_analog | 263.84 x 553.88 | 146,136 | 11,292 | macro_gain, DC gain of the macro at gain 32 |

wb_core sits at the bottom of the macro, the row of five shifters, the tap decoder and the clamp above it, and wb_bias, mirrored, at the top, with one channel of metal 3 tracks between the row and wb_bias. The AVSS ring runs outside the AVDD ring. In the core the sixteen Ro units share the resistor row with the four Rg units, Rg and each group of Ro units between two taps symmetrical about its middle. In wb_bias the reference units and mirror devices are interleaved, the K devices of the reference pair sit in a p-well isolated by deep n-well (their bulk is the resistor midpoint), and the BIAS_OK divider is 50 units of 138 um with a dummy at each end.

## 3 Pins

The macro pins are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply and ground |
| DVDD | supply | 1.62 to 1.98 V | always-on supply of the sequencer and shifter inputs |
| INP, INN | input | analog | bridge outputs, 0.9 V common mode, full scale ±10 mV at 32, ±4.7 mV at 64 and ±1.8 mV at 128 |
| VREF | input | analog | 0.9 V reference of the ADC, up to 2.2 uA in operation and 6 uA clamped; must not be driven while AVDD is off, because it then forward-biases junctions into AVDD |
| OUT | output | analog | VREF ± 0.32 V at full scale at 32 (±0.30 V at 64, ±0.23 V at 128) into 2 pF |
| EN | input | DVDD | wakes the channel, asynchronous to CLK |
| CLK | input | DVDD | 1 MHz |
| RST_N | input | DVDD | always-on reset, active low |
| GAIN[1:0] | input | DVDD | 00 gain 32, 01 gain 64, 10 and 11 gain 128; asynchronous to CLK, latched when the channel leaves OFF |
| READY | output | DVDD | OUT is valid; the clamp engages one clock after READY falls, so OUT may be sampled on that edge |

### 3.1 Gain modes

GAIN selects the tap of the Ro string that both current outputs are steered to and that OUT senses. The sequencer synchronises GAIN, latches it when the channel leaves OFF and returns it to 00 in OFF, so a change while the channel is awake takes effect at the next wake-up. The full scale at 64 and 128 keeps full scale plus a 3-sigma offset of 1.04 mV times the gain inside the 0.37 V that the output holds at 1.62 V. The modes are listed below, with EN to READY at the slowest corner from the CI run of section 2.

| GAIN | Gain | Ro tap | Full scale | OUT at full scale | READY count | EN to READY |
|---|---|---|---|---|---|---|
| 00 | 32 | 4 units | ±10 mV | VREF ± 0.32 V | 12 clocks | 48.3 us |
| 01 | 64 | 8 units | ±4.7 mV | VREF ± 0.30 V | 14 clocks | 49.3 us |
| 10, 11 | 128 | 16 units | ±1.8 mV | VREF ± 0.23 V | 22 clocks | 58.3 us |

The specification's wake-up limit of 50 us is written for the fixed gain of 32, and gain 128 has rows of its own (at most 55 us to 0.5 % and 60 us to READY).

### 3.2 Macro pins

The hard macro wb_analog (263.84 um by 553.88 um, 146,136 um2) holds the analog part of the channel. The sequencer stays soft, so EN, CLK, RST_N, GAIN[1:0] and READY are pins of the synthesised wb_seq, which drives the macro's logic pins on DVDD. The macro's pins are listed below, with the centre of each pin shape from the lower left corner. layout/wb_analog.lef is its LEF abstract (CLASS BLOCK, obstructions on li1 to metal 4 everywhere but the pins, so the hub routes over it on metal 5 only).

| Pin | Direction | Metal | Edge | x, y (um) | Connects to |
|---|---|---|---|---|---|
| AVSS | ground | met4 | top | 11.50, 552.38 | analog ground, the substrate |
| AVDD | power | met4 | top | 16.50, 550.88 | analog supply |
| INP, INN | input | met4 | top | 22.90 and 230.44, 553.38 | bridge |
| OUT | output | met4 | top | 240.34, 553.38 | ADC input |
| VREF | input | met4 | top | 246.64, 553.38 | ADC reference |
| BIAS_EN_D | input | met3 | left | 0.75, 362.14 | wb_seq BIAS_EN |
| BIAS_OK_D | output | met3 | left | 0.75, 363.14 | wb_seq BIAS_OK |
| CLAMP_D | input | met3 | left | 0.75, 364.14 | wb_seq CLAMP |
| DVDD | power | met3 | left | 0.75, 366.14 | always-on supply |
| GAIN_SEL0_D, GAIN_SEL1_D | input | met3 | left | 0.75, 368.14 and 369.14 | wb_seq GAIN_SEL[0] and GAIN_SEL[1] |

## 4 Set-up and sign-off

The project needs ngspice 45, OpenVAF, Icarus Verilog with ngspice's d_cosim library (ivlng), Magic, Netgen and KLayout, Python 3 with pytest and gdstk, the SKY130 kit under `$PDK_ROOT`, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the `signoff` tool. `signoff` is the project's sign-off: it runs the benches at every corner, holds each figure to its limit, runs DRC, LVS and extraction on every drawn block and on the macro, checks the macro's LEF abstract and compares the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `signoff run CONFIG --release` applies the release bars, at which only a row with `out_of_reach` may stay unmet, and the verdict is then SIGNOFF OPEN. The release runs of 2026-12-25 on a fresh clone at commit a2abcea (the design of the CI run of section 2, before the three new rows were listed in signoff/pending) ended SIGNOFF PASS for every drawn block and for the macro, and SIGNOFF FAIL for wickbridge. At the release bars only a row with `out_of_reach` may stay unmet, so its spec check failed on the five missed rows that carry none (cm_step_128, cm_recover_128, ramp_dropout, full_scale_fit_64 and full_scale_fit_128), with the three out-of-reach rows noted as such and every fault caught. The channel is not signed off.

Two commands do all the set-up on a fresh machine.

| Command | Action |
|---|---|
| `make typ` | builds the gm/ID tables, the sizes, the sequencer and the layout of every block and of the macro, and runs the whole channel at tt_027C_1v80 with the extracted macro, printing its figures |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in signoff/; .ci/run calls it |

pytest and gdstk are installed with `python3 -m pip install pytest gdstk` if missing, and `make plots` and `make model` also need matplotlib. The other targets are listed below. None of them is run by CI.

| Command | Action |
|---|---|
| `make tables` | ngspice sweeps of nfet_01v8 and pfet_01v8 into gm/ID tables |
| `make netlist` | sizing/size.py writes cells/wb_sizes.spice |
| `make rtl` | compiles the sequencer for d_cosim |
| `make test` | the unit tests |
| `make layout` | each block script in layout/ draws its block into build/gds/, layout/wb_analog.py assembles the macro and layout/lef.py writes build/lef/wb_analog.lef, then `signoff run` on each block's configuration and on signoff/wb_analog.toml runs DRC, LVS, extraction and each block's own row. After a layout change the committed abstract is refreshed with `cp build/lef/wb_analog.lef layout/wb_analog.lef` |
| `make model` | runs the model bench at tt_027C_1v80, then the fitted model alone over a linearity ramp and a long noise record into build/model/figures.txt, and draws doc/model_transfer.png |
| `make logic` | the sequencer bench and reset test in Icarus, into build/logic |
| `make flow` | the sequencer through the stock OpenROAD flow, into build/flow |
| `make crossings` | benches/crossings.sh runs the shortest benches at the crossings between corners (doc/crossings.rst) |
| `make plots` | runs the noise, channel, loop and cmrr benches, which write their curves into their run folders, at typical and at each row's worst corner, and doc/plots/plot.py draws the typical curves of doc/datasheet.rst |
| `make datasheet RUN="..."` | doc/datasheet_tables.py writes the tables of doc/datasheet.rst (doc/datasheet_*.rst) from the sign-off runs left in build/signoff, naming the run as given |

## 5 Sequencer

### 5.1 Bench

benches/wb_seq_tb.sv runs rtl/wb_seq.sv in Icarus against a reference model of its own, which counts whole cycles in each state and, in BIAS, the run of edges that saw BIAS_OK high. The model keeps its own synchroniser stages for EN, BIAS_OK and GAIN, starts the OFF count again when the synchronised GAIN changes, latches the gain on the edge that leaves OFF and returns it to 00 on the edge that enters OFF. The outputs, GAIN_SEL among them, are compared with the model in the middle of every cycle. A behavioural model of the analog side raises BIAS_OK 21.3 us after BIAS_EN (15 to 27 us in the random part), drops it 0.8 us after BIAS_EN falls and 1.5 us after AVDD falls. Every input change is placed off the clock edges, many of them within 1 ns of an edge. The cases are listed below, and each one adds checks of its own on the edge at which an output moves.

| Case | Checked |
|---|---|
| wake-up | BIAS_EN two edges after EN is sampled, CLAMP released N_CLAMP = 28 edges after BIAS_OK is synchronised, READY N_READY_32 = 12 edges later at GAIN = 00 |
| wake-up at GAIN = 01, 10 and 11 | GAIN_SEL set on the edge on which BIAS_EN rises, READY N_READY_64 = 14 or N_READY_128 = 22 edges after CLAMP falls, 11 taken as 10 |
| EN falls in OFF, BIAS, SETTLE and READY | OFF is held N_OFF = 4 cycles, READY falls one edge before CLAMP rises, and GAIN_SEL returns to 00 on the edge that enters OFF |
| EN back with BIAS_OK still high | the clamp count runs from the entry into BIAS |
| EN pulses shorter than a clock | no effect unless an edge samples the pulse, then one cycle of BIAS |
| AVDD drop in SETTLE and in READY | back to BIAS through SETTLE, then a full wake-up |
| BIAS_OK never rises | BIAS holds with the clamp on |
| reset in every state | outputs at OFF and GAIN_SEL at 00 at once, released near an edge and mid-cycle |
| GAIN changes in OFF with EN high | BIAS_EN rises N_OFF + 2 edges after the last change is sampled, also for a change from 10 to 11, and the last code is latched |
| GAIN within 1 ns of the edge that leaves OFF or of the two edges before it | a change sampled two edges ahead of the exit holds OFF and is latched, and a later one neither holds OFF nor is latched |
| GAIN changes in BIAS, SETTLE and READY | GAIN_SEL and the READY count of the latched gain hold, also through an AVDD dip back to BIAS |
| GAIN changes between wake-ups | GAIN_SEL stays at 00 in OFF, and the next wake-up takes the last code |
| random sequence | 400 random changes of EN and GAIN, short pulses of both, AVDD drops and resets |

The bench prints each failure, then `checks` and `failures`, and ends with an error and no figure if no check was made or a watchdog of 40,000 cycles runs out. Every transition of the model must be taken at least once, every GAIN code must be latched at least once, and a GAIN change must hold OFF at least once. The reset test (benches/wb_seq_reset_tb.sv) holds RST_N low from time zero with EN and GAIN unknown, BIAS_OK undriven and the clock unknown for 300 ns, and counts in `unknown_outputs` every sample of BIAS_EN, CLAMP, READY or GAIN_SEL that is not 0 or 1, during the reset and on each of 300 cycles after it.

### 5.2 Flow

flow/flow.sh takes wb_seq through the stock ORFS flow on sky130hd into a build folder, checks the routed database with the detailed router's DRC, and times the final database with its extracted parasitics in one OpenROAD session for each corner. The flow repairs both corners at once with a hold margin of 0.1 ns. The constraints in flow/wb_seq.sdc are listed in the following table.

| Item | Value |
|---|---|
| CLK | 1000 ns, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| EN, BIAS_OK, GAIN | asynchronous, at most 10 ns to the first synchroniser stage, no hold check |
| RST_N | released in step with CLK, input delay 0 to 200 ns (recovery and removal) |
| outputs | output delay 0 to 200 ns, 10 fF load |
| inputs | driven by sky130_fd_sc_hd__buf_2 |
| derate | 0.95 early and 1.05 late, on cells and nets |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| die | 60 um by 60 um, holding 85 cells after synthesis, 20 of them flops (make flow of 2026-12-25 on the sequencer with GAIN) |

## 6 Repository

The folders are cells/ (SPICE subcircuits and the generated sizes), rtl/ (SystemVerilog), benches/ (ngspice decks and the sequencer's SystemVerilog benches), flow/ (ORFS configuration, constraints and script of the sequencer), sizing/ (gm/ID sweeps and sizing), layout/ (the gdstk scripts of the blocks and the macro, the LEF writer and its committed output, and the script of the pictures), model/ (the Verilog-A model of the channel, its parameter extraction and records), signoff/ (configurations, locked limits copy, pending list), doc/ (datasheet and its typical curves, design review, design failure notes, crossings and the layout pictures; doc/plots/ holds the script of the typical curves and doc/attempts/ the records of the attempts that the out-of-reach rows name) and tests/ (unit tests, cases/, faults/).
