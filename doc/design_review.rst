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

1.1 Review of the revised plan
------------------------------

After the first cut the test decision was revised twice and reviewed each
time by a reviewer with no part in it. The first revision read each drain's
peak and trough. Its span erred by 10 to 112 mV at tt on the first cut's own
tune waveforms, because the drains are flat-topped and carry 4f0 as well, so
it was withdrawn and DR-12, DR-13 and DR-15 need no test. The plan now keeps
the built detector and treats its in-circuit offset E as a published figure.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-12
     - Two input pairs in the comparator do not subtract, so the trip point
       depends on their common modes.
     - high
     - Withdrawn with the span reading. One input pair on VPK and VTH.
     - None needed.
     - Withdrawn.
   * - DR-13
     - An NMOS pair on the trough level is off at slow_cold.
     - high
     - Withdrawn with the span reading. The pair's range over VPK is SR-1.
     - None needed.
     - Withdrawn.
   * - DR-14
     - One VTH a sweep cannot keep 100 mV from every code.
     - low
     - The threshold is set for each code (DR-17).
     - Selftest row at tt.
     - See section 2.
   * - DR-15
     - The span's common-mode limit was set at mid amplitude.
     - medium
     - Withdrawn with the span reading.
     - None needed.
     - Withdrawn.
   * - DR-16
     - The selftest alone took 551,000 steps, past the longest-run limit.
     - medium
     - At most 1.8 million steps in all and 550,000 for the longest run, with
       the sum and the 2-core time printed by CI.
     - benches/run_times.py in every CI run.
     - See section 2.
   * - DR-17
     - One VTH for four codes whose offsets differ by 83 mV.
     - high
     - VTH is forced for each code with that code's E, on the CLK edge that
       starts the code. The margin is taken at the comparator.
     - Selftest bench, margin of each code.
     - See section 2.
   * - DR-18
     - E moves by at least 83 mV with process and temperature.
     - high
     - E's spread at the test temperature is a term of the decision budget,
       and the selftest runs at ss and ff at 27 C with the typical constants.
     - Selftest row at tt, recorded ss and ff runs.
     - See section 2.
   * - DR-19
     - E moves by about 126 mV with VTUNE, which test mode left free.
     - high
     - VTUNE is held at 0.6 V by the host in test mode, and E is published
       there.
     - Selftest bench with VTUNE held, E at both VTUNE ends in the tune bench.
     - See section 2.
   * - DR-20
     - The decision budget added to about 71 mV against a 50 mV margin.
     - high
     - One budget in reading units, held by every code, with the comparator
       sized from it.
     - Margin row of the selftest bench, comparator offset over 20 samples.
     - See section 2.
   * - DR-21
     - The step budget counted runs once, not the longest run, and used the
       schematic core's rate.
     - medium
     - Every corner and sample counted, the 2-core time is the larger of the
       longest run and half the sum, plus the builds, and the rate is taken
       again on the extracted core.
     - benches/run_times.py in every CI run.
     - See section 2.

1.2 Review of the first cut
---------------------------

The first cut was reviewed against the specification once it ran at the
locked corners. Its findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R-1
     - CI needed about 1.9 million whole-circuit steps, about two hours on a
       2-core machine, past CI's limit.
     - high
     - Shorter reject, startup and detector benches, a shorter selftest, and
       the step budget printed by CI.
     - benches/run_times.py in every CI run.
     - See section 2.
   * - R-2
     - The whole-circuit reading lay 107 to 190 mV below the drain peak, and
       the bits held on 22 mV.
     - high
     - DR-17 to DR-20.
     - Selftest bench, tune bench E, margin row.
     - See section 2.
   * - R-3
     - Pout was -9.42 dBm at slow_cold, 0.58 dB from the limit before layout
       and the crossings.
     - high
     - A base coil that cancels most of the buffer input's reactance, Q1 at
       Nx 8 biased from a copy of IREF.
     - Tune bench at every locked corner, crossing runs.
     - See section 2.
   * - R-4
     - The k trade-off between gate swing and the 2f0 match was not shown.
     - medium
     - k swept from 0.40 to 0.68 at tt with the 2f0 impedances on both sides
       of CS, Pout and the drains' common mode.
     - make ksweep, recorded in the design notes (5.2).
     - See section 2.
   * - R-5
     - The crossing runs (DR-8) and a whole-circuit run with self-heating
       (DR-9) were not done.
     - medium
     - make crossings and make selfheat.
     - Recorded runs (section 3).
     - See section 2.

