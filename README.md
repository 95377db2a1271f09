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
clean-clone CI run of commit 69bbe17 (2026-12-22, `make check`), SIGNOFF
PASS for `siapush` with 31 of 31 spec items and 4 of 4 planted faults, and
for `vco_core`. The core (pair, varactors, bank, tail with its reference
filter) is drawn and every whole-circuit figure is taken with its extracted
netlist, marked extracted. The detector, comparator, buffer and control leaf
stay schematics with estimated wire loads.

| Row | Specification | Figure | Corners | View | Status |
|---|---|---|---|---|---|
| band_low | lowest 2f0 at most 26.5 GHz | 24.40 GHz (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| band_high | highest 2f0 at least 28.5 GHz | 29.67 GHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| band_overlap | adjacent codes overlap by at least 1 MHz | 859 MHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| oscillation | 16 of 16 code and VTUNE end points oscillate | 16 | tt, slow_cold, fast_hot | extracted | met |
| pout | 2f0 power at least -10 dBm | -6.04 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| pout_stretch | 2f0 power at least -7 dBm (stretch) | -6.04 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met at the corners; see `doc/crossings.rst` for the crossings |
| collector_peak | collector peak at most 1.5 V | 1.118 V (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| power | normal-mode power at most 30 mW | 19.67 mW | tt | extracted | met |
| power_test_mode | test-mode power at most 30 mW | 18.87 mW | tt | extracted | met |
| selftest | 8 pass bits agree with amplitude against threshold | 8 | tt | extracted | met |
| decision_margin | smallest margin at the comparator less the decision budget at least 0 | 40.4 mV | tt | extracted | met |
| rejection | f0 rejection at least 25 dBc, worst of 20 samples | 41.82 dBc (sample 13), codes 0, 3 and 7, VTUNE = 0.6 V | tt | extracted | met |
| detector | reading error at most 30 mV, worst of 20 samples | 19.79 mV (sample 20) | tt | schematic | met |
| comparator_offset | comparator input offset, 3 sigma of 20 samples, within 9 mV | -8.53 to +6.20 mV | tt | schematic | met |
| decide | 8 decisions through the SR latch at both ends of the VPK range | 8 | tt, slow_cold, fast_hot | schematic | met |
| startup | 90% amplitude within 5 ns of EN | 2.39 ns | slow_cold | extracted | met |
| bias_stability | envelope ripple at most 5% | 0.159% (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| model_frequency | model 2f0 within 1% of the transistors at the eight codes, VTUNE 0.6 V | 0.599% (code 0) | tt | model against extracted | met |
| model_offset | model E within 30 mV of the transistors' at the eight codes | 18.8 mV (code 7) | tt | model against extracted | met |
| model_overlap | model overlap of adjacent codes at least 1 MHz | 1132 MHz | tt | model | met |
| phase_noise | -92 dBc/Hz at 1 MHz (stretch), Leeson estimate | -95.46 dBc/Hz (code 3) | tt | extracted | met |
| phase_noise_goal | -95 dBc/Hz at 1 MHz (project row) | -95.46 dBc/Hz (code 3) | tt | extracted | met |
| pushing | f0 pushing by the tail at most 35 MHz/mA (stretch) | -82.5 MHz/mA (code 3) | tt | extracted | missed, gates nothing |
| tail_leakage | tail moved by the filter capacitor's leakage at most 2% (project row) | 1.34% (fast_hot) | tt, slow_cold, fast_hot | schematic tail bench | met |
| segment_switch | drop across a segment's drain switch at most 20 mV (project row) | 12.26 mV (fast_hot) | tt, slow_cold, fast_hot | schematic tail bench | met |
| sequencer_bench, sequencer_reset | no failed check, no unknown output | 0, 0 | | RTL | met |
| sequencer_route | no violation after detailed routing | 0 | | routed | met |
| sequencer setup, hold | no negative slack at slow and fast, 50 MHz, 5% derate | setup 7.124 and 7.492 ns, hold 0.363 and 0.094 ns | slow, fast | routed | met |
| sequencer_gate_bench, sequencer_gate_reset | testbench on the routed netlist | 0, 0 | | routed | met |
| core startup | core bench t90 at most 5 ns (`signoff/vco_core.toml`) | 2.30 ns (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| DRC, LVS | drawn core clean and matched | 0 errors, 50 devices and 18 ports match, 22,656 um2 | | layout | met |

The tune, startup, buffer, decide and comparator benches at the crossings of
the specification's ranges and at ff, 1.32 V, -40 C with wcs passives are
tabled in `doc/crossings.rst`.

The tune bench at tt gives the following figures at each code and VTUNE end
(same run). Each point is taken 1 to 4 ns after VTUNE steps to it, before the
varactor bias has settled, so its figures are not settled values. Current is
the whole macro's supply current in normal mode.

| Code | VTUNE (V) | 2f0 (GHz) | Drain peak (V) | Gate-to-drain ratio | Pout (dBm) | f0 rejection (dB) | Current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0.10 | 27.203 | 0.780 | 1.716 | -1.70 | 48.6 | 14.45 |
| 0 | 1.10 | 29.797 | 0.996 | 1.523 | 0.45 | 50.9 | 15.24 |
| 1 | 0.10 | 26.776 | 0.810 | 1.626 | -1.32 | 53.5 | 15.32 |
| 1 | 1.10 | 29.119 | 1.018 | 1.437 | -0.02 | 53.2 | 15.37 |
| 2 | 0.10 | 26.286 | 0.833 | 1.541 | -1.04 | 58.6 | 15.53 |
| 2 | 1.10 | 28.402 | 1.038 | 1.360 | -0.61 | 58.1 | 15.49 |
| 3 | 0.10 | 25.816 | 0.854 | 1.469 | -0.40 | 63.5 | 15.80 |
| 3 | 1.10 | 27.751 | 1.059 | 1.300 | -1.13 | 58.9 | 15.64 |
| 4 | 0.10 | 25.267 | 0.852 | 1.403 | -0.49 | 57.2 | 15.87 |
| 4 | 1.10 | 27.102 | 1.044 | 1.242 | -2.38 | 59.9 | 15.63 |
| 5 | 0.10 | 24.810 | 0.892 | 1.348 | 0.10 | 76.6 | 16.15 |
| 5 | 1.10 | 26.525 | 1.062 | 1.198 | -3.27 | 63.0 | 15.75 |
| 6 | 0.10 | 24.353 | 0.914 | 1.303 | -0.09 | 70.3 | 16.29 |
| 6 | 1.10 | 25.956 | 1.055 | 1.158 | -3.82 | 75.7 | 15.89 |
| 7 | 0.10 | 23.951 | 0.939 | 1.264 | -0.46 | 70.1 | 16.39 |
| 7 | 1.10 | 25.419 | 1.047 | 1.123 | -4.22 | 64.5 | 16.04 |

The test mode reads the tank amplitude as A = G (V(AMPP) - V(AMPN)) + A0 -
E(code), with G = 3.176, A0 = 0.1435 V and E(code) published for VTUNE held
at 0.6 V by the host. E for each code, with its spread over process at the
test temperature from the model, is tabled in the datasheet. In the selftest
run at tt (same run), with VTH forced from the model's published E, every
bit matched the drain peak against its threshold, with the smallest margin
155.4 mV at the comparator against a decision budget of 115.0 mV.

The model (`model/`, design notes 7) solves the lower root of the coupled
two-tank equation with the varactor and gate capacitances averaged over the
large-signal swing, and takes every parameter from block benches run at the
same corner. In its bench against the transistors it then drives the core in
the mode that it solved, with the macro's transformer and supply network and
the common modes left to the circuit, and solves again with the core's
large-signal change (design notes 7.11); its records and its overlap row stay
quasi-static.

The phase-noise figure (pnoise bench, same run) is a Leeson estimate from
.noise parameters and each code's own pushing (loaded Q 14.8, noise factor 4.35, 1.34 dBm in the tank at
code 3, figure of merit -171.2 dBc/Hz). The reference and IREF now lie at
-127.2 dBc/Hz behind the RC filter (corner below 30 kHz), the filter resistor
at -105.2 dBc/Hz, and the pair's own noise at -96.7 dBc/Hz sets the tail part
(design notes 10). An IREF noise density of 98 pA/rtHz at 1 MHz would cost
1 dB. The tail settles to 1% in 72 us from power-up and 31 us from an IREF
step at tt (125 and 48 us at slow_cold).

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
and time of the clean-clone run of `.ci/run` on commit 69bbe17, 2026-12-22
(8 cores, with another clean-clone run and the crossing benches on the
machine at the same time).

| Bench | Runs | Steps a run | Weight | Peak memory (MB) | Wall time a run |
|---|---|---|---|---|---|
| tune | 3 corners | 99,489 to 101,799 | 1 | 147 to 148 | 23.9 to 26.6 min |
| selftest | tt | 340,532 | 1 | 174 | 47.2 min |
| model | tt | 175,541 | 1 | 133 | 14.6 min |
| reject | 20 samples at tt | 17,595 to 17,711 | 1 | 112 | 3.4 to 5.7 min |
| startup | 3 corners | 26,415 to 27,177 | 1 | 112 | 3.0 to 3.9 min |
| en_mirror_gate fault | startup at slow_cold | 26,011 | 1 | 112 | 1.3 min |
| pnoise, and the filter_cap_open fault | tt | 69,769 and 69,860 | 0.850 | 43 | 5.8 and 4.6 min |
| detector | 20 samples at tt | 39,667 to 39,740 | 0.315 | 37 | 1.5 to 2.6 min |
| decide | 3 corners | 37,880 to 37,962 | 0.629 | 30 | 1.8 to 2.5 min |
| tail | 3 corners | 855 to 863 | 0.601 | 27 | 3 s |
| core (vco_core.toml) | 3 corners | 17,224 to 17,941 | 0.460 | 28 | 0.8 to 0.9 min |
| model_blocks, and its fault | tt | AC and DC only | | 28 | 0.8 and 0.5 min |
| sequencer_flow | 1 | OpenROAD, Icarus | | 586 | 2.4 min |
| sequencer_bench, and its fault | 1 | Icarus | | 13 | seconds |

The weighted sum is 1,742,310 steps against the 1.8 million of the budget, and
the longest run is the selftest with 340,532 against 550,000. On two cores at
190 steps a second the run would take 76.9 minutes, against the budget's 100.
The largest run held 586 MB (the sequencer's flow), against 2 GB. The whole
`.ci/run` took 55 minutes, against the 30 minutes that CI aims at, because the
selftest alone takes 47 minutes when other runs share the machine (design
notes 2.12); alone on the machine a run of the circuit before the last change
took 41 minutes. The verdicts were SIGNOFF PASS for `siapush` (31 of 31 spec
items, 4 of 4 planted faults) and for `vco_core`.

## 7. Open items

Every item that is not met stands in `signoff/pending` with its figure and
reason, and CI prints that list. No binding row of the specification is open.
The stretch rows are missed in two places: the pushing by the tail current
is -53.8 to -82.5 MHz/mA against 35 MHz/mA after three recorded attempts,
and the output power at the crossings falls to -8.46 dBm (slow_hot) against
the stretch -7 dBm. The model's records and overlap stay quasi-static and run
low in amplitude away from the test VTUNE, and CI takes longer than the 30
minutes that it aims at.
