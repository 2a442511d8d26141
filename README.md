# wickbridge

wickbridge is a microwatt front end for a resistive pressure or strain bridge, built as a hard macro on SKY130 with 1.8 V devices only. It amplifies the bridge difference by a fixed gain of 32, draws at most 24 uA from its analog supply, sleeps below 200 nA and is ready within 50 us of EN. A sensor hub wakes the channel, takes one reading at READY and powers it down again.

The amplifier works in current mode. Two buffer loops copy the bridge difference across a gain resistor Rg, PMOS copies of the two loop currents are subtracted by an NMOS mirror, and the difference flows through a second resistor Ro to the hub's 0.9 V reference. The gain is 2Ro/Rg, a ratio of one res_high_po unit, and CMRR rests on the matching of the two loops rather than on resistor matching. A small sequencer on the always-on supply releases the bias, holds the output clamp while the loops settle and then raises READY.

## 1 Block diagram

The signal path and the blocks are shown below.

```
 INP ──►(−)┌────────┐ GP  ┌─────────────────┐  I_B + i   copy ─────────────────────────► OUT ── Ro ── VREF
  A ───►(+)│ wb_ota ├────►│ MPA + cascode   │                                            │
           └────────┘  Cc │ node A          │                                            ├── wb_clamp ── VREF
                     ◄────┤   Rg (4 units)  │                                            └── 2 pF ADC
 INN ──►(−)┌────────┐ GN  │ node B          │  I_B − i   copy ──► MND ══► MNM sinks I_B − i from OUT
  B ───►(+)│ wb_ota ├────►│ MPB + cascode   │
           └────────┘     └─────────────────┘   cascoded sinks I_B on A and B

 wb_bias ──► VBN VCN VBP VCP, BIAS_OK          wb_seq (DVDD) ──► BIAS_EN, CLAMP through wb_lvlshift, READY ──► hub
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| wb_ota | folded-cascode OTA with an NMOS input pair in weak inversion |
| wb_core | both OTAs, main devices, copies, sinks, mirror, Rg, Ro, and the compensation of each loop (a cross-coupled Miller capacitor with Rz, and a capacitor to the OTA cascode source); drawn by layout/wb_core.py |
| wb_bias | beta-multiplier reference, start-up, power-down switches, bias and cascode lines, BIAS_OK |
| wb_lvlshift | DVDD to AVDD shifter for BIAS_EN and CLAMP |
| wb_lvlshift_ok | AVDD to DVDD shifter for BIAS_OK, reads low with AVDD at 0 V |
| wb_clamp | transmission gate from OUT to VREF |
| wb_analog | level above the analog cells |
| wb_channel | top level: wb_analog and the sequencer in d_cosim |
| wb_seq | rtl/wb_seq.sv, wake-up sequencer (OFF, BIAS, SETTLE, READY) |

## 2 Results

The table below gives every row of the specification and of the project's own configuration. Each figure is the worst over the corners tt_027C_1v80, ss_000C_1v62, ff_085C_1v98, ss_000C_1v62_rc_low and ff_085C_1v98_rc_high (or the one corner that the row names), from the CI run of 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run` on a fresh clone, which ran `signoff run` on signoff/wb_core.toml, ending SIGNOFF PASS, and on signoff/wickbridge.toml, ending SIGNOFF OPEN; the figures are in build/signoff/wickbridge/spec/values.csv). In the Source column, "extracted" means that the bench simulated the capacitance-only extraction of the drawn wb_core, with wb_bias, the shifters and the clamp from their schematics with estimated wire loads.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| supply_current | at most 24 uA | 23.32 uA | tt_027C_1v80 | extracted | met |
| powerdown_current | at most 200 nA | 3.07 nA | ff_085C_1v98 | extracted | met |
| wake_time | at most 50 us | 47.85 us | ss_000C_1v62 | extracted | met |
| gain (3 sigma of 20 samples) | 31.04 to 32.96 V/V | 31.51 V/V | ss_000C_1v62_rc_low | extracted | met |
| cmrr (20 samples) | at least 70 dB | 83.9 dB | ff_085C_1v98 | extracted | met |
| noise | at most 5 uVrms | 4.93 uVrms | ff_085C_1v98_rc_high | extracted | met |
| phase_margin_p | at least 60 deg | 77.6 deg | ss_000C_1v62_rc_low | extracted | met |
| phase_margin_n | at least 60 deg | 92.0 deg | ss_000C_1v62_rc_low | extracted | met |
| phase_margin_cm | at least 60 deg | 64.4 deg | ss_000C_1v62_rc_low | extracted | met |
| phase_margin_dm | at least 60 deg | 86.8 deg | ss_000C_1v62_rc_low | extracted | met |
| cmrr_stretch | at least 90 dB | 83.9 dB | ff_085C_1v98 | extracted | missed (stretch) |
| noise_stretch | at most 3 uVrms | 4.93 uVrms | ff_085C_1v98_rc_high | extracted | missed (stretch) |
| function_typical | 31.04 to 32.96 V/V | 31.96 V/V | tt_027C_1v80 | extracted | met |
| function | 31.04 to 32.96 V/V | 31.81 V/V | ss_000C_1v62_rc_low | extracted | met |
| bias_startup_enable | at least 0.1 uA | 0.396 uA | ss_000C_1v62 | extracted | met |
| bias_startup_ramp | at least 0.1 uA | 0.395 uA | ss_000C_1v62 | extracted | met |
| model_gain | -2 to 2 % | | | model | pending, not built |
| logic_bench, logic_reset | 0 | | | logic | pending, not built |
| flow_drc, flow_setup_*, flow_hold_* | 0, at least 0 ns | | | flow | pending, not built |
| cm_step (project) | at most 3.2 mV | 27.8 mV | ss_000C_1v62 | extracted | missed |
| cm_recover (project) | at most 10 us | 14.5 us | ss_000C_1v62 | extracted | missed |
| ready_time (project) | at most 50 us | 49.26 us | ss_000C_1v62 | extracted | met |
| ready_settled (project) | at most 0.5 % | 0.47 % | ff_085C_1v98_rc_high | extracted | met |
| reading_hold (project) | at least 0.5 us | 1.00 us | tt_027C_1v80 | extracted | met |
| bias_at_release (project) | at most 1 % | 0.005 % | ff_085C_1v98_rc_high | extracted | met |
| ramp_ready_valid (project) | at most 0.5 % | 0.86 % | ff_085C_1v98_rc_high | extracted | missed |
| ramp_dropout (project) | at most 5 us | 3.89 us | ss_000C_1v62 | extracted | met |
| ok_unpowered (project) | at most 0.1 V | 0.009 V | ff_085C_1v98 | schematic | met |
| full_scale_fit (project, 20 samples) | at most 1 % | 1.18 % | ss_000C_1v62_rc_low | extracted | missed in 1 of 100 samples |
| core_gain (wb_core.toml) | 31.04 to 32.96 V/V | 31.82 V/V | ss_000C_1v62 | extracted | met |

