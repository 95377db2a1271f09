# siapush

siapush is a 26.5 to 28.5 GHz push-push LC VCO hard macro on IHP SG13G2 at
1.2 V, for the clock synthesizer of an optical-link transceiver. A
cross-coupled sg13_lv NMOS pair oscillates at f0 = 13.25 to 14.25 GHz in a
transformer-coupled tank, and the second harmonic is taken from the pair's
common-source node into an npn13G2 common-emitter buffer that drives 50 ohm.
A 3-bit cap_cmim bank selects one of eight bands and MOS varactors on the gates
tune within a band. A production tester cannot see 28 GHz, so the macro has a
test mode: a replica-compensated peak detector reports the tank amplitude as a
DC level, a StrongARM comparator compares it with a forced threshold, and a
sequencer latches one pass bit per band code.

## 1. Block diagram

The blocks and their signals are shown below.

```
 IREF ──► reference ──► RC filter ──► tail mirror, segments ──┐                          VDD
 EN  ───►  (cascode gate, filtered bias)                      │                           │
                                                             CS ──┤cmim├──► buffer ──► choke + cmim ──► RFOUT (50 ohm)
            ┌──── pair ──────────────────────────────────────┘
  primary   │  DP/DN ◄── bank[2:0] ◄── CODE ◄── sequencer ◄── CLK, RST_N, TEST, BAND[2:0]
  (L1, VDD) │                                       ▲   │
  secondary │  GP/GN ◄── varactors ◄── VTUNE        │   └──► PASS[7:0], DONE
  (L2, VDD) │                                      CMP
            └── DP/DN ──► peak detector ──► VPK ──► StrongARM ◄── VTH
                                  └──► AMPP, AMPN (test pins)
```

## 2. Results

The datasheet, `doc/datasheet.rst`, gives every figure of the macro with its
source, written by `make datasheet` from the last sign-off run and the
model's records. The table below repeats the worst figure of each row of the
specification and of the project's own rows. Every figure comes from the
release run of 2026-12-21 (`signoff run signoff/siapush.toml --release` on
commit 58a979b, SIGNOFF PASS with 28 of 28 spec items and 3 of 3 planted
faults), whose figures are the same as those of the clean-clone CI run of the
same commit. The core (pair, varactors, bank and tail) is drawn and every
whole-circuit figure is taken with its extracted netlist, marked extracted.
The detector, comparator, buffer and control leaf stay schematics with
estimated wire loads.