1.3 Second review of the plan
-----------------------------

A second reading of the plan against the specification found the following
cases.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - SR-1
     - The detector and comparator ran at tt only. At ss, 1.08 V and -40 C an
       NMOS pair with VPK near 0.3 V may not resolve within the clock phase,
       and the SR latch keeps the previous code's bit.
     - high
     - A decide bench at every locked corner, with VTH on both sides of VPK at
       both ends of the VPK range, read through the SR latch.
     - decide row at every locked corner, decide at the five crossings.
     - See section 2.
   * - SR-2
     - No bench used the extracted core, so a layout that lowers 2f0 below
       28.5 GHz would pass.
     - high
     - A vco_core configuration of kind analog (DRC, LVS, extraction, core
       bench), and every whole-circuit bench of the siapush configuration
       loads the extracted core, failing if it is missing.
     - signoff run of both configurations in CI.
     - See section 2.
   * - SR-3
     - k was chosen on gate swing alone, without the 2f0 match.
     - medium
     - As R-4.
     - make ksweep.
     - See section 2.

1.4 Review of the plan beyond the specification
-----------------------------------------------

The plan was extended by a quiet tail, a divide-by-four mode and more drawn
leaves, and a reviewer who had no part in the extension read it against the
built project. The findings that bear on the quiet tail are given in the
following table. DR-24 and DR-26 concern the drawn comparator and buffer.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-22
     - With the reference filtered and the mirror 6 dB quieter, the pair and
       the mirror still add to about -92 dBc/Hz at tt, against the -95 dBc/Hz
       goal.
     - medium
     - The pushing is a sized target of 35 MHz/mA at every code, and the
       tail part is split among its sources in a budget.
     - pnoise bench printing each source's share and the pushing at every
       code, and the phase_noise_goal row at tt.
     - See section 2.
   * - DR-23
     - A segment gate switched onto the filtered node drains it at every code
       step and pulls the tail low for microseconds.
     - high
     - Every mirror and segment gate stays on the filtered node, the segments
       are switched in their drains, and a code step moves f0 by no more than
       2 MHz.
     - make code-step, recorded, and the selftest row.
     - See section 2.
   * - DR-25
     - The new runs break CI's step budget of 1.8 million weighted steps.
     - medium
     - Every new run states its steps and names the shortening that pays for
       it. The phase noise at slow_cold and fast_hot is recorded outside CI.
     - CI's printed step total and 2-core time.
     - See section 2.

2. Status in the current build
==============================

