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

The status of each finding in the schematic build is given in the following
table. Figures come from the `signoff sim` runs of 2026-12-20 that the README
results table also quotes. Rows that are not met stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Finding
     - Evidence
     - Status
   * - DR-1
     - Sequencer testbench: 0 failures, 0 unknown outputs, with an
       alternating pass pattern over two sweeps. Selftest row at tt: 8 of 8 bits.
     - covered, met
   * - DR-2
     - Startup bench at slow_cold: t90 = 1.71 ns, supply current at 90% of
       its step 1.94 ns after the EN edge, envelope ripple 0.29%.
     - covered, met
   * - DR-3
     - Tank bench: lower root 24.0 to 26.7 GHz and upper root 50.6 to
       77.8 GHz (as 2f0, small signal with the pair biased, every corner).
       Tune bench at tt: fitted 2f0 of 25.3 to 30.4 GHz, gate swing at 169
       to 175 degrees from the drain swing at every point, so every point
       oscillates on the lower root. The large-signal frequency lies 3 to 14%
       above the small-signal lower root, a gap the model must carry.
     - covered, model pending
   * - DR-4
     - Selftest bench reads AMPN after TEST rises with RST_N low (0.542 V at
       tt) and forces VTH from it in the same transient. The sequencer
       testbench checks that only RST_N clears PASS and DONE.
     - covered, met
   * - DR-5
     - Selftest bench prints the reading against the drain peak at each
       code. The whole-circuit reading lies 107 to 190 mV below the drain peak
       at tt, far outside the 6 mV share, while the 50 ohm detector bench
       errs by 17.6 mV at most. The bits still agree because the thresholds
       keep 129 mV or more from every amplitude.
     - covered, not met
   * - DR-6
     - Leads lower 2f0 by 2.8 to 3.6% at slow_cold (section 3).
     - covered
   * - DR-7
     - Tune bench, worst over tt, slow_cold and fast_hot: pair drain-source
       1.15 V, gate-source 1.42 V, drain-gate 1.38 V, varactor oxide 1.25 V,
       bank switch drain-source 0.70 V and gate to channel 1.34 V, all under
       1.5 V.
     - covered, met at the locked corners
   * - DR-8
     - Crossing runs not done.
     - open
   * - DR-9
     - Tune and startup complete at slow_cold. Self-heating compared on the
       buffer block only (section 3).
     - partly covered
   * - DR-10
     - CI prints the steps and time of every run. Recorded times are in the
       README.
     - covered
   * - DR-11
     - Selftest thresholds 0.60 V for codes 0 to 3 and 1.05 V for codes 4
       to 7, at least 129 mV from every amplitude. Detector bench: G and A0
       fitted against the pin amplitude, which it prints beside the source
       amplitude.
     - covered, met

3. Recorded runs
================

The runs below were made outside CI and are not repeated there.

DR-6 leads. Core, transformer with its centre-tap decoupling, and buffer at
slow_cold (ss, 1.08 V, -40 C), with VTUNE behind 50 ohm and 15 fF on each
drain for the detector, 2f0 from the drain zero crossings (scratch core bench
of 2026-12-20, the design as committed):

.. list-table::
   :header-rows: 1

   * - Point
     - With 20 pH leads (GHz)
     - Without leads (GHz)
     - Shift
   * - code 0, VTUNE 0.98 V
     - 31.02
     - 31.92
     - -2.8%
   * - code 7, VTUNE 0.1 V
     - 25.31
     - 26.26
     - -3.6%

DR-9 self-heating. Buffer block bench at tt, 27.5 GHz, 0.15 V drive at CS,
40 ns window: -4.687 dBm with selft = 0 and -4.705 dBm with selft = 1, a
difference of 0.02 dB. This was a block run, before the buffer bias was raised
to its present value.
