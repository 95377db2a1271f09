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
source, written by `make datasheet` from a sign-off run and the model's
records. The table below repeats the worst figure of each row of the
specification and of the project's own rows. Every figure comes from the
clean-clone CI run of commit 715d560 (2026-12-22, `make check`), SIGNOFF
PASS for `siapush` with 31 of 31 spec items and 4 of 4 planted faults, and
for `vco_core`. The core (pair, varactors, bank, tail with its reference
filter) is drawn and every whole-circuit figure is taken with its extracted
netlist, marked extracted. The detector, comparator, buffer and control leaf
stay schematics with estimated wire loads.

| Row | Specification | Figure | Corners | View | Status |
|---|---|---|---|---|---|
| band_low | lowest 2f0 at most 26.5 GHz | 24.39 GHz (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| band_high | highest 2f0 at least 28.5 GHz | 29.65 GHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| band_overlap | adjacent codes overlap by at least 1 MHz | 847 MHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| oscillation | 16 of 16 code and VTUNE end points oscillate | 16 | tt, slow_cold, fast_hot | extracted | met |
| pout | 2f0 power at least -10 dBm | -6.28 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| pout_stretch | 2f0 power at least -7 dBm (stretch) | -6.28 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met at the corners; see `doc/crossings.rst` for the crossings |
| collector_peak | collector peak at most 1.5 V | 1.120 V (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| power | normal-mode power at most 30 mW | 19.83 mW | tt | extracted | met |
| power_test_mode | test-mode power at most 30 mW | 18.99 mW | tt | extracted | met |
| selftest | 8 pass bits agree with amplitude against threshold | 8 | tt | extracted | met |
| decision_margin | smallest margin at the comparator less the decision budget at least 0 | 30.5 mV | tt | extracted | met |
| rejection | f0 rejection at least 25 dBc, worst of 20 samples | 41.92 dBc (sample 13) | tt | extracted | met |
| detector | reading error at most 30 mV, worst of 20 samples | 19.79 mV (sample 20) | tt | schematic | met |
| comparator_offset | comparator input offset, 3 sigma of 20 samples, within 9 mV | -8.53 to +6.20 mV | tt | schematic | met |
| decide | 8 decisions through the SR latch at both ends of the VPK range | 8 | tt, slow_cold, fast_hot | schematic | met |
| startup | 90% amplitude within 5 ns of EN | 2.39 ns | slow_cold | extracted | met |
| bias_stability | envelope ripple at most 5% | 0.149% (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| model_frequency | model 2f0 within 1% of the transistors at the eight codes, VTUNE 0.6 V | 0.584% (code 0) | tt | model against extracted | met |
| model_offset | model E within 30 mV of the transistors' at the eight codes | 19.8 mV (code 7) | tt | model against extracted | met |
| model_overlap | model overlap of adjacent codes at least 1 MHz | 1131 MHz | tt | model | met |
| phase_noise | -92 dBc/Hz at 1 MHz (stretch), Leeson estimate | -95.37 dBc/Hz (code 3) | tt | extracted | met |
| phase_noise_goal | -95 dBc/Hz at 1 MHz (project row) | -95.37 dBc/Hz (code 3) | tt | extracted | met |
| pushing | f0 pushing by the tail at most 35 MHz/mA (stretch) | -82.3 MHz/mA (code 3) | tt | extracted | missed, gates nothing |
| tail_leakage | tail moved by the filter capacitor's leakage at most 2% (project row) | 1.35% (fast_hot) | tt, slow_cold, fast_hot | schematic tail bench | met |
| segment_switch | drop across a segment's drain switch at most 20 mV (project row) | 13.45 mV (fast_hot) | tt, slow_cold, fast_hot | schematic tail bench | met |
| sequencer_bench, sequencer_reset | no failed check, no unknown output | 0, 0 | | RTL | met |
| sequencer_route | no violation after detailed routing | 0 | | routed | met |
| sequencer setup, hold | no negative slack at slow and fast, 50 MHz, 5% derate | setup 7.124 and 7.492 ns, hold 0.363 and 0.094 ns | slow, fast | routed | met |
| sequencer_gate_bench, sequencer_gate_reset | testbench on the routed netlist | 0, 0 | | routed | met |
| core startup | core bench t90 at most 5 ns (`signoff/vco_core.toml`) | 2.21 ns (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| DRC, LVS | drawn core clean and matched | 0 errors, 50 devices and 18 ports match, 22,656 um2 | | layout | met |

The tune, startup, buffer, decide and comparator benches at the crossings of
the specification's ranges and at ff, 1.32 V, -40 C with wcs passives are
tabled in `doc/crossings.rst`.

The tune bench at tt gives the following figures at each code and VTUNE end
(same run). Current is the whole macro's supply current in normal mode.

| Code | VTUNE (V) | 2f0 (GHz) | Drain peak (V) | Gate-to-drain ratio | Pout (dBm) | f0 rejection (dB) | Current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0.10 | 27.203 | 0.788 | 1.714 | -1.62 | 48.4 | 14.54 |
| 0 | 1.10 | 29.782 | 1.004 | 1.522 | 0.61 | 50.9 | 15.34 |
| 1 | 0.10 | 26.775 | 0.819 | 1.624 | -1.20 | 53.2 | 15.42 |
| 1 | 1.10 | 29.103 | 1.027 | 1.437 | 0.14 | 53.3 | 15.48 |
| 2 | 0.10 | 26.282 | 0.842 | 1.539 | -0.91 | 57.2 | 15.63 |
| 2 | 1.10 | 28.385 | 1.047 | 1.359 | -0.46 | 56.6 | 15.59 |
| 3 | 0.10 | 25.810 | 0.864 | 1.467 | -0.26 | 62.9 | 15.92 |
| 3 | 1.10 | 27.734 | 1.070 | 1.299 | -1.03 | 58.3 | 15.74 |
| 4 | 0.10 | 25.260 | 0.862 | 1.401 | -0.36 | 59.3 | 15.98 |
| 4 | 1.10 | 27.090 | 1.056 | 1.242 | -2.40 | 59.7 | 15.72 |
| 5 | 0.10 | 24.803 | 0.904 | 1.346 | 0.21 | 77.2 | 16.27 |
| 5 | 1.10 | 26.514 | 1.076 | 1.198 | -3.38 | 69.9 | 15.85 |
| 6 | 0.10 | 24.354 | 0.927 | 1.302 | -0.02 | 71.6 | 16.41 |
| 6 | 1.10 | 25.946 | 1.070 | 1.158 | -4.00 | 79.9 | 15.99 |
| 7 | 0.10 | 23.945 | 0.953 | 1.263 | -0.41 | 72.3 | 16.52 |
| 7 | 1.10 | 25.411 | 1.063 | 1.123 | -4.44 | 72.3 | 16.15 |

The test mode reads the tank amplitude as A = G (V(AMPP) - V(AMPN)) + A0 -
E(code), with G = 3.176, A0 = 0.1435 V and E(code) published for VTUNE held
at 0.6 V by the host. E for each code, with its spread over process at the
test temperature from the model, is tabled in the datasheet. In the selftest
run at tt (same run), with VTH forced from the model's published E, every
bit matched the drain peak against its threshold, with the smallest margin
142.0 mV at the comparator (code 7) against a decision budget of 111.5 mV.

The model (`model/`, design notes 7) solves the lower root of the coupled
two-tank equation with the varactor and gate capacitances averaged over the
large-signal swing, and takes every parameter from block benches run at the
same corner. In its bench against the transistors it then drives the core in
the mode that it solved, with the macro's transformer and supply network and
the common modes left to the circuit, and solves again with the core's
large-signal change (design notes 7.11); its records and its overlap row stay
quasi-static.

The phase-noise figure is a Leeson estimate from .noise parameters and each
code's own pushing (loaded Q 14.8, noise factor 4.38, 1.42 dBm in the tank at
code 3, figure of merit -171.1 dBc/Hz). The reference and IREF now lie at
-127.5 dBc/Hz behind the RC filter (corner below 30 kHz), the filter resistor
at -104.9 dBc/Hz, and the pair's own noise at -96.7 dBc/Hz sets the tail part
(design notes 10). An IREF noise density of 102 pA/rtHz at 1 MHz would cost
1 dB. The tail settles to 1% in 71 us from power-up and 30 us from an IREF
step at tt (122 and 45 us at slow_cold).

The transformer's coupling factor stays at k = 0.538 (`make ksweep`, design
notes 5.2).

## 3. Use

The commands below run from the project root.

| Command | What it does |
|---|---|
| `make build` | netlists the leaves, builds the sequencer for d_cosim, draws the core in Magic and extracts it with its fingers merged |
| `make sim` | the whole VCO at typical with the core extracted: 2f0, output power and supply current at each code and VTUNE end (the tune bench at tt, about 105,000 steps) |
| `make model CODE=3 VTUNE=0.4 [CORNER=slow_cold]` | the model's 2f0, amplitude, f0 rejection and detector offset at one point, from block benches run at that corner (about a minute) |
| `make check` | what CI runs: the pytest tests, then `signoff run` of every configuration in `signoff/`, the steps, peak memory and time of every run with the step budget, and `signoff/pending` |
| `make -j5 datasheet` | the model's records at five corners side by side (the largest ngspice run of a corner held 30.8 MB at tt, design notes 7.10), then `doc/datasheet.rst` and its plots from the last sign-off run in `build/signoff/` |
| `make flow` | the sequencer through the stock OpenROAD flow alone, about 2 minutes |
| `make model-records` | the model's tuning curves and offsets at tt, slow_cold, fast_hot, ss_27 and ff_27 (outside CI) |
| `make model-ends` | the model bench, with its drive runs, at both VTUNE ends, tt (outside CI) |
| `make layout-png` | the picture of the drawn core, `doc/vco_core_layout.png` |
| `make crossings` | the tune, startup, buffer, decide and comparator benches once at the crossings, tabled in `doc/crossings.rst` (outside CI) |
| `make ksweep` | the coupling factor sweep of the design notes (5.2), outside CI |
| `make buffer-crossings` | the buffer block bench at the locked corners and the crossings, outside CI |
| `make selfheat` | the tune bench at tt with HBT self-heating on, outside CI |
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

The core (pair, varactors, bank, tail mirror with its segments and drain
switches, and the reference filter) is drawn in Magic by
`layout/vco_core.tcl` and checked by `signoff run signoff/vco_core.toml` (DRC,
LVS, extraction and the core bench). Every whole-circuit bench of
`signoff/siapush.toml` runs the core's extracted netlist
(`build/extracted/vco_core_merged.spice`), in which the fingers of each device
are merged into one instance with m set, so that the benches run at the
schematic's pace (design notes 3.7). The bias dividers, decoupling, enable
gates and bank drivers form the leaf `core_control`, which stays a schematic.

The planted faults are given in the following table. Each is a patch that
sign-off applies to a copy, and each was caught in the clean-clone CI run of
2026-12-22 (the core faults in `signoff/vco_core.toml`).

| Patch | Slip | Caught by |
|---|---|---|
| `en_mirror_gate.patch` | disable pull-down wired to IREF instead of the cascode gate | startup row |
| `filter_cap_open.patch` | filter capacitor CF left off the mirror gate | phase_noise_goal row |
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
memory, fails the report. The following table gives the steps, peak memory
and time of the clean-clone run of `.ci/run` on commit 715d560, 2026-12-22
(8 cores, with the model's records and other runs outside CI on the machine
at the same time).

| Bench | Runs | Steps a run | Weight | Peak memory (MB) | Wall time a run |
|---|---|---|---|---|---|
| tune | 3 corners | 99,879 to 103,210 | 1 | 148 to 150 | 24.8 to 27.2 min |
| selftest | tt | 340,537 | 1 | 174 | 47.8 min |
| model | tt | 175,588 | 1 | 133 | 13.9 min |
| reject | 20 samples at tt | 17,606 to 17,765 | 1 | 112 | 3.2 to 5.3 min |
| startup | 3 corners | 26,425 to 27,249 | 1 | 112 | 2.9 to 3.3 min |
| en_mirror_gate fault | startup at slow_cold | 26,011 | 1 | 112 | 1.7 min |
| pnoise, and the filter_cap_open fault | tt | 70,006 and 69,979 | 0.850 | 43 | 6.0 and 5.5 min |
| detector | 20 samples at tt | 39,667 to 39,740 | 0.315 | 37 | 1.2 to 2.8 min |
| decide | 3 corners | 37,880 to 37,962 | 0.629 | 30 | 1.9 to 2.2 min |
| tail | 3 corners | 855 to 860 | 0.601 | 27 | 3 s |
| core (vco_core.toml) | 3 corners | 17,225 to 18,010 | 0.460 | 27 to 28 | 1.0 to 1.2 min |
| model_blocks, and its fault | tt | AC and DC only | | 28 | 0.6 min |
| sequencer_flow | 1 | OpenROAD, Icarus | | 598 | 2.2 min |
| sequencer_bench, and its fault | 1 | Icarus | | 13 | seconds |

The weighted sum is 1,747,987 steps against the 1.8 million of the budget, and
the longest run is the selftest with 340,537 against 550,000. On two cores at
190 steps a second the run would take 77.3 minutes, against the budget's 100.
The largest run held 598 MB (the sequencer's flow), against 2 GB. The whole
`.ci/run` took 57 minutes, against the 30 minutes that CI aims at, because the
selftest alone takes 48 minutes when other runs share the machine (design
notes 2.12). The verdicts were SIGNOFF PASS for `siapush` (31 of 31 spec
items, 4 of 4 planted faults) and for `vco_core`.

## 7. Open items

Every item that is not met stands in `signoff/pending` with its figure and
reason, and CI prints that list. No binding row of the specification is open
at the locked corners. The stretch rows are missed in two places: the
pushing by the tail current is -53.9 to -82.3 MHz/mA against 35 MHz/mA after
three recorded attempts, and the output power at the crossings falls to
-8.37 dBm (slow_hot) against the stretch -7 dBm. At the crossing of fast
transistors, 1.32 V and -40 C the thin-oxide peak reaches 1.512 V against the
kit's 1.5 V rating, because the quiet tail keeps its current when cold
(design notes 10.11). The model's records and overlap stay quasi-static and
run low in amplitude away from the test VTUNE, and CI takes longer than the
30 minutes that it aims at.