| Row | Specification | Figure | Corners | View | Status |
|---|---|---|---|---|---|
| band_low | lowest 2f0 at most 26.5 GHz | 24.46 GHz (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| band_high | highest 2f0 at least 28.5 GHz | 29.73 GHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| band_overlap | adjacent codes overlap by at least 1 MHz | 846 MHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| oscillation | 16 of 16 code and VTUNE end points oscillate | 16 | tt, slow_cold, fast_hot | extracted | met |
| pout | 2f0 power at least -10 dBm | -5.95 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| pout_stretch | 2f0 power at least -7 dBm (stretch) | -5.95 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met at the corners, missed at the crossings (-8.30 dBm at slow_hot) |
| collector_peak | collector peak at most 1.5 V | 1.198 V (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| power | normal-mode power at most 30 mW | 16.76 mW | tt | extracted | met |
| power_test_mode | test-mode power at most 30 mW | 16.55 mW | tt | extracted | met |
| selftest | 8 pass bits agree with amplitude against threshold | 8 | tt | extracted | met |
| decision_margin | smallest margin at the comparator less the decision budget at least 0 | 47.2 mV (37.3 mV with the model's E, design notes 4.14) | tt | extracted | met |
| rejection | f0 rejection at least 25 dBc, worst of 20 samples | 41.62 dBc (sample 19) | tt | extracted | met |
| detector | reading error at most 30 mV, worst of 20 samples | 19.79 mV (sample 20) | tt | schematic | met |
| comparator_offset | comparator input offset, 3 sigma of 20 samples, within 9 mV | -8.53 to +6.20 mV | tt | schematic | met |
| decide | 8 decisions through the SR latch at both ends of the VPK range | 8 | tt, slow_cold, fast_hot | schematic | met |
| startup | 90% amplitude within 5 ns of EN | 2.82 ns | slow_cold | extracted | met |
| bias_stability | envelope ripple at most 5% | 0.71% (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| model_frequency | model 2f0 within 1% of the transistors at the eight codes, VTUNE 0.6 V | 0.584% (code 0) | tt | model against extracted | met |
| model_offset | model E within 30 mV of the transistors' at the eight codes | 15.3 mV (code 7) | tt | model against extracted | met |
| model_overlap | model overlap of adjacent codes at least 1 MHz | 1135 MHz | tt | model | met |
| phase_noise | -92 dBc/Hz at 1 MHz (stretch), Leeson estimate | -78.3 dBc/Hz (estimate) | tt | extracted | missed, gates nothing |
| sequencer_bench, sequencer_reset | no failed check, no unknown output | 0, 0 | | RTL | met |
| sequencer_route | no violation after detailed routing | 0 | | routed | met |
| sequencer setup, hold | no negative slack at slow and fast, 50 MHz, 5% derate | setup 7.124 and 7.492 ns, hold 0.363 and 0.094 ns | slow, fast | routed | met |
| sequencer_gate_bench, sequencer_gate_reset | testbench on the routed netlist | 0, 0 | | routed | met |
| core startup | core bench t90 at most 5 ns (`signoff/vco_core.toml`) | 2.46 ns (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| DRC, LVS | drawn core clean and matched | 0 errors, match, 17,173 um2 | | layout | met |

The tune, startup, buffer, decide and comparator benches at the five
crossings of the specification's ranges and at ff, 1.32 V, -40 C with wcs
passives are tabled in `doc/crossings.rst` (signoff sim, core extracted,
2026-12-21). There the band keeps at least 2% beyond both ends, the output
at least -8.30 dBm (slow_hot), the thin-oxide peak at most 1.486 V and the
start-up at most 3.94 ns.

The tune bench at tt gives the following figures at each code and VTUNE end.
Current is the whole macro's supply current in normal mode.

| Code | VTUNE (V) | 2f0 (GHz) | Drain peak (V) | Gate-to-drain ratio | Pout (dBm) | f0 rejection (dB) | Current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0.10 | 27.247 | 0.796 | 1.714 | -1.36 | 49.6 | 13.52 |
| 0 | 1.10 | 29.821 | 1.000 | 1.521 | 0.57 | 50.1 | 13.86 |
| 1 | 0.10 | 26.820 | 0.793 | 1.631 | -1.53 | 53.0 | 13.32 |
| 1 | 1.10 | 29.171 | 1.005 | 1.437 | -0.22 | 52.9 | 13.50 |
| 2 | 0.10 | 26.342 | 0.776 | 1.556 | -2.06 | 58.5 | 12.59 |
| 2 | 1.10 | 28.503 | 0.997 | 1.363 | -1.22 | 58.7 | 12.97 |
| 3 | 0.10 | 25.873 | 0.817 | 1.479 | -0.94 | 63.2 | 13.46 |
| 3 | 1.10 | 27.835 | 1.030 | 1.302 | -1.36 | 57.2 | 13.50 |
| 4 | 0.10 | 25.347 | 0.786 | 1.418 | -1.65 | 58.3 | 12.75 |
| 4 | 1.10 | 27.214 | 0.990 | 1.246 | -2.47 | 71.0 | 12.96 |
| 5 | 0.10 | 24.892 | 0.839 | 1.360 | -0.67 | 78.1 | 13.57 |
| 5 | 1.10 | 26.622 | 1.016 | 1.201 | -3.09 | 71.4 | 13.35 |
| 6 | 0.10 | 24.455 | 0.838 | 1.315 | -1.02 | 74.9 | 13.35 |
| 6 | 1.10 | 26.061 | 0.988 | 1.161 | -3.39 | 76.0 | 13.20 |
| 7 | 0.10 | 24.035 | 0.881 | 1.273 | -0.95 | 71.4 | 13.96 |
| 7 | 1.10 | 25.509 | 0.993 | 1.125 | -3.71 | 69.7 | 13.68 |

The test mode reads the tank amplitude as A = G (V(AMPP) - V(AMPN)) + A0 -
E(code), with G = 3.176, A0 = 0.1435 V and E(code) published for VTUNE held
at 0.6 V by the host. E for each code, with its spread over process at the
test temperature from the model, is tabled in the datasheet. In the selftest
run at tt every bit matched the drain peak against its threshold, with the
smallest margin 158.8 mV at the comparator against a decision budget of
111.6 mV. The selftest now forces VTH with the model's published E, and a
signoff sim run of it after the release run gave 8 correct bits with the
smallest margin 146.9 mV against 109.6 mV (design notes 4.14).

The model (`model/`, design notes 7) solves the lower root of the coupled
two-tank equation with the varactor and gate capacitances averaged over the
large-signal swing, and takes every parameter from block benches run at the
same corner. At VTUNE 0.1 and 1.1 V it errs by up to 1.35% and 0.41%
(`make model-ends`, outside CI), because its drain amplitude runs low there.

The phase-noise figure is a Leeson estimate from .noise parameters (loaded
Q 11.2, noise factor 3.6, 2.64 dBm in the tank at code 7). The tail's
flicker noise sets it through the frequency pushing of -76.9 MHz/mA, and the
white part alone gives -106.8 dBc/Hz (design notes 9).

The transformer's coupling factor stays at k = 0.538 (`make ksweep`, design
notes 5.2).

## 3. Use

The commands below run from the project root.

| Command | What it does |
|---|---|
| `make build` | netlists the leaves, builds the sequencer for d_cosim, draws the core in Magic and extracts it with its fingers merged |
| `make sim` | the whole VCO at typical with the core extracted: 2f0, output power and supply current at each code and VTUNE end (the tune bench at tt, about 162,000 steps) |
| `make model CODE=3 VTUNE=0.4 [CORNER=slow_cold]` | the model's 2f0, amplitude, f0 rejection and detector offset at one point, from block benches run at that corner (about a minute) |
| `make check` | what CI runs: the pytest tests, then `signoff run` of every configuration in `signoff/`, the steps, peak memory and time of every run with the step budget, and `signoff/pending` |
| `make -j5 datasheet` | the model's records at five corners side by side (the largest ngspice run of a corner held 30.8 MB at tt, design notes 7.10), then `doc/datasheet.rst` and its plots from the last sign-off run in `build/signoff/` |
| `make flow` | the sequencer through the stock OpenROAD flow alone, about 2 minutes |
| `make model-records` | the model's tuning curves and offsets at tt, slow_cold, fast_hot, ss_27 and ff_27 (outside CI) |
| `make model-ends` | the model bench at both VTUNE ends, tt (outside CI) |
| `make layout-png` | the picture of the drawn core, `doc/vco_core_layout.png` |
| `make crossings` | the tune, startup, buffer, decide and comparator benches once at the crossings, tabled in `doc/crossings.rst` (outside CI) |
| `make ksweep` | the coupling factor sweep of the design notes (5.2), outside CI |
| `make buffer-crossings` | the buffer block bench at the locked corners and the crossings, outside CI |
| `make selfheat` | the tune bench at tt with HBT self-heating on, outside CI |
| `make code-step` | code 7 held against codes 0 and 6 stepped to 7, f0 once settled, tt (outside CI) |
| `make modulation` | the tail current modulated at 100 MHz against the static pushing of code 3, tt (outside CI) |
| `make pnoise-corners` | the phase-noise estimate at slow_cold and fast_hot (outside CI) |
| `make code-step` | the tune bench at tt beside the same deck with BAND held at 7 from the operating point, and the f0 shift of the code steps at the code-7 points, outside CI |
| `make modulation` | the pushing of code 3 at 100 MHz, demodulated from the drains, against the pnoise bench's static pushing, tt, outside CI |
| `make pnoise-corners` | the pnoise bench at slow_cold and fast_hot, outside CI |

`.ci/run` installs what the checks use and calls `make check`.

## 4. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of the project. It judges every row of the
specification from the project's benches, and DRC, LVS and extraction of the
drawn core. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The other tools are ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog
13, Magic, netgen, KLayout (with its Python module), OpenROAD and Yosys with
the stock OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with NumPy, pytest
and matplotlib, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5. Repository

The files are arranged as in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (vco_core, core_control, buffer, peak_detector, strongarm), xschemrc |
| `spice/` | transformer, choke, base coil and the top level with wire loads |
| `layout/` | the Magic script that draws the core, the GDS fix-up for the kit's resistor layer, the extraction settings, the finger merge and the picture script |
| `rtl/` | the sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus testbench |
| `flow/` | the sequencer's stock OpenROAD flow script, its design settings, SDC and report reader |
| `model/` | the behavioural model, its block-bench runner and command line |
| `benches/` | ngspice decks of the sign-off benches, their post-processing scripts, block benches, the datasheet generator and the configurations of runs outside CI |
| `signoff/` | `siapush.toml` (whole circuit, kind models), `vco_core.toml` (drawn core, kind analog), the copies of the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted-bug patches |
| `doc/` | datasheet and its plots, design review table, design notes, crossing tables and the layout picture |

The core (pair, varactors, bank and tail mirror) is drawn in Magic by
`layout/vco_core.tcl` and checked by `signoff run signoff/vco_core.toml` (DRC,
LVS, extraction and the core bench). Every whole-circuit bench of
`signoff/siapush.toml` runs the core's extracted netlist
(`build/extracted/vco_core_merged.spice`), in which the fingers of each device
are merged into one instance with m set, so that the benches run at the
schematic's pace (design notes 3.7). The bias dividers, decoupling, enable
gates and bank drivers form the leaf `core_control`, which stays a schematic.

The planted faults are given in the following table. Each is a patch that
sign-off applies to a copy, and each was caught in the runs of 2026-12-21.

| Patch | Slip | Caught by |
|---|---|---|
| `en_mirror_gate.patch` | pull-down of the mirror gate disabled | startup row |
| `coupling_cap_side.patch` | varactor coupling capacitors drawn and netlisted at a 12 um side | model_overlap row |
| `bank_on_dp.patch` | N-side bank capacitors strapped to DP in the layout | LVS of the core |
| `pass_from_first_stage.patch` | pass bit taken from the synchroniser's first stage | sequencer_bench row |

## 6. Run time

CI prints the transient steps, peak memory and wall time of every run, with a
block bench's steps counted by its device count against the whole circuit's
and a command bench's printed steps counted as whole-circuit steps
(`benches/run_times.py`). A deck's peak memory is ngspice's own figure from
`rusage space`, and a command bench prints `peak_memory_mb`, the largest of
the runs that it started. A run over 2 GB, or one whose log prints no peak
memory, fails the report. The following table gives the steps and time of
the clean-clone run of `.ci/run` on commit 58a979b, 2026-12-21 (8 cores, with
the release run on the machine at the same time).

| Bench | Runs | Steps a run | Weight | Wall time a run |
|---|---|---|---|---|
| tune | 3 corners | 161,619 to 162,204 | 1 | 32 to 34 min |
| selftest | tt | 340,530 | 1 | 48.9 min |
| model | tt | 95,258 | 1 | 12.3 min |
| reject | 20 samples at tt | 16,252 to 17,879 | 1 | 3.3 to 4.2 min |
| startup | 3 corners | 26,376 to 27,048 | 1 | 4.3 to 4.9 min |
| en_mirror_gate fault | startup at slow_cold | 26,011 | 1 | 1.3 min |
| pnoise | tt | 23,277 | 0.836 | 3.4 min |
| detector | 20 samples at tt | 39,667 to 39,740 | 0.344 | 2.1 to 2.4 min |
| decide | 3 corners | 37,880 to 37,962 | 0.687 | 2.9 to 3.1 min |
| core (vco_core.toml) | 3 corners | 17,186 to 17,870 | 0.421 | 0.7 to 0.8 min |
| model_blocks, and its fault | tt | AC and DC only | | 3.9 and 2.7 min |
| sequencer_flow | 1 | OpenROAD, Icarus | | 3.2 min |
| sequencer_bench, and its fault | 1 | Icarus | | seconds |

The weighted sum is 1,772,281 steps against the 1.8 million of the budget, and
the longest run is the selftest with 340,530 against 550,000. On two cores at
190 steps a second the run would take 78.3 minutes, against the budget's 100.
The whole `.ci/run` took 54 minutes, against the 30 minutes that CI aims at,
because the selftest alone takes 49 minutes when two sign-off runs share the
machine (design notes 2.12). The verdicts were SIGNOFF PASS for `siapush`
(28 of 28 spec items, 3 of 3 planted faults) and for `vco_core`.

## 7. Open items

Every item that is not met stands in `signoff/pending` with its figure and
reason, and CI prints that list. No row of the specification is open. The
stretch rows are missed in two places: the phase-noise estimate gives
-78.3 dBc/Hz against -92 dBc/Hz, set by the tail's flicker noise, and the
output power at the crossings falls to -8.30 dBm against the stretch -7 dBm.
The model's amplitude runs low away from the test VTUNE, and CI takes longer
than the 30 minutes that it aims at.
