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

RESULTS_TABLE

## 3. Use

Two commands serve the design. Both run from the project root.

| Command | What it does |
|---|---|
| `make sim` | the whole VCO at typical: netlists the leaves, builds the sequencer and prints 2f0, output power and supply current at each code and VTUNE end (the tune bench at tt) |
| `make check` | what CI runs: the pytest tests, then `signoff run signoff/siapush.toml` whole, the steps and time of every bench run, and `signoff/pending` |

`.ci/run` installs what the checks use and calls `make check`.

## 4. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of the project. It judges every row of the
specification from the project's benches. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

The other tools are ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog
13, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5. Repository

The files are arranged as in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (vco_core, buffer, peak_detector, strongarm), xschemrc |
| `spice/` | transformer, choke and the top level with wire loads |
| `rtl/` | the sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking Icarus testbench |
| `benches/` | ngspice decks of the sign-off benches, their post-processing scripts and block benches |
| `signoff/` | `siapush.toml`, the copy of the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted-bug patches |
| `doc/` | design review table and design notes |

## 6. Run time

CI_TIMES

## 7. Open items

Every row of the specification that is not met, and every part not built yet,
stands in `signoff/pending` with its figure and reason. CI prints that list.
