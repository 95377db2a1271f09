.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ------------------------------------------------------------------------------

======================
siapush design notes
======================

Each note gives a failure met while the first cut was built, its cause and the
fix. Figures name the run that showed them.

1. Circuit
==========

1.1 Bank had no effect on frequency
-----------------------------------
The first core oscillated at the same frequency at code 0 and code 7 (AC run
of the draft core, tt). SPICE node names are case-insensitive, and the
internal switch nodes ``b0`` to ``b2`` were the port names ``B0`` to ``B2``, so
each switch gate was tied to its own source. The internal nodes are now ``SA``
and ``SB`` with the bit number.

1.2 Singular operating point in the transformer
-----------------------------------------------
The operating point failed with a singular matrix at the centre-tap straps.
The internal centre-tap nodes ``ctp`` and ``cts`` were the port names ``CTP``
and ``CTS``, which shorted each strap inductor on itself. They are now
``ctp_coil`` and ``cts_coil``, and the operating point converges.

1.3 Thick-oxide varactor too lossy
----------------------------------
With sg13_hv_nmos varactors (L = 0.45 um) the core stopped oscillating at
code 7 and VTUNE = 0.1 V. An AC run at 14 GHz gave a varactor Q of 13 in
inversion and 6 in depletion. The varactors are now sg13_lv_nmos devices
(L = 0.13 um, Q of 68 to 118 in the same run), AC-coupled through cap_cmim
and biased at 0.75 VDD through rppd, so the oxide stays under 1.5 V.

1.4 Drain swing too large at code 0
-----------------------------------
With a fixed 6 mA tail the differential drain peak was 1.52 V at code 0 and
0.86 V at code 7 (core bench, tt), and the pair saw 1.58 V drain to source.
The parallel resistance of the tank falls towards code 7 with frequency and
switch loss. Mirror segments now switch with the bank bits, so the tail grows
from code 0 to code 7 and the swing stays within 0.8 to 1.1 V over the codes.

1.5 Low 2f0 output power
------------------------
The first whole-circuit tune run (tt) gave -14 to -21 dBm at RFOUT, with only
25 to 41 mV of 2f0 on CS. CS follows the higher of the two gates, and its 2f0
part cancels when the gate swing is close to VGS(I) - VGS(I/2). At code 7 and
VTUNE high the CS waveform was mostly 4f0 (-28 dBm at RFOUT, core bench). The
pair was widened from 64 to 96 um and the secondary raised from 105 to 185 pH
a half, which makes the gate swing larger than the drain swing. The core
bench then gave -4 to -9 dBm at every point at tt.

1.6 Output power lost at the top level
--------------------------------------
The whole-circuit tune run at tt gave -10.7 dBm at code 7 and VTUNE high,
where the core bench with ideal centre taps gave -5.2 dBm. Two paths at 2f0
were found with the core bench (code 7, VTUNE 1.1 V, tt).

The centre taps were decoupled by 2 pF behind the 5 pH strap, which left about
2 ohm at 2f0 and let the common mode of gates and drains follow. Pout fell to
-9.0 dBm, and to -13.9 dBm with 3.75 pF, where the decoupling resonates with
the supply strap. Each tap now has 15 pF (16 x 25 um cmim), and Pout is
-5.3 dBm.

The varactors return their 2f0 current through VTUNE. Behind a 200 ohm source
the CS swing fell from 129 to 38 mV and Pout to -15.5 dBm. The core now
decouples VTUNE with 4 pF, which gives -6.4 dBm behind 50 ohm, and the benches
drive VTUNE from 50 ohm, as a loop filter output would at these frequencies.

1.7 Slow cascode bias
---------------------
The cascode bias node was the IREF node, fed by 100 uA through 3 kohm into the
mirror diode and decoupled by 4 pF. Its time constant of about 16 ns showed
as a slow rise of the cascode gate after the EN edge (core bench, tt). The
cascode gate is now biased from a diode-connected device fed with 400 uA by a
PMOS mirror, a node of about 700 ohm (1/gm, by estimate).

1.8 Slow settling after a code change
-------------------------------------
In the whole circuit the tank envelope crept from 0.44 to 0.85 V over 20 ns
after start-up at slow_cold, and the windows after a code step were not
settled (startup bench, and a reject run whose code 7 read 27.3 GHz). The
same core with its bank bits held from t = 0 settled in 4 ns, and so did the
whole circuit with the sequencer replaced by wires. The sequencer's bridges
start low and raise the code after the first event, so every switch that
turns on has its source and drain at VMID and is pulled to VSS only through
its 20 kohm bias resistors, about 7 ns for bit 2. Each switch node now has an
NMOS pull-down driven with the switch gate, and the envelope settles by 4 ns
(scratch whole-circuit run, slow_cold, code 7).

