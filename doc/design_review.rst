.. ------------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their coverage
.. ------------------------------------------------------------------------------

=========================
siapush design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand, and each finding below names its failing
case. The table gives the fix taken into the plan, the test or run that covers
it and its status in the current build. Severity is high where a binding row
fails, medium where a row loses its margin or a device its rating, and low
where only the verification budget suffers.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - Pass bit latched from the previous code: the decision of the step
       edge still sees the old amplitude, so PASS[4] takes code 3's result.
     - high
     - Six cycles a code, the decision of the third edge passes a two-flop
       synchroniser and is latched on the sixth.
     - Sequencer testbench with a comparator of real latency and an
       alternating pattern, and the selftest row at tt.
     - See section 2.
   * - DR-2
     - Start-up at slow_cold missed 5 ns once the tail bias ramp was counted,
       and a kick at the EN edge decayed before the pair had gain.
     - high
     - Reference and mirror gate stay biased, EN switches only the cascode
       gate onto a bias node decoupled by 4 pF (13 times its gate). The
       seeded trrandom kick runs across the EN edge.
     - Startup bench at slow_cold, which prints the time to 90% of the supply
       current step (bias90_ns) beside t90.
     - See section 2.
   * - DR-3
     - Oscillation frequency taken as f0/sqrt(1 +- k), 2.7% off at code 7,
       and a mode with the wrong phase.
     - high
     - The lower root of the coupled-tank equation is the oscillation
       frequency, and only that mode sees negative resistance.
     - Tank bench prints both roots at each code. Tune bench prints the
       gate-to-drain phase (near 180 degrees on the lower root) and ratio at
       each point. The model row at eight codes is not built.
     - Partly covered, model pending.
   * - DR-4
     - Tester read the replica with the detector off, a sweep ended before a
       DC reading, and a second sweep kept old bits.
     - high
     - TEST biases the detector, RST_N low holds CODE at 0 and clears PASS and
       DONE, VTH is forced from AMPN read in the same transient.
     - Selftest bench (tester flow in one transient), sequencer testbench with
       two sweeps.
     - See section 2.
   * - DR-5
     - Common-mode 2f0 on the drains through the centre tap biases the
       detector reading by 21 to 104 mV.
     - medium
     - Centre tap decoupled by cap_cmim at the coil, strap of 5 pH in the
       transformer model, 6 mV of the detector budget.
     - Selftest bench prints the reading against the drain peak at each code.
     - See section 2.
   * - DR-6
     - Core-to-coil leads modelled nowhere, so f0 reads 1.7 to 2% high.
     - medium
     - Transformer and choke models hold their leads, inter-cell wire loads
       stay at the top level.
     - Recorded core-bench run at slow_cold with and without the leads
       (section 3).
     - Covered by that run.
   * - DR-7
     - Thin oxide above 1.5 V in the varactors and in off bank switches.
     - medium
     - AC-coupled thin-oxide varactors biased at 0.75 VDD, off switches
       biased at VMID.
     - Tune bench prints the peak drain-source, gate-source and drain-gate
       voltages of the pair, the varactor oxide and the bank switch at each
       point.
     - See section 2.
   * - DR-8
     - Locked corners pair slow transistors with slow passives and cancel the
       capacitance spread.
     - medium
     - Typical coverage widened to 25.2 to 29.8 GHz, crossing runs before the
       corners close.
     - Crossing runs of the tune and startup benches.
     - Open: the crossing runs are not done.
   * - DR-9
     - HBT self-heating stalls ngspice cold and at zero current.
     - medium
     - selft = 0 with dtemp set to the computed rise.
     - Startup and tune complete at slow_cold in CI, one run at tt with
       selft = 1 (section 3).
     - Block run recorded, whole-circuit run not done.
   * - DR-10
     - The CPU budget left out most runs.
     - low
     - Selftest without the 0.5 ps cap, 3 ns spectral window, faults aimed at
       the startup bench, budget in steps.
     - CI prints steps and time of every run (benches/run_times.py).
     - See section 2.
   * - DR-11
     - One threshold between codes 3 and 4 sat inside the detector tolerance.
     - high
     - Ath steps between the halves of the sweep, at least 100 mV from every
       amplitude, G and A0 fitted at the detector pins.
     - Selftest row at tt, detector bench prints pin and source amplitude.
     - See section 2.

2. Status in the current build
==============================

The status of each covering run is given in the README results table and in
signoff/pending, which lists every row that is not met.

3. Recorded runs
================

The runs below were made outside CI and are not repeated there.

DR-6 leads. Core, transformer and buffer at slow_cold (ss, 1.08 V, -40 C),
2f0 from the drain zero crossings (scratch core bench of 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Point
     - With 20 pH leads (GHz)
     - Without leads (GHz)
     - Shift
   * - code 0, VTUNE 0.98 V
     - 30.84
     - 31.85
     - -3.2%
   * - code 7, VTUNE 0.1 V
     - 25.57
     - 26.15
     - -2.2%

DR-9 self-heating. Buffer block bench at tt, 27.5 GHz, 0.15 V drive at CS,
40 ns window: -4.687 dBm with selft = 0 and -4.705 dBm with selft = 1, a
difference of 0.02 dB. This was a block run, before the buffer bias was raised
to its present value.