The status of each finding in the present build is given in the following
table. Whole-circuit figures are taken with the core extracted. Locked-corner
figures come from the clean-clone CI run of 2026-12-22 on commit 69bbe17,
which the README results table also quotes. Crossing figures come from the
crossing runs of 2026-12-22 with the same circuit (design notes 10.12).
Rows that are not met stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - Finding
     - Evidence
     - Status
   * - DR-1
     - Sequencer testbench: 0 failures, 0 unknown outputs, with an
       alternating pass pattern over two sweeps. Selftest at tt: 8 of 8 bits,
       with thresholds on both sides of the amplitudes at alternate codes.
     - covered, met
   * - DR-2
     - Startup bench at slow_cold: t90 = 2.39 ns, envelope ripple at most
       0.159% (fast_hot).
     - covered, met
   * - DR-3
     - Tank bench prints both roots at both VTUNE ends. Tune bench: gate
       swing 168 to 178 degrees from the drain swing at every point, so every
       point oscillates on the lower root. The model solves the lower root,
       corrected by drive runs of the core in its mode, and agrees with the
       transistors within 0.599% at the eight codes (model bench, tt, VTUNE
       0.6 V). With RT at 330 um it gave 0.584% there and 0.432% and 0.275%
       at VTUNE 0.1 and 1.1 V (design notes 7.12).
     - covered, met
   * - DR-4
     - The selftest starts with TEST high and RST_N low, reads AMPN
       (0.5565 V at tt) and forces VTH from it in the same transient. The
       sequencer testbench checks that only RST_N clears PASS and DONE.
     - covered, met
   * - DR-5
     - The detector's hold capacitor returns to a node that carries the
       drains' common mode, so the whole-circuit reading lies within 8.5 mV
       of the drain peak at tt (selftest), and E is published for each code.
     - covered, met
   * - DR-6
     - Leads lower 2f0 by 2.8 to 3.6% at slow_cold (section 3).
     - covered
   * - DR-7
     - Tune bench: every thin-oxide peak at most 1.418 V at the locked
       corners (slow_cold) and 1.480 V at the crossings (fast_cold_high),
       after RT was shortened to 300 um; with 330 um the quiet tail gave
       1.512 V there (design notes 10.11, 10.12).
     - covered, met
   * - DR-8
     - Tune, startup, buffer, decide and comparator benches run at the five
       crossings and ff_cold_wcs (doc/crossings.rst). Every binding row is
       met there.
     - covered, met
   * - DR-9
     - Tune bench at tt with selft = 1 on the extracted core: -5.30 dBm
       against -5.27 dBm with selft = 0, no point moved by more than 0.05 dB.
     - covered, met
   * - DR-10
     - CI prints the steps and time of every run and the step budget.
     - covered
   * - DR-11
     - Each code has its own threshold, 137 to 194 mV from its amplitude in
       the CI run. Detector bench: G and A0 fitted against the pin amplitude.
     - covered, met
   * - DR-12, DR-13, DR-15
     - Faults of a withdrawn revision.
     - withdrawn
   * - DR-14
     - Thresholds are set for each code (DR-17).
     - covered, met
   * - DR-16
     - Selftest 340,532 steps, the longest run. CI total
       1,742,310 weighted steps.
     - covered, met
   * - DR-17
     - VTH forced for each code with its E on the edge that starts the code.
       Smallest margin at the comparator 155.4 mV at tt.
     - covered, met
   * - DR-18
     - E moves from tt by +24.6 to +40.0 mV at ss_27 and by -30.9 to
       -43.1 mV at ff_27 (tune replays), inside the 45.2 mV budget term. The
       selftest at ss_27 and ff_27 with the typical constants is recorded in
       section 3. The model publishes E at ss_27 and ff_27 (make
       model-records, datasheet section on the test mode).
     - covered
   * - DR-19
     - VTUNE is held at 0.6 V by the host in test mode, and the tune bench
       prints E at both VTUNE ends at every corner.
     - covered, met
   * - DR-20
     - Budget 115.0 mV. With the model's published E forced by the
       selftest the smallest margin is 155.4 mV, 40.4 mV over the budget
       (decision_margin row, tt). The model's E agrees with the transistors'
       within 18.8 mV at the eight codes (model_offset row, tt).
     - covered, met
   * - DR-21
     - CI prints each run's steps, the weighted sum, the longest run and the
       2-core time. The extracted core runs at about 180 steps a second.
     - covered, met
   * - R-1
     - Weighted steps 1,742,310 (limit 1.8 million), longest run
       340,532 (limit 550,000), 2-core time 76.9 minutes (limit
       100).
     - covered, met
   * - R-2
     - As DR-5 and DR-17 to DR-20.
     - covered, met
   * - R-3
     - Pout at least -6.04 dBm at the locked corners and -8.46 dBm at the
       crossings (slow_hot), against the project's -8.5 dBm.
     - covered, met
   * - R-4
     - make ksweep: k = 0.40 to 0.68 at tt, recorded in the design notes
       (5.2). k stays at 0.538.
     - covered
   * - R-5
     - As DR-8 and DR-9.
     - covered, met
   * - SR-1
     - Decide bench: 8 of 8 decisions at tt, slow_cold, fast_hot and the
       five crossings. VPK at the 0.4 V end lies at 0.60 to 0.73 V, so the
       input pair never works near 0.3 V.
     - covered, met
   * - SR-2
     - signoff/vco_core.toml (DRC 0, LVS match, extraction, core bench,
       layout fault caught by LVS). Every whole-circuit bench loads
       build/extracted/vco_core_merged.spice, and a run with that file
       missing gave no value and failed.
     - covered, met
   * - SR-3
     - As R-4.
     - covered
   * - DR-22
     - pnoise bench at tt: -95.46 dBc/Hz at code 3 (phase_noise_goal row,
       -95 dBc/Hz), each source's share beside the budget (pair -96.7,
       mirror and segments -107.6, filter resistor -105.2, cascode bias feed
       -120.9, reference and IREF -127.2 dBc/Hz) and the pushing at all
       eight codes, -53.8 to -82.5 MHz/mA. The pushing target of 35 MHz/mA
       is not met after three recorded attempts (design notes 10.8).
     - covered, goal met, pushing open (pending)
   * - DR-23
     - Every mirror and segment gate is on the filtered node and the
       segments are switched in their drains (segment_switch row, at most
       12.26 mV). make code-step: a code step moves f0 by at most 0.23 MHz
       once settled (design notes 9.7). Selftest at tt: 8 of 8 bits.
     - covered, met
   * - DR-25
     - CI prints each run's steps and peak memory: 1,742,310 weighted
       steps, longest 340,532, 2-core time 76.9 minutes, largest
       run 586 MB. The phase noise at slow_cold (-95.30 dBc/Hz) and
       fast_hot (-98.65 dBc/Hz) is recorded outside CI (make
       pnoise-corners).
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

