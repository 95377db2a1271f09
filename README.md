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
 IREF ──► tail mirror, segments ──┐                       VDD
 EN  ───►  (cascode gate)         │                        │
                                  CS ──┤cmim├──► buffer ──► choke + cmim ──► RFOUT (50 ohm)
            ┌──── pair ───────────┘
  primary   │  DP/DN ◄── bank[2:0] ◄── CODE ◄── sequencer ◄── CLK, RST_N, TEST, BAND[2:0]
  (L1, VDD) │                                       ▲   │
  secondary │  GP/GN ◄── varactors ◄── VTUNE        │   └──► PASS[7:0], DONE
  (L2, VDD) │                                      CMP
            └── DP/DN ──► peak detector ──► VPK ──► StrongARM ◄── VTH
                                  └──► AMPP, AMPN (test pins)
```

## 2. Results

The core (pair, varactors, bank and tail) is drawn and every whole-circuit
figure below is taken with its extracted netlist. The detector, comparator,
buffer and control leaf are schematics with estimated wire loads. The
locked-corner figures come from the clean-clone CI run of 2026-12-21 on the
design as committed (`make check`, `signoff run signoff/siapush.toml`), and
the crossing figures from `signoff sim` runs of the same circuit on the same
day (design notes 6.4 and `doc/crossings.rst`). The table gives the worst
value over the corners or samples that each row names.

| Row | Specification | Figure | Corners | View | Status |
|---|---|---|---|---|---|
| band_low | lowest 2f0 at most 26.5 GHz | 24.44 GHz (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| band_high | highest 2f0 at least 28.5 GHz | 29.69 GHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| band_overlap | adjacent codes overlap by at least 1 MHz | 835 MHz (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| oscillation | 16 of 16 code and VTUNE end points oscillate | 16 | tt, slow_cold, fast_hot | extracted | met |
| pout | 2f0 power at least -10 dBm | -6.35 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| pout_stretch | 2f0 power at least -7 dBm (stretch) | -6.35 dBm (fast_hot) | tt, slow_cold, fast_hot | extracted | met at the corners, missed at the crossings (-8.07 dBm at slow_hot), gates nothing |
| collector_peak | collector peak at most 1.5 V | 1.20 V (fast_hot) | tt, slow_cold, fast_hot | extracted | met |
| power | normal-mode power at most 30 mW | 17.32 mW | tt | extracted | met |
| power_test_mode | test-mode power at most 30 mW | 16.99 mW | tt | extracted | met |
| selftest | 8 pass bits agree with amplitude against threshold | 8 | tt | extracted | met |
| decision_margin | smallest margin at the comparator less the decision budget at least 0 | 28.1 mV (137.2 mV margin, 109.1 mV budget) | tt | extracted | met |
| rejection | f0 rejection at least 25 dBc, worst of 20 samples | 41.68 dBc (sample 12) | tt | extracted | met |
| detector | reading error at most 30 mV, worst of 20 samples | 19.79 mV (sample 20) | tt | schematic | met |
| comparator_offset | comparator input offset, 3 sigma of 20 samples, within 9 mV | -8.53 to +6.20 mV | tt | schematic | met |
| decide | 8 decisions through the SR latch at both ends of the VPK range | 8 | tt, slow_cold, fast_hot | schematic | met |
| startup | 90% amplitude within 5 ns of EN | 3.09 ns | slow_cold | extracted | met |
| bias_stability | envelope ripple at most 5% | 1.80% (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| core startup | core bench t90 at most 5 ns | 2.64 ns (slow_cold) | tt, slow_cold, fast_hot | extracted | met |
| DRC, LVS | drawn core clean and matched | 0 errors, match | | layout | met |
| model_frequency | model within 1% of transistors | not built | tt | | pending |
| phase_noise | -92 dBc/Hz at 1 MHz (stretch) | not built | tt | | pending |
| sequencer_bench, sequencer_reset | no failed check, no unknown output | 0, 0 | | RTL | met |
| sequencer flow rows | routed, no negative slack | not built | | | pending |

The comparator's input offset over the 20 mismatch samples is -1.16 mV on
average with a sigma of 2.46 mV, against the selftest's smallest margin of
137.2 mV at the comparator in reading units (G = 3.176), so the offset takes
at most 28.6 mV of that margin.

The tune bench at the crossings of the specification's ranges gives the
following figures (core extracted, one run each, 2026-12-21).

| Corner | 2f0 (GHz) | Overlap (MHz) | Pout min (dBm) | Oxide stress (V) | Power max (mW) |
|---|---|---|---|---|---|
| ss_bcs | 25.00 to 30.38 | 1017 | -1.25 | 1.31 | 13.67 |
| ff_wcs | 23.20 to 29.31 | 1061 | -7.38 | 1.35 | 20.57 |
| slow_hot | 23.62 to 29.90 | 859 | -8.07 | 1.21 | 13.00 |
| fast_hot_low | 24.56 to 29.86 | 1140 | -6.47 | 1.12 | 14.95 |
| fast_cold_high | 24.36 to 29.78 | 1220 | -6.95 | 1.47 | 21.57 |

The startup bench gives t90 of 2.33 to 4.12 ns at the crossings (4.12 ns at
slow_hot), and the decide bench 8 of 8 decisions at each.

The tune bench at tt gives the following figures at each code and VTUNE end.
Current is the whole macro's supply current in normal mode.

| Code | VTUNE (V) | 2f0 (GHz) | Drain peak (V) | Gate-to-drain ratio | Pout (dBm) | f0 rejection (dB) | Current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0.10 | 27.247 | 0.810 | 1.710 | -1.15 | 49.1 | 13.74 |
| 0 | 1.10 | 29.785 | 1.022 | 1.519 | 0.96 | 50.1 | 14.20 |
| 1 | 0.10 | 26.817 | 0.817 | 1.626 | -1.22 | 52.6 | 13.62 |
| 1 | 1.10 | 29.125 | 1.032 | 1.435 | 0.25 | 52.8 | 13.89 |
| 2 | 0.10 | 26.336 | 0.803 | 1.551 | -1.73 | 60.7 | 12.90 |
| 2 | 1.10 | 28.452 | 1.029 | 1.361 | -0.82 | 55.9 | 13.36 |
| 3 | 0.10 | 25.859 | 0.848 | 1.473 | -0.49 | 64.2 | 13.91 |
| 3 | 1.10 | 27.781 | 1.068 | 1.301 | -1.05 | 58.5 | 13.89 |
| 4 | 0.10 | 25.334 | 0.818 | 1.414 | -1.29 | 73.0 | 13.12 |
| 4 | 1.10 | 27.177 | 1.031 | 1.245 | -2.53 | 63.7 | 13.29 |
| 5 | 0.10 | 24.874 | 0.878 | 1.356 | -0.29 | 66.6 | 14.05 |
| 5 | 1.10 | 26.589 | 1.061 | 1.201 | -3.35 | 68.8 | 13.69 |
| 6 | 0.10 | 24.440 | 0.877 | 1.312 | -0.72 | 69.8 | 13.79 |
| 6 | 1.10 | 26.034 | 1.035 | 1.160 | -3.73 | 70.8 | 13.54 |
| 7 | 0.10 | 24.020 | 0.926 | 1.271 | -0.71 | 71.2 | 14.44 |
| 7 | 1.10 | 25.484 | 1.041 | 1.125 | -4.13 | 89.7 | 14.04 |

The test mode reads the tank amplitude as A = G (V(AMPP) - V(AMPN)) + A0 -
E(code), with G = 3.176, A0 = 0.1435 V and E(code) published for VTUNE held
at 0.6 V by the host (design notes 4). In the selftest run at tt the tester
read AMPN = 0.5565 V, forced VTH for each code on the CLK edge that starts it,
and every bit matched the drain peak against its threshold. E lies between
-8.5 and -0.1 mV at the eight codes, and the tune bench's replay gives -26.3
to +4.8 mV at the VTUNE ends at tt.

The transformer's coupling factor stays at k = 0.538. A sweep from 0.40 to
0.68 at tt (`make ksweep`, design notes 5.2) showed that k hardly moves the
2f0 match between CS and the buffer input, which the base coil sets, while a
lower k cuts the drain swing that starts the tank and feeds the detector, and
a higher k cuts the 2f0 at CS and raises the drains' common mode.

The extracted core runs the tune bench in 155,264 transient steps, as the
schematic core does, plus about 6,900 for the detector's replay, at about
180 steps a second when eight runs share the machine, where the schematic
ran at about 227. Extraction lowers 2f0 at tt from 25.03 to 34.30 GHz on the
schematic core without its wire-load group to 24.02 to 29.79 GHz (tune
bench, 2026-12-21), and the tank was retuned against the extracted core
(design notes 6).

## 3. Use

The commands below run from the project root.

| Command | What it does |
|---|---|
| `make build` | netlists the leaves, builds the sequencer for d_cosim, draws the core in Magic and extracts it with its fingers merged |
| `make sim` | the whole VCO at typical with the core extracted: 2f0, output power and supply current at each code and VTUNE end (the tune bench at tt) |
| `make check` | what CI runs: the pytest tests, then `signoff run` of every configuration in `signoff/`, the steps and time of every run with the step budget, and `signoff/pending` |
| `make layout-png` | the picture of the drawn core, `doc/vco_core_layout.png` |
| `make crossings` | the tune, startup, buffer and decide benches once at the five crossings, tabled in `doc/crossings.rst` (outside CI) |
| `make ksweep` | the coupling factor sweep of the design notes (5.2), outside CI |
| `make buffer-crossings` | the buffer block bench at the locked corners and the crossings, outside CI |
| `make selfheat` | the tune bench at tt with HBT self-heating on, outside CI |

`.ci/run` installs what the checks use and calls `make check`.

## 4. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of the project. It judges every row of the
specification from the project's benches, and DRC, LVS and extraction of the
drawn core. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The other tools are ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog
13, Magic, netgen and KLayout (with its Python module), Python 3 with NumPy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5. Repository

The files are arranged as in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (vco_core, core_control, buffer, peak_detector, strongarm), xschemrc |
| `spice/` | transformer, choke, base coil and the top level with wire loads |
| `layout/` | the Magic script that draws the core, the GDS fix-up for the kit's resistor layer, the extraction settings, the finger merge and the picture script |
| `rtl/` | the sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus testbench |
| `benches/` | ngspice decks of the sign-off benches, their post-processing scripts, block benches and the configurations of runs outside CI |
| `signoff/` | `siapush.toml` (whole circuit, kind models), `vco_core.toml` (drawn core, kind analog), the copies of the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted-bug patches |
| `doc/` | design review table, design notes, crossing tables and the layout picture |

The core (pair, varactors, bank and tail mirror) is drawn in Magic by
`layout/vco_core.tcl` and checked by `signoff run signoff/vco_core.toml` (DRC,
LVS, extraction and the core bench). Every whole-circuit bench of
`signoff/siapush.toml` runs the core's extracted netlist
(`build/extracted/vco_core_merged.spice`), in which the fingers of each device
are merged into one instance with m set, so that the benches run at the
schematic's pace (design notes 3.7). The bias dividers, decoupling, enable
gates and bank drivers form the leaf `core_control`, which stays a schematic.

## 6. Run time

CI prints the transient steps and wall time of every run, with a block
bench's steps counted by its device count against the whole circuit's
(`benches/run_times.py`). The following table gives them for the clean-clone
run of `.ci/run` on 2026-12-21 (8 cores, with two other simulations running
on the machine).

| Bench | Runs | Steps a run | Weight | Wall time a run |
|---|---|---|---|---|
| tune | 3 corners | 161,718 to 162,346 | 1 | 23 to 25 min |
| selftest | tt | 340,532 | 1 | 45.9 min |
| reject | 20 samples at tt | 17,593 to 17,948 | 1 | 2.0 to 3.3 min |
| startup | 3 corners | 26,402 to 27,148 | 1 | 3.2 to 3.5 min |
| en_mirror_gate fault | startup at slow_cold | 26,011 | 1 | 1.8 min |
| detector | 20 samples at tt | 39,667 to 39,740 | 0.345 | 1.5 to 2.2 min |
| decide | 3 corners | 37,880 to 37,962 | 0.691 | 2.6 to 3.0 min |
| core (vco_core.toml) | 3 corners | 17,202 to 17,991 | 0.423 | 0.8 to 1.0 min |
| sequencer_bench | 1 | Icarus | | seconds |

The weighted sum is 1,664,105 steps against the 1.8 million of the budget, and
the longest run is the selftest with 340,532 against 550,000. On two cores at
190 steps a second the run would take 73.6 minutes, against the budget's
100. The whole `.ci/run` took 50 minutes (3,009 s), against the 30 minutes
that CI aims at, because the selftest alone takes 46 minutes on this machine.
The whole circuit ran at 90 to 146 steps a second in that run, and at about
180 with six runs on the machine. The verdicts were SIGNOFF OPEN for
`siapush` (18 of 24 spec items met, the six open items all listed in
`signoff/pending`) and SIGNOFF PASS for `vco_core`.

## 7. Open items

Every row of the specification that is not met, and every part not built yet,
stands in `signoff/pending` with its figure and reason, and CI prints that
list. The model, the phase-noise estimate, the sequencer's flow, the model
fault, the logic fault and the datasheet are not built. Beyond those, two of
the project's own targets are missed. A fast and cold part with wcs passives
(ff, 1.32 V, -40 C, outside the five crossings) puts 1.53 V on the pair's
gate oxide and gives -9.28 dBm, and the start-up at slow_cold takes 3.09 ns
against the 3 ns that the project aims at (design notes 6.4 and 6.5).