1.9 Comparator hysteresis from its SR latch
-------------------------------------------
A NAND SR latch fed straight from the StrongARM outputs loaded them
differently in its two states, which gave more than 7 mV of hysteresis in the
comparator block bench at tt. Each latch output now drives an inverter, the
inverters feed a NOR SR latch, and the output inverter has a matching dummy, so
the load does not depend on the state.

1.10 Comparator node shorted to another by name
-----------------------------------------------
The SR latch node first named Q was the same net as the StrongARM's own Q
node, because SPICE names are case-insensitive. The latch nodes are now STATE
and STATEB.

2. Benches and tools
====================

2.1 Sequencer co-simulation runs once a process
-----------------------------------------------
A ``.noise`` analysis ahead of the transient left the sequencer dead:
d_cosim printed "This VVP simulation has already run and can not be reused"
and its outputs stayed low. The start-up kick is therefore sized from the
``.noise`` run of the tank bench (21.8 pA/sqrt(Hz) at code 7, tt) and typed
into the whole-circuit decks as a constant. The tank roots are measured by the
same bench, not by the tune bench.

2.2 Transient length
--------------------
The first tune deck held 16 points of 5 ns after a 9 ns start and took
261,661 steps at the 0.5 ps maximum step (tt). The settling time after each
step of code or VTUNE is now 1 ns, which gives 68 ns in all.

2.3 Control-language traps
--------------------------
In ngspice control blocks ``<`` and ``>`` are redirections, so comparisons use
``lt`` and ``gt``. A ``.param`` is not visible there, so constants used by the
control block are given with ``.csparam``. A failed ``meas`` keeps its old
value, so every measure starts from a value it cannot return and is checked.

2.4 Project symbols under an empty HOME
---------------------------------------
The kit's rcfile is sourced with no script path, so a symbol folder relative to
the project's xschemrc was never added, and a missing symbol only leaves a
comment in the netlist. Project symbols are placed by their path from the
project root, and the netlist rule fails on any ``IS MISSING`` line.

2.5 ROOT in the sequencer model line
------------------------------------
ngspice neither expands ``$ROOT`` nor keeps upper case in a ``.model``
string. Each whole-circuit deck links the compiled sequencer into its run
folder with ``shell`` before the transient and stops if the link is empty.

2.6 Start-up figure of a tank that never started
------------------------------------------------
With the planted fault the tank never oscillated, yet the first start-up
script reported t90 = 0.06 ns, because 90% of a noise-level envelope is
reached at once. A final envelope under 0.4 V (the oscillation level) now
reports the whole record after the EN edge as the start-up time, a lower bound
that fails the row, and a test covers it.

2.7 Clock edges doubled by the bridge
-------------------------------------
With the adc_bridge defaults, a clock passing through the undefined band
between its two thresholds gave the sequencer two rising edges (0 to x to 1)
in the d_cosim deck. Both thresholds are now at half the supply, with no
undefined band.

2.8 Last spectral window at the end of the record
-------------------------------------------------
The first whole-circuit tune run (tt) gave no figures, because the last window
ended exactly at the stop time and rounding put it a fraction outside the
record. A window end within 1 ps of the record's end is now moved onto its
last point.

2.9 Overlap read as a unit slip
-------------------------------
Sign-off refused an overlap of 1,294 MHz against a 1 MHz limit as a figure
that seemed not to be printed in MHz (tune bench, fast_hot). The tune bench
now states that this figure is printed as it is.

2.10 Reject bench cost
----------------------
The reject bench took 36,809 steps a sample over 16 ns, most of it spent on
the start-up before the first window. EN is now high from the operating point,
and a 2 mA pulse of 50 ps across the tank starts the oscillation, so the first
window ends at 4.5 ns and the run stops at 12.5 ns with 27,604 steps. On the
first four mismatch samples at tt (``signoff sim ... reject --samples 4``,
schematic, 2026-12-21) the worst rejection moved from 38.32 to 38.55 dBc, the
other figures of the worst sample by at most 0.3 dB, and 2f0 by at most
19 MHz. Rejections above 45 dBc moved by up to 2.7 dB, because there the f0
residue is a few microvolts.

2.11 Startup bench cost
-----------------------
The startup bench ran 30 ns at a 1 ps maximum step (42,828 steps at tt). The
envelope ripple needs only the 8 ns after the settling time, so the record now
ends at 20 ns (28,405 steps). At tt t90 stayed at 1.550 ns and the ripple went
from 0.28 to 0.21%, and at slow_cold t90 is 1.715 ns against 1.71 ns in the
first cut (``signoff sim ... startup``, schematic, 2026-12-21).