DR-8 crossings. The tune, startup, buffer, decide and comparator benches at
ss_bcs, ff_wcs, slow_hot, fast_hot_low and fast_cold_high (signoff sim of
benches/crossings.toml, core extracted, 2026-12-21) are tabled in
doc/crossings.rst, and the tune figures in design notes 6.4. The lowest
output is -8.07 dBm (slow_hot), the largest oxide peak 1.47 V
(fast_cold_high) and the slowest start-up 4.12 ns (slow_hot). A run at ff,
1.32 V, -40 C with wcs passives, which is not among the crossings, gave
1.53 V gate to source and -9.28 dBm. The charge return on the EN edge and
the shorter cascode bias resistor of design notes 6.5 and 6.6 then gave
1.486 V and -8.09 dBm there, -8.30 dBm at slow_hot and 3.85 ns start-up at
slow_hot (one run each, 2026-12-21). All six were then run again with the
committed circuit (doc/crossings.rst, design notes 6.6): the lowest output
is -8.30 dBm (slow_hot), the largest oxide peak 1.486 V (ff_cold_wcs) and
the slowest start-up 3.94 ns (slow_hot).

DR-18 test temperature. The selftest at ss_27 and ff_27 (ss and ff, 1.2 V,
27 C) with the typical constants and thresholds (signoff sim of
benches/crossings.toml, 2026-12-21): both latched 8 correct bits.
The smallest margin at the comparator is 70.3 mV at ss_27 and 107.6 mV at
ff_27, above the 52.2 mV of the budget's terms that the runs do not already
hold (50 ohm error, comparator and drift). Design notes 4.11 give the
details.

DR-9 self-heating, whole circuit. Tune bench at tt with selft = 1 on the
extracted core (make selfheat, 2026-12-21): -5.30 dBm against -5.27 dBm with
selft = 0 in the same circuit, no point moved by more than 0.05 dB. This run
predates the bias changes of design notes 6.2 to 6.4.

DR-9 self-heating, block. Buffer block bench at tt, 27.5 GHz, 0.15 V drive at CS,
40 ns window: -4.687 dBm with selft = 0 and -4.705 dBm with selft = 1, a
difference of 0.02 dB. This was a block run, before the buffer bias was raised
to its present value.
