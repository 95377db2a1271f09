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

Every figure below is from the schematic (the leaves as xschem netlists, the
levels above as SPICE, with estimated wire loads), run by `signoff sim` of
each bench on 2026-12-20 with the design as committed, and the clean-clone
CI run of the same day gave the same figures. No figure is extracted yet. The table gives the worst value over the corners or samples
that each row names.

| Row | Specification | Figure | Corners | Status |
|---|---|---|---|---|
| band_low | lowest 2f0 at most 26.5 GHz | 25.45 GHz | tt, slow_cold, fast_hot | met |
| band_high | highest 2f0 at least 28.5 GHz | 30.26 GHz | tt, slow_cold, fast_hot | met |
| band_overlap | adjacent codes overlap by at least 1 MHz | 489 MHz | tt, slow_cold, fast_hot | met |
| oscillation | 16 of 16 code and VTUNE end points oscillate | 16 | tt, slow_cold, fast_hot | met |
| pout | 2f0 power at least -10 dBm | -9.42 dBm | tt, slow_cold, fast_hot | met |
| pout_stretch | 2f0 power at least -7 dBm (stretch) | -9.42 dBm | tt, slow_cold, fast_hot | missed, gates nothing |
| collector_peak | collector peak at most 1.5 V | 1.28 V | tt, slow_cold, fast_hot | met |
| power | normal-mode power at most 30 mW | 14.5 mW | tt | met |
| power_test_mode | test-mode power at most 30 mW | 13.6 mW | tt | met |
| selftest | 8 pass bits agree with amplitude against threshold | 8 | tt | met |
| rejection | f0 rejection at least 25 dBc, worst of 20 samples | 35.5 dBc | tt | met |
| detector | reading error at most 30 mV, worst of 20 samples | 17.6 mV | tt | met |
| startup | 90% amplitude within 5 ns of EN | 1.71 ns | slow_cold | met |
| bias_stability | envelope ripple at most 5% | 0.55% | tt, slow_cold, fast_hot | met |
| model_frequency | model within 1% of transistors | not built | tt | pending |
| phase_noise | -92 dBc/Hz at 1 MHz (stretch) | not built | tt | pending |
| sequencer_bench, sequencer_reset | no failed check, no unknown output | 0, 0 | tt | met |
| sequencer flow rows | routed, no negative slack | not built | tt | pending |

The tune bench at tt gives the following figures at each code and VTUNE end.
Current is the whole macro's supply current in normal mode. The first point
is the start-up window, 5 to 8 ns after EN.

| Code | VTUNE (V) | 2f0 (GHz) | Drain peak (V) | Gate-to-drain ratio | Pout (dBm) | f0 rejection (dB) | Current (mA) |
|---|---|---|---|---|---|---|---|
| 0 | 0.10 | 28.133 | 0.683 | 1.901 | -6.88 | 55.2 | 10.93 |
| 0 | 1.10 | 30.406 | 0.858 | 1.754 | -6.07 | 49.5 | 10.87 |
| 1 | 0.10 | 27.816 | 0.697 | 1.817 | -6.48 | 56.7 | 10.95 |
| 1 | 1.10 | 29.901 | 0.866 | 1.670 | -5.56 | 52.8 | 10.97 |
| 2 | 0.10 | 27.423 | 0.720 | 1.732 | -5.91 | 55.8 | 11.04 |
| 2 | 1.10 | 29.300 | 0.883 | 1.585 | -4.82 | 52.5 | 11.11 |
| 3 | 0.10 | 27.057 | 0.747 | 1.659 | -5.02 | 66.3 | 11.29 |
| 3 | 1.10 | 28.727 | 0.908 | 1.519 | -4.19 | 60.3 | 11.33 |
| 4 | 0.10 | 26.542 | 0.752 | 1.583 | -4.63 | 55.0 | 11.33 |
| 4 | 1.10 | 28.060 | 0.938 | 1.451 | -4.57 | 56.1 | 11.37 |
| 5 | 0.10 | 26.135 | 0.795 | 1.523 | -3.63 | 63.2 | 11.72 |
| 5 | 1.10 | 27.534 | 0.992 | 1.405 | -5.06 | 62.6 | 11.53 |
| 6 | 0.10 | 25.708 | 0.822 | 1.474 | -3.49 | 67.7 | 11.87 |
| 6 | 1.10 | 27.057 | 1.035 | 1.362 | -6.21 | 67.4 | 11.57 |
| 7 | 0.10 | 25.311 | 0.866 | 1.433 | -3.50 | 79.0 | 12.08 |
| 7 | 1.10 | 26.614 | 1.074 | 1.323 | -7.45 | 74.2 | 11.68 |

In the selftest run the tester read AMPN = 0.542 V, held codes 0 to 3 to an
amplitude threshold of 0.60 V and codes 4 to 7 to 1.05 V, and every bit
matched the drain peak measured directly. The detector reading in the whole
circuit lies 107 to 190 mV below that drain peak (for example 0.697 V against
0.887 V at code 7), although it is within 17.6 mV of the pin amplitude with a
sine from 50 ohm. The thresholds keep at least 129 mV from every amplitude, so
the bits hold. The gap comes from the common-mode 2f0 and the harmonics on the
drains, which the detector bench does not carry, and it is the next item for
the detector.

The tank bench places the lower root of the coupled tanks at 24.0 to 26.7 GHz
and the upper root at 50.6 to 77.8 GHz (as 2f0, small signal, every corner).
Every tune point oscillates with the gate swing 169 to 175 degrees from the
drain swing, which marks the lower root.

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

The whole circuit runs at about 190 transient steps a second on one core of
this machine when eight runs share it, and each bench was budgeted in steps
from that rate. The following table gives the steps and wall time of each run
in the clean-clone run of `.ci/run` on 2026-12-20 (8 cores, wall time from
each run's deck to its log, as `benches/run_times.py` prints it).

| Bench | Runs | Steps a run | Wall time a run |
|---|---|---|---|
| tune | 3 corners | 155,264 | 13.5 min |
| selftest | tt | 550,939 | 47.4 min |
| reject | 20 samples at tt | 36,809 | 3.4 min |
| startup | 3 corners | 41,944 to 42,828 | 3.8 min |
| detector | 20 samples at tt | not printed | 3.6 min |
| sequencer_bench | 1 | Icarus | seconds |

The spec check took 2,847 s and the planted fault 132 s, and the whole of
`.ci/run` took about 50 minutes, against the 30 minutes that CI aims at. The
selftest sweep of 1.08 us is the longest single run, so the aim cannot be met
by spreading runs over more cores. Its verdict was SIGNOFF OPEN, with 15 of
21 spec items met and the six open items all listed in `signoff/pending`.

## 7. Open items

Every row of the specification that is not met, and every part not built yet,
stands in `signoff/pending` with its figure and reason. CI prints that list.