The input-referred offset is left untrimmed and has no limit. Over the 20 mismatch samples of the gain bench at each corner, its mean lies between 35 and 51 uV, its standard deviation between 318 and 399 uV, and the worst sample of all 100 is -956 uV (rows offset, offset_mean and offset_sigma, printed as stretch rows with no bound).

The drawn core (layout/wb_core.py; the picture doc/wb_core_layout.png is made from it by `$PYTHON_EXE layout/plot.py`) measures 212.1 um by 321.4 um, an area of 68,160 um2 by the LVS figure, with 7.5 pF of extracted wiring capacitance. It passes the kit's KLayout DRC deck, Magic's full rules and netgen LVS under `signoff run signoff/wb_core.toml`.

Every missed row and every part not built yet stands in signoff/pending with its reason. The design review and its cases are in doc/design_review.rst, the design failures met on the way in doc/design_failures.rst, and the runs at the crossings between corners in doc/crossings.rst.

## 3 Pins

The macro pins are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply and ground |
| DVDD | supply | 1.62 to 1.98 V | always-on supply of the sequencer and shifter inputs |
| INP, INN | input | analog | bridge outputs, 0.9 V common mode, ±10 mV full scale |
| VREF | input | analog | 0.9 V reference of the ADC, up to 2.2 uA in operation and 6 uA clamped |
| OUT | output | analog | VREF ± 0.32 V at full scale into 2 pF |
| EN | input | DVDD | wakes the channel, asynchronous to CLK |
| CLK | input | DVDD | 1 MHz |
| RST_N | input | DVDD | always-on reset, active low |
| READY | output | DVDD | OUT is valid; the clamp engages one clock after READY falls, so OUT may be sampled on that edge |

## 4 Set-up and sign-off

The project needs ngspice 45, Icarus Verilog with ngspice's d_cosim library (ivlng), Magic, Netgen and KLayout, Python 3 with pytest and gdstk, the SKY130 kit under `$PDK_ROOT` and the `signoff` tool. `signoff` is the project's sign-off: it runs the benches at every corner, holds each figure to its limit, runs DRC, LVS and extraction on the drawn core and compares the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | Action |
|---|---|
| `make typ` | builds the gm/ID tables, the sizes, the sequencer and the core layout, and runs the whole channel at tt_027C_1v80 with the extracted core, printing its figures |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in signoff/; .ci/run calls it |

pytest and gdstk are installed with `python3 -m pip install pytest gdstk` if missing. The other targets are `make tables` (ngspice sweeps of nfet_01v8 and pfet_01v8), `make netlist` (sizing/size.py writes cells/wb_sizes.spice), `make rtl`, `make test`, `make layout` (layout/wb_core.py draws wb_core into build/gds/wb_core.gds, then `signoff run signoff/wb_core.toml` runs DRC, LVS, extraction and the core's own row) and `make crossings` (benches/crossings.sh runs the shortest benches once at the crossings between corners, outside CI; doc/crossings.rst gives the results). `make model` and `make flow` stop with an error until those parts are built.

## 5 Repository

The folders are cells/ (SPICE subcircuits and the generated sizes), rtl/ (SystemVerilog), benches/ (ngspice decks), sizing/ (gm/ID sweeps and sizing), layout/ (the gdstk script of the core and its picture), signoff/ (configurations, locked limits copy, pending list), doc/ (design review, design failure notes, crossings and the layout picture) and tests/ (unit tests, cases/, faults/).
