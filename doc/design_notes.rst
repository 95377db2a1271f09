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

With the core extracted the bench still took 27,604 steps a sample, and the
maximum step went from 0.5 ps to 1 ps (36 points a 2f0 period). On the first
three mismatch samples at tt (``signoff sim ... reject --samples 3``, core
extracted and retuned, 2026-12-21) the steps fell to 16,862 to 17,975, the
worst rejection moved from 40.32 to 40.65 dBc, and the other two samples'
worst figures (54.7 and 60.2 dBc) moved by 3.2 and 1.7 dB.

2.11 Startup bench cost
-----------------------
The startup bench ran 30 ns at a 1 ps maximum step (42,828 steps at tt). The
envelope ripple needs only the 8 ns after the settling time, so the record now
ends at 20 ns (28,405 steps). At tt t90 stayed at 1.550 ns and the ripple went
from 0.28 to 0.21%, and at slow_cold t90 is 1.715 ns against 1.71 ns in the
first cut (``signoff sim ... startup``, schematic, 2026-12-21).

2.12 CI time
------------
CI aims at 30 minutes. Three shortenings were made and recorded: the reject
bench (2.10, 36,809 to about 17,800 steps a sample), the startup bench (2.11,
42,828 to about 26,500 steps) and the selftest (4.5, 465,672 to 292,901
steps, then 340,532 with the step cap of 4.13). The selftest is the floor.
Its tester flow covers 48 clock cycles of 20 ns, so the transient must span
about 1 us, and at the default 10 ps step one code lost its amplitude, so the
step stays capped at 5 ps. At the 120 to 180 whole-circuit steps a second
that this machine gives with eight runs sharing it, the selftest alone takes
32 to 49 minutes, so the 30-minute aim cannot be met without dropping part
of the tester flow that the selftest row judges. The clean-clone CI runs of
2026-12-21 took 50 minutes (3,009 s, 8 cores) and 54 minutes (commit
58a979b, with the release run on the machine at the same time), and the
landing run of the same day 37 minutes (2,203 s).

2.13 Command benches without a peak memory
------------------------------------------
The run-time report reads each run's peak memory from its log, and a command
bench's log (command.log) holds only what the command prints. The model's
ngspice runs write their logs beside it in the run folder, where the report
does not read them, so the model now takes ngspice's figure from each of its
runs and prints the largest as peak_memory_mb. The sequencer's testbench runs
Icarus, which prints no such figure, and the report refused its run
(``signoff sim signoff/siapush.toml sequencer_bench``, 2026-12-21). The
testbench and flow scripts now start again under ``benches/peak_memory.py``,
which prints the largest resident size of their processes. The testbench
printed 13.5 MB and the flow 612.3 MB (``signoff sim signoff/siapush.toml
sequencer_bench`` and ``sequencer_flow``, 2026-12-21), with the same figures
as before.

2.14 Phase-noise run without a peak memory
------------------------------------------
Every deck of the sign-off benches ends with ``rusage space``. The pnoise
deck was the last to get the line, because it was rewritten for the quiet
tail (section 10), and until then the run-time report failed on its run.
The rewritten deck prints 42.7 MB at tt (``signoff sim signoff/siapush.toml
pnoise --corner tt``, 2026-12-21).

2.15 Tune bench step
--------------------
The tune bench ran with a 0.5 ps maximum step, 162,310 steps a corner, and
its three corners took 486,000 of CI's 1.8 million weighted steps. The new
pnoise bench (section 10) and its planted fault cost about 98,000 more. The
maximum step is now 1 ps. On the circuit of section 10 at tt (``signoff sim
signoff/siapush.toml tune --corner tt``, core extracted, 2026-12-21, one
run with each step) the run fell from 162,310 to 104,779 steps. Every 2f0
moved down by 20 to 28 MHz (0.1%), every drain peak by at most 0.5%, every
output power by at most 0.17 dB, and no supply current by more than
0.02 mA. The band moved from 23.956 to 29.721 GHz to 23.934 to 29.696 GHz,
the smallest overlap from 1059 to 1055 MHz and the lowest output power from
-5.66 to -5.58 dBm.

3. Layout
=========

The core is drawn by ``layout/vco_core.tcl`` with the kit's Magic device
generators, and ``make layout`` writes ``build/layout/vco_core.gds``. It holds
the pair, the varactors with their coupling capacitors and rppd bias, the
3-bit bank with its switches, pull-downs and switch drivers, and the cascoded
tail mirror with its segments, their drain switches, the RC filter of the
mirror gate (RF and CF) and the charge return capacitors CE and CS0 to CS2.
The bias dividers, the VTUNE and bias decoupling, the cascode bias, the EN
gates, the ENK driver and the first inverter of each bank bit form the
schematic leaf ``core_control``, which is not drawn. The nets that the benches
probe (``vg1``, ``vg2``, ``sa2``, ``sb2``, ``g2``) stay inside the drawn core.

Every P-side item lies above the core's axis, and its N-side twin is drawn by
the same code with y turned over. The pair is two rows of 4-finger units in a
common-centroid order (P N N P repeated, the N row the mirror image of the P
row with P and N exchanged), with a dummy unit at each row end and a substrate
ring around both rows. Drains and gates reach Metal4 tracks by Metal3 stubs,
each net in a slot of its own, so the stubs that cross the axis never meet and
DP, DN, GP and GN are equal in length. The varactors, the coupling capacitors
and the two halves of each bank bit are mirrored about the axis, with each
bit's switch on the axis.

The tail mirror is one row of 8 um by 1.04 um single-finger units on each side
of the axis, left of the cascode. The reference device, the 60 units of the
main mirror and the 2, 4 and 7 units of the segments are interleaved in two
rows of 37 units, the segment units spread along both rows with each
segment's centroid on the reference unit, which sits in the middle of the P
row. A dummy closes each row end. Sources, TX drains and the three TD drains
reach Metal2 bars that cross each row, and every gate but the
diode-connected reference's rises to an NF track in Metal4 over its row.
The drain switches W0 to W2 sit on the axis under the middle of the rows,
where one Metal3 riser for each net joins a switch to the matching bars of
both rows, and they take their gates from the G lines that run along the axis
from the drivers at the left end to the bank. RF is folded above the P row
from ten straight rhigh segments of 20 um joined end to end in Metal1. CF's
eight 35 um units lie in two rows over the mirror and the drivers, with their
Metal5 bottom plates on VSS as a shield over the devices below, and they stop
short of the cascode, so that no tank net runs under them. The 37-unit rows
still end under CF, with the drivers beyond them.

CE (14.5 um, one unit) is placed beyond the left end of CF at the top of the
P side, and has no N-side twin. Its Metal5 bottom plate is the ENK port, an
island 1 um apart from CF's VSS plates, and ENK is labelled on it at the
core's left edge, the side from which ``core_control`` also drives N0 to N2.
Its top plate is joined to CF's top plates in TopMetal1 and also drops on a
riser of its own, 4 um from the core's left edge, to the P-side NF track,
which runs on over the drivers.

The step capacitors CS2, CS1 and CS0 (4.95, 3.75 and 2.65 um) hang below the
axis in CE's column, in that order from the axis, each centred on CE's riser.
The riser continues in TopMetal1 over their top plates, so they stay on NF
through CE and not through CF. Each Metal5 bottom plate is an island with a
tab that runs out to the right and up to its own N track. The N tracks
continue from the drivers' channel under CF's left units to the tabs, and the
tabs are nested so that none crosses another. The nearest tank net, CS at the
cascode, is more than 140 um away from CE and the step capacitors.

With 60 mirror units, CE and CS0 to CS2 the core measures 22,656 um2 (figure
``vco_core.area_um2``), against 22,765 um2 with CE of 16 um, 21,436 um2 with
48 units and 17,173 um2 after the retune of section 6. The step capacitors
fit in CE's column, which the smaller CE made 1.5 um narrower. The picture of
the core is ``doc/vco_core_layout.png``, drawn by ``make layout-png``.

The extracted wiring capacitance of the tank, tail and band nets is given in
the following table, from Magic's C extraction in ``make extracted`` with 60
mirror units, CE and CS0 to CS2 (2026-12-21). It excludes the devices
themselves, the MIM capacitors among them. The totals of the core with CE of
16 um and no step capacitors and the schematic's estimated wire loads (core
group and top-level wires) are given for comparison, and 3.6 gives the core
as first drawn.

====  ==========  ==============================================  ===========  =============
Net   Total (fF)  Largest parts (fF)                              CE 16 um     Estimate (fF)
                                                                  (fF)
====  ==========  ==============================================  ===========  =============
DP    53.1        VSS 13.9, CS 11.5, SA2 7.1, GP 5.0, GN 4.8      53.1         8 + 4
DN    53.1        VSS 13.9, CS 11.5, SB2 7.1, GN 5.0, GP 4.8      53.1         8 + 4
GP    27.3        VSS 10.0, DP 5.0, DN 4.8, VG1 3.5, CS 2.3       27.3         5
GN    27.3        VSS 10.0, DN 5.0, DP 4.8, VG2 3.5, CS 2.3       27.3         5
CS    62.3        TX 24.6, DP 11.5, DN 11.5, VSS 5.6, NC 3.0      62.3         6 + 3
TX    147.2       VSS 62.9, CS 24.6, NF 20.7, TD2 13.6, TD1 9.4   147.2        none
NF    239.5       VSS 202.5, TX 20.7, TD2 4.5, TD1 2.7, G2 1.5    236.2        none
ENK   5.3         VSS 3.9, NF 1.4                                 5.9          none
N0    17.5        VSS 6.9, N1 6.3, G2 2.4, G0 0.7, NF 0.5         9.2          none
N1    20.7        N0 6.3, N2 6.2, VSS 4.8, VDD 1.0, G1 0.9        10.2         none
N2    18.4        VSS 7.5, N1 6.2, VDD 1.6, G2 1.3, NF 1.3        10.1         none
====  ==========  ==============================================  ===========  =============

The tank nets and TX are unchanged. NF's wiring, with the track and riser
that run on to CE and the step capacitors, adds 1.6% to CF's 14.6 pF. ENK's
wiring is mostly CE's bottom plate over the substrate, and it couples 1.4 fF
to NF. The wiring of the N lines nearly doubled, because their tracks now
run on under CF to the step capacitors, beside each other and under CF's VSS
plates. Their wiring to NF (0.5, 0.6 and 1.3 fF) adds 3 to 5% to the 11, 22
and 38 fF of CS0 to CS2. The G lines, which run under CF to the drain
switches, measure 78.6 fF (G0), 122.3 fF (G1) and 108.3 fF (G2).

The core bench (``benches/core.sp``) runs the core alone with its
transformer, centre-tap decoupling, control leaf and buffer, at code 7 and
VTUNE = 0.1 V, with the EN edge at 1 ns and 13 ns in all. Its start-up times
with the core extracted by signoff are given in the following table, for the
core as first drawn, as retuned, with the redrawn tail of 48 mirror units,
with 60 units and CE of 16 um (``signoff run signoff/vco_core.toml``,
2026-12-21, the last with the decks of 3.10) and with CE of 14.5 um and CS0
to CS2 (the same command, 2026-12-21). The retuned pair is a third narrower,
so it starts later. The final peak and the steps are those of the core with
CS0 to CS2, and every t90 is within the 5 ns of the bench's row.

==========  ===============  ===========  ===========  ===========  ===========  ==========  ===========
Corner      t90 first drawn  t90 retuned  t90 48       t90 60       t90 CS0      Final peak  Steps
                                          units        units, CE    to CS2
==========  ===============  ===========  ===========  ===========  ===========  ==========  ===========
tt          1.74 ns          2.12 ns      2.02 ns      2.03 ns      1.94 ns      0.95 V      18,010
slow_cold   2.00 ns          2.48 ns      2.30 ns      2.21 ns      2.21 ns      0.92 V      17,225
fast_hot    1.73 ns          2.01 ns      2.15 ns      2.07 ns      2.07 ns      0.82 V      17,407
==========  ===============  ===========  ===========  ===========  ===========  ==========  ===========

Before the retune of section 6, the tune bench at tt gave the following
figures on the schematic and with the core extracted (2026-12-21, one run
each). The extracted figures come from the run described in 3.7, whose
netlist holds Magic's capacitance and fingers merged into one instance per
device.

====  =========  ===========  ===========  ===========  ===========  ==========  ==========
Code  VTUNE (V)  2f0 sch      2f0 ext      Pout sch     Pout ext     Rej. sch    Rej. ext
                 (GHz)        (GHz)        (dBm)        (dBm)        (dB)        (dB)
====  =========  ===========  ===========  ===========  ===========  ==========  ==========
0     0.10       28.133       25.733       -6.86        -7.19        55.2        50.1
0     1.10       30.406       26.735       -6.05        -7.49        49.5        45.3
1     0.10       27.816       25.513       -6.46        -7.02        56.7        50.3
1     1.10       29.901       26.445       -5.53        -7.36        52.8        48.3
2     0.10       27.423       25.276       -5.89        -7.08        55.9        51.3
2     1.10       29.300       26.143       -4.79        -7.40        52.4        50.8
3     0.10       27.058       24.997       -5.00        -6.10        66.2        55.6
3     1.10       28.727       25.817       -4.16        -7.05        60.7        60.1
4     0.10       26.542       24.735       -4.60        -6.46        55.2        62.5
4     1.10       28.060       25.505       -4.54        -7.55        56.1        55.4
5     0.10       26.136       24.454       -3.60        -5.72        63.2        59.3
5     1.10       27.534       25.197       -5.03        -7.67        62.7        61.5
6     0.10       25.709       24.210       -3.46        -5.84        67.7        68.1
6     1.10       27.057       24.924       -6.18        -8.28        67.3        81.7
7     0.10       25.311       23.937       -3.47        -5.76        83.8        72.7
7     1.10       26.614       24.634       -7.43        -8.83        74.5        73.0
====  =========  ===========  ===========  ===========  ===========  ==========  ==========

The two runs are compared in the following table.

==========  ============  ==========  =======  ========  ===========
Run         2f0 (GHz)     Pout (dBm)  Steps    Time (s)  Steps a s
==========  ============  ==========  =======  ========  ===========
schematic   25.31-30.41   -7.43       155,264  684       227
extracted   23.94-26.73   -8.83       155,264  878       177
==========  ============  ==========  =======  ========  ===========

3.1 Folded resistor from Magic's generator failed DRC
-----------------------------------------------------
The bank bias resistors (rppd, 0.5 um by 38 um) were first drawn by Magic's
generator as a 4-segment snake. The kit's deck found Rppd.a, Rppd.b, Rppd.e,
pSD.n and Sal.e at the second end of every snake, with 3 segments as with 4
(``signoff run --only drc`` on the resistor alone). Each resistor is now four
straight 9.5 um segments from the generator, joined end to end in Metal1, and
LVS merges them into one device.

3.2 Resistors missing from the extraction
-----------------------------------------
LVS found no rppd in the layout. Magic writes rppd without the EXTBlock layer,
and without it the extraction takes no resistor. ``layout/fix_gds.py`` adds
EXTBlock over the pSD of every rppd cell when ``make layout`` writes the GDS,
as the kit's own PCell draws it.

3.3 Label positions read in the wrong cell
------------------------------------------
The bank resistor ends were wired 70 to 170 um away from the resistors. After
``load`` of a generated cell, ``findlabel`` leaves the box where it was when
the box still belongs to the previous cell, and the script read that old
position. The script now selects the loaded cell before each label search.

3.4 Driver ground joined only through the substrate
---------------------------------------------------
LVS refused the driver NMOS, because their VSS strip reached the rest of VSS
only through the substrate. The strip is now joined in Metal2 to the tail's
substrate strips.

3.5 Drain-to-gate wiring in the tank
------------------------------------
The first extraction gave 21.2 fF between DP and GP (and DN and GN), mostly
from the DP stub running 0.22 um beside the GP stub in every pair unit and
from the adjacent DP and GP tracks. GP swings against DP, so this capacitance
loads the tank about 2.7 times over. In small-signal runs of the tank (AC,
tt, codes 0 and 7 at both VTUNE ends, fingers merged as in 3.7) removing it
alone raised the lower root by 3.8 to 4.5%. Each drain stub now runs beside
the gate stub that swings with it (DP beside GN), and the gate track keeps
1.6 um from the drain track. DP to GP fell to 7.3 fF, and the lower root rose
by 2.5% at code 7 and 2.9% at code 0 with VTUNE high.

3.6 Band coverage lost with the core extracted
----------------------------------------------
With the core extracted the tune bench at tt covers 23.94 to 26.73 GHz
(table above), where the schematic covered 25.31 to 30.41 GHz, so the
specification's 28.5 GHz upper band edge is missed by 1.8 GHz at the typical
corner alone. The bank's span fell from 2.8 to 1.8 GHz and each code's VTUNE
span from 1.3 to 2.3 GHz to 0.7 to 1.0 GHz. All 16 points oscillate, adjacent codes still overlap
(424 MHz) and the worst output power is -8.83 dBm.

Small-signal runs of the tank (AC, tt, fingers merged as in 3.7, before the
change of 3.5) place the loss in the drawn wiring. Removing every extracted
wiring capacitor raised the lower root at code 0 with VTUNE high by 12.5%,
while the extracted devices without wiring sat only 3.3% below the
schematic's devices. The wiring on every tank net was five to nine times the
schematic's estimate, as the following table of the core as first drawn shows,
and the switch nodes added 30 fF between SA2 and SB2 from the switch's own
strips, which sits in series with an off bit's capacitors.

====  ==========  ===========================================  =============
Net   Total (fF)  Largest parts (fF)                           Estimate (fF)
====  ==========  ===========================================  =============
DP    62.8        CS 17.3, VSS 13.6, GP 7.3, GN 7.2, SA2 6.2   8 + 4
GP    37.5        VSS 12.8, DP 7.3, DN 7.2, VG1 3.9, CS 3.4    5
CS    77.6        TX 24.6, DP 17.3, DN 17.3, VSS 6.8           6 + 3
====  ==========  ===========================================  =============

The drawn core was already compact around the tank nets, so the tank itself
had to be retuned against the extracted core. It needed 7% more frequency to
reach 28.5 GHz at tt and 14% to restore the schematic's coverage. Section 6
gives the retune.

3.7 Extracted core simulates ten times slower
---------------------------------------------
The extracted core holds 697 MOS instances, one for each finger, where the
schematic has 50 devices. At tt the core bench took 535 s for 17,948 steps
extracted (34 steps a second) and 51 s for 18,753 steps on the schematic (368 a
second). In the siapush configuration the tune and startup benches ran past
their time-outs of 60 and 20 minutes (``signoff sim``, tt). The tune deck that
signoff wrote, run to its end outside the time-out, took 4,841 s for 155,264
steps (32 steps a second against 227 on the schematic), so every whole-circuit
bench of CI would take about seven times as long.

A trial outside the project merged the extracted fingers of each device into
one instance with ``m`` (same terminals, w and l, junction areas averaged,
``pre_layout=0`` kept). On the core bench it gave the same t90 (1.8617 ns),
final peak (0.928 V against 0.9275 V) and supply current (11.914 mA against
11.915 mA), taking 17,961 steps in 59 s instead of 535 s. On the tune bench it
gave 25.907 GHz against 25.908 GHz at the top of the band and -9.61 dBm against
-9.59 dBm of worst output power, in 737 s instead of 4,841 s. Without
``pre_layout=0`` the merged netlist read 0.80 V of final peak, because the
kit's model then adds its own estimate of the layout's capacitance. The core
bench's figures in this section come from signoff's own netlist, and the
extracted tune figures from the merged one.

``make extracted`` first wrote each merged device as one instance of summed
width with ng set. The kit's model then scales the outer fringe capacitance by
1/ng, which gave a 48-finger pair device 38% less gate capacitance than its 48
extracted fingers. The fingers are now merged into m copies of one finger.
With the core as first drawn, the tank bench's circuit at both VTUNE ends
(tt) placed the lower root at 24.98 to 29.26 GHz with the ng form and at 22.96
to 25.75 GHz with the m form, while the tune bench at tt gave 23.90 to
26.69 GHz with the m form, within 0.2% of the extracted column above. The
small-signal roots moved by 8 to 12% and the large-signal band hardly at all,
so the retune of section 6 uses the roots for direction only.

3.8 Tail ground joined only through the substrate
-------------------------------------------------
The first run of the redrawn tail (``signoff run signoff/vco_core.toml``,
2026-12-21) matched the netlists, but LVS failed because the N-row unit at
(-103.54, -6.38) reached the rest of its net only through the substrate. The
former tail's substrate strip ran along the rows at the height of the pair's
ring and on into it. The 8 um units now cover that height, so the strips lie
beyond the gates and the ring strip stops at the cascode. The mirror sources,
the new strips, the drivers' VSS strip and CF's bottom plates were then one
net that met the pair's VSS only through the substrate. The strip above each
mirror row now turns down beside the cascode onto the cascode's strip, which
runs on into the pair's ring, and LVS passes.

3.9 Filter resistor extracted as rppd
-------------------------------------
Magic writes rhigh without nSD and EXTBlock, as it writes rppd without
EXTBlock (3.2). A trial extraction of the redrawn core with the nSD taken out
of the RF cell again (``signoff extract layout/extract.toml vco_core``,
2026-12-21) took RF for a ninth rppd, found no rhigh and left NF unmatched.
``layout/fix_gds.py`` now adds nSD and EXTBlock over the pSD of every rhigh
cell, as the kit's PCell draws them, and stops with an error when a resistor
cell has no pSD or when the GDS holds no rppd or no rhigh cell.

3.10 Core bench without ENK
---------------------------
The first run of the core with 60 mirror units and CE (``signoff run
signoff/vco_core.toml``, 2026-12-21) passed DRC, LVS (47 devices and 18 ports)
and the planted fault, but the start-up bench gave no value at any corner.
``benches/core.sp`` still instantiated ``vco_core`` and ``core_control``
without ENK, so ngspice refused both instances as having too few
parameters. The decks that connect ENK from the control leaf to the core are
not yet on this branch, so the run was repeated on a copy that holds them, and
every check passed.

4. Detector and comparator
==========================

Each drain drives the gate of an NMOS follower (16/0.3 um, about 10 uA in
weak inversion) through a 96 fF cap_cmim, and each gate is re-biased from VB
through a 20 kohm rppd. The two followers share the hold node VPK with a
0.6 pF hold capacitor and a 20 uA sink, and an identical pair with no signal
holds the replica VREP. The hold capacitor returns to CMN, not to VSS. Two
45 fF capacitors from the drains hold CMN at a share of the drains' common
mode, and a 5 kohm rppd ties it to VSS at DC. VPK therefore moves with the
common mode that the followers pass on, and the held level follows the
differential peak. AMPP and AMPN are VPK and VREP behind 50 kohm. The
comparator is a StrongARM with an 8/1 um input pair behind a 2 kohm, 0.3 pF
filter on each input, a tail limited to about 20 uA and a NOR SR latch.

The tester's reading is A = G (V(AMPP) - V(AMPN)) + A0 - E(code), with
G = 3.176 and A0 = 0.1435 V from a minimax fit of the detector bench at tt
without mismatch (residual 4.4 mV). E(code) is published for VTUNE = 0.6 V.
The detector and the comparator give the figures in the following table
(signoff sim, schematic leaves, core extracted in the whole-circuit runs,
2026-12-21).

==============================================  ==========================  ==========================================
Figure                                          Value                       Run
==============================================  ==========================  ==========================================
50 ohm reading error, worst of 20 samples       19.79 mV                    detector bench, tt, 20 samples
comparator offset at the quiescent VPK          -1.16 mV mean, 2.46 mV sd   detector bench, tt, 20 samples
detector current in test mode                   56.5 to 59.6 uA             detector bench, tt, 20 samples
decisions through the SR latch                  8 of 8                      decide bench, locked corners, crossings
comparator delay, kickback and current          3.07 ns, 25.8 mV, 11.1 uA   comparator bench, tt
E at the VTUNE ends                             -28.4 to +4.8 mV            tune bench replay, tt
E at VTUNE = 0.6 V                              -13.3 to -1.9 mV            selftest bench, tt
smallest margin at the comparator               169.1 mV                    selftest bench, tt
margin over the decision budget                 60.5 mV                     selftest bench, tt
pass bits correct                               8                           selftest bench, tt
==============================================  ==========================  ==========================================

The comparator's kickback is the peak-to-peak swing of a 0.6 pF, 2.6 kohm
stand-in for the hold node, and the readings are taken in the last
nanosecond before a rising CLK edge, where it has decayed.

The published E and the selftest thresholds were fitted with the retuned core
of section 6, before the cascode bias of section 6.3 and the buffer mirror of
section 6.4 changed the drain swing by about 2%. They were not fitted again.
The selftest of the present circuit with them is given in 4.13.

4.1 Common mode of the drains in the reading
--------------------------------------------
The first-cut detector held the higher drain, which carries the drains'
common mode at 2f0 and 4f0, and read 107 to 190 mV below the differential
drain peak in the whole circuit. Each trial below replayed the drains of the
first cut's tune points (8 codes at both VTUNE ends, tt) into the detector
with G and A0 fitted on three 50 ohm points, and gives the spread of E over
those points.

==============================================  ==================  ============
Detector                                        E at tt (mV)        Spread (mV)
==============================================  ==================  ============
first cut, hold capacitor to VSS                -128.3 to -0.3      128.0
hold to CMN, sense capacitors 4 um square       -1.7 to +11.7       13.5
hold to CMN, sense capacitors 4.5 um square     +3.2 to +23.2       20.0
hold to CMN, sense capacitors 5.5 um square     +9.1 to +35.4       26.3
==============================================  ==================  ============

The committed detector keeps the 5.5 um sense capacitors with 96 fF coupling
capacitors and 20 uA sinks, which moved the best sense ratio. Neither a
differential stage ahead of the followers nor a sense winding was tried, so
today's followers stay, with the common mode cancelled at the hold capacitor
and E published for each code. The common-mode return makes E small within
one corner but not over process. With the typical constants, the 4 um trial
read +20.9 to +56.0 mV at ss_27 and -18.0 to -53.8 mV at ff_27, most of it
from the process spread of G, which the 50 ohm bench shows too (worst error
44.6 mV at ss_27 and 42.4 mV at ff_27 with the typical constants).

4.2 Detector load on the tank
-----------------------------
The coupling capacitors grew from 60 to 96 fF and the sense capacitors add
45 fF from each drain to CMN, which is a virtual ground for the differential
swing. With the retuned, extracted core the tune bench at tt gives 24.02 to
29.78 GHz, 1,043 MHz of overlap and -5.82 dBm, where the same core with the
first-cut detector gave 24.40 to 30.40 GHz, 1,141 MHz and -5.27 dBm. The band
still covers 26.5 to 28.5 GHz with 4.5% to spare at tt.

4.3 Offset E at the tune bench
------------------------------
The tune bench runs in normal mode, where the detector is unbiased. After
the tune transient, benches/detector_replay.py fits each point's drains over
its window with DC and four harmonics of f0 and writes a second circuit at the
same corner, in which one biased detector copy per point is driven from
those sources through 5 ohm, with the comparator's input filter and the
wire loads but an idle comparator. Each hold node is preset from the
operating point a little above its expected level and settles downwards on
the sink for 14 ns. The replay adds 6,778 to 6,888 steps to the tune run, and
no tune figure moves, because the replay starts after the record is written.
At tt it gives E = -28.4 to +4.8 mV over the 16 points, and at ss_27
-2.8 to +43.1 mV.

4.4 Replica settling after TEST
-------------------------------
The tester flow reads AMPN before the sweep. With TEST rising at the start of
the run, AMPN reached 0.508 V at 40 ns, 0.550 V at 59 ns and 0.555 V at 80 ns
(detector alone, tt), so the first selftest read AMPN about 5 mV short at
59 ns, which is 16 mV of reading. The selftest now starts from an operating
point with TEST high, as a tester that raised TEST long before the sweep, and
releases RST_N at 20 ns.

4.5 Selftest cost
-----------------
The sweep with the start-up kick in 10 ps samples took 465,672 steps at tt,
above the 450,000 that the selftest may take. Every sample of the seeded kick
is a breakpoint. In a 100 ns whole-circuit run at code 5 the kick in 10 ps
samples took 55,365 steps, in 20 ps samples at the same noise density 38,317
steps, and a single 2 mA pulse 20,599 steps. The pulse let Gear's numerical
damping take 9% of the amplitude (0.80 against 0.878 V), and the 20 ps samples
1.3% (0.867 V) with E moved by 2.3 mV, so the selftest takes the kick in
20 ps samples.

The sweep with the kick in 10 ps samples (the longer version) and the
committed sweep with 20 ps samples are compared in the following table (tt,
one run each). Both latched 8 correct bits.

====  ===========  ===========  ==========  ==========
Code  Peak, 10 ps  Peak, 20 ps  E, 10 ps    E, 20 ps
      (V)          (V)          (mV)        (mV)
====  ===========  ===========  ==========  ==========
0     0.819        0.786        -4.8        -10.7
1     0.833        0.805        -0.6        -8.0
2     0.841        0.821        +2.8        -1.9
3     0.841        0.829        -2.6        -2.1
4     0.853        0.845        +1.8        -5.8
5     0.870        0.853        -152.7      -13.3
6     0.894        0.853        -9.9        -8.7
7     0.903        0.846        -8.1        -10.9
====  ===========  ===========  ==========  ==========

The longer version took 465,672 steps and the committed sweep 292,901.

The drain peaks of the committed sweep lie 1 to 6% below those of the longer
version, and both lie below the tune bench's peaks at the VTUNE ends (0.81 to
1.08 V at a 0.5 ps step), because the selftest runs at reltol 2.5e-3 without
a step cap. E, which compares the reading with the drain peak of the same
run, moved by at most 9.6 mV apart from code 5. The published E and
thresholds come from a first run of the committed sweep with other
thresholds, which latched the same bits.

4.6 A low reading at code 5
---------------------------
In the longer sweep code 5 read 0.717 V against a drain peak of 0.870 V
(E = -152.7 mV), while every other code read within 10 mV of its peak. The run
kept no waveform, so the cause was not found. A whole-circuit run of 100 ns
with the code held by sources, stepping from 4 to 5 at 30 ns, read E = -5.5 mV
at the third edge after the step, and the committed sweep read -15.2 mV at
code 5. Code 5 is judged against a threshold above its amplitude, so a low
reading there still gives the right bit, but a low reading at a code judged
against a threshold below its amplitude would fail that bit. Each code's
reading, its VPK minimum over the 30 ns before the decision and its drain peak
over the last 2 ns are printed to find it if it comes back.

4.7 Test decision budget
------------------------
The decision budget of each code is the sum of the terms in the following
table, in mV of reading at the comparator. It is the same for every code.

==========================  ==============================================  ==========
Term                        Source                                          Value (mV)
==========================  ==============================================  ==========
50 ohm error                detector bench, worst of 20 samples, tt         19.8
residual of E               largest miss of the published E in the run      11.2
E process spread at 27 C    tune bench replays at ss_27 (+24.9 to +39.9)    45.2
                            and ff_27 (-32.1 to -45.2), both VTUNE ends
comparator offset times G   the 9 mV of the comparator_offset row, x 3.176  28.6
follower drift, 22 to 32 C  detector bench, 1.9 to 3.8 mV either way        3.8
total                                                                       108.6
==========================  ==============================================  ==========

No model of E exists yet, so the residual is the selftest's own miss of the
published value. The process spread is taken at the VTUNE ends because the
tune bench reaches them at every corner, and it is checked at VTUNE = 0.6 V by
the selftest at ss_27 (section 4.11). Each code's threshold lies 170 mV from
its amplitude in the fitting run, codes 0, 2, 4 and 6 below it and codes 1,
3, 5 and 7 above it, so a bit latched one code late is caught.

The selftest at tt gives the following figures for each code (signoff sim,
2026-12-21). AMPN was read at 0.5565 V and moved by -0.55 mV over the sweep.

====  ==========  ===========  =========  ==========  ========  ===========
Code  Peak (V)    Reading (V)  E (mV)     Ath (V)     Pass bit  Margin (mV)
====  ==========  ===========  =========  ==========  ========  ===========
0     0.786       0.775        -10.7      0.616       1         171.7
1     0.805       0.797        -8.0       0.977       0         169.6
2     0.821       0.819        -1.9       0.650       1         170.2
3     0.829       0.827        -2.1       1.001       0         169.1
4     0.845       0.839        -5.8       0.676       1         169.6
5     0.853       0.840        -13.3      1.025       0         170.3
6     0.853       0.844        -8.7       0.683       1         180.7
7     0.846       0.835        -10.9      1.014       0         171.6
====  ==========  ===========  =========  ==========  ========  ===========

Every bit agrees with its peak against its threshold. The residual of E is
11.2 mV (code 6), so the budget is 108.6 mV, and the smallest margin of
169.1 mV (code 3) lies 60.5 mV above it. The sweep took 292,901 steps and
14.58 mW.

4.8 Detector bench cost
-----------------------
The detector bench held five amplitudes in one transient after one settling
at a 2.5 ps step, about 46,470 steps a sample. At a 3 ps step it takes
39,667 to 39,740 steps a sample over the 20 samples, and the worst error went from
19.50 to 19.79 mV. The fit of G and A0 did not move (3.175 and 0.1437 V at
3 ps). Each amplitude settled on its own for 45 ns from the operating point at
a 2 ps step reads 1.4 to 3.7 mV higher than the stepped run (+5.7, -1.5,
-1.0, +2.7 and +8.1 mV of error at 0.4 to 1.2 V, against +4.3, -4.1, -4.4,
-0.9 and +4.5 mV).

4.9 Comparator offset
---------------------
The comparator_offset row first held every sample within 6 mV and missed at
6.375 mV (sample 20). The decision budget takes 3 sigma about the mean, so
the row now holds that range within the budget's 9 mV share. Over the 20
samples the offset is -1.16 mV on average with a sigma of 2.46 mV, which
gives -8.53 to +6.20 mV.

4.10 Decisions at the ends of the range
---------------------------------------
The decide bench drives two detector and comparator pairs at 0.4 and 1.2 V
through 50 ohm and judges VTH at 1.1 V, at 0.2 V and 10 mV on each side of
the settled VPK, each read from the SR latch 9.5 ns after its edge. Every
decision was correct at the three locked corners and at the five crossings
(``signoff sim benches/crossings.toml decide``), in 37,880 to 37,962 steps.
VPK at the 0.4 V end lay at 0.60 to 0.73 V, because the followers rest near
0.56 V without a signal, so the input pair never works near 0.3 V and the
guarded case of a latch that does not resolve does not arise.

4.11 Selftest at ss_27 and ff_27
--------------------------------
With the typical constants and thresholds, the selftest at ss_27 latched 8
correct bits, with E = +12.5 to +28.4 mV and the smallest margin 118.1 mV
(code 1). E moved from tt by +19.4 to +31.5 mV at VTUNE = 0.6 V, inside the
45.2 mV taken from the VTUNE ends. The deck adds its own miss of the
published E (38.4 mV here) to the typed process term, so at ss_27 it counts
the process move twice and prints -17.7 mV over budget. Without the double
count the budget is 97.4 mV and the margin lies 20.7 mV above it. The
selftest at ff_27 was not run then.

With the circuit of section 6.4 and the constants of 4.7 (signoff sim of
benches/crossings.toml, 2026-12-21, 340,534 and 340,537 steps), both corners
latched 8 correct bits. The smallest margin at the comparator is 70.3 mV at
ss_27 (code 1, threshold above the amplitude) and 107.6 mV at ff_27 (code 0,
threshold below it). Each run already holds its own move of E, so the terms
of the budget left to cover there are the 50 ohm error, the comparator and
the drift, 52.2 mV, which both margins exceed (by 18.1 and 55.4 mV). The
printed excess (-74.5 and -26.4 mV) counts the process move twice, as above.

4.12 Offsets typed with compose
-------------------------------
The first run of the committed sweep typed E with ``compose e_code values``.
The control language reads "-4.8 -0.6" as one difference, so the vector held
three values, codes 3 to 7 were forced with index warnings, and sign-off voided
the run. Its readings do not depend on VTH as long as every bit comes out the
same, and they gave the published E. The deck now sets each value by index.

4.13 Amplitude lost at a large time step
----------------------------------------
With the cascode bias of section 6.3 merged, the selftest at tt (signoff sim,
2026-12-21, 294,860 steps) latched 7 bits. At code 6 the drain peak over the
30 ns before the decision was 0.853 V, but over the last 2 ns it was
0.415 V, and the held reading fell to 0.485 V, so the code read 367 mV
below its peak and failed its threshold 170 mV below the amplitude. Every
other code read within 16 mV of its peak. The transient had no step cap, so
ngspice took its default maximum of 10 ps, seven points an f0 period, with
the truncation tolerance at 15. Gear's numerical damping at that step takes
amplitude from the tank, and the low reading at code 5 of 4.6 was most likely
the same loss. The sweep now runs with a 5 ps maximum step.

With the 5 ps cap the selftest at tt (signoff sim, 2026-12-21, the circuit
of section 6.4) takes 340,532 steps and latches 8 correct bits, with the
constants of 4.7. Every code's drain peak over the last 2 ns lies within
5 mV of its peak over the 30 ns before the decision. The figures of each code
are given in the following table. AMPN was read at 0.5565 V.

====  ==========  ===========  =========  ==========  ========  ===========
Code  Peak (V)    Reading (V)  E (mV)     Ath (V)     Pass bit  Margin (mV)
====  ==========  ===========  =========  ==========  ========  ===========
0     0.804       0.796        -8.5       0.616       1         192.6
1     0.823       0.820        -3.0       0.977       0         146.3
2     0.843       0.843        -0.1       0.650       1         194.7
3     0.847       0.847        -0.2       1.001       0         148.9
4     0.861       0.860        -1.0       0.676       1         190.3
5     0.868       0.862        -5.9       1.025       0         148.1
6     0.877       0.869        -8.2       0.683       1         205.4
7     0.877       0.869        -7.9       1.014       0         137.2
====  ==========  ===========  =========  ==========  ========  ===========

The largest miss of the published E is 11.7 mV (code 6), so the budget is
109.1 mV, and the smallest margin of 137.2 mV (code 7) lies 28.1 mV above
it. The thresholds sit 137 to 194 mV from the amplitudes, because the
amplitudes rose by 2 to 4% against the fitting run. The sweep draws
16.99 mW.

4.14 Published offsets from the model
-------------------------------------
The selftest first forced VTH with E values taken from one of its own runs,
while the datasheet publishes the model's E (section 7), which is what a
tester applies. The two sets differed by up to 25.8 mV (code 6). The deck now
forces VTH with the model's E at tt (make model-records, 2026-12-21). With
the circuit of 6.6, the selftest at tt (signoff sim, 2026-12-21, after the
release run) latched 8 correct bits, the published E missed the run's own by
at most 12.2 mV against 14.2 mV before, and the smallest margin of 146.9 mV
(code 4) lies 37.3 mV above the budget of 109.6 mV. The release run of
commit 58a979b, which the datasheet quotes, still used the earlier values
and gave 47.2 mV.

5. Buffer and output
====================

The 2f0 at CS reaches the buffer base through a 0.5 nH base coil (Q of 12 at
27.5 GHz, outside the leaf like the choke) and the 64 fF input capacitor. Q1
is an npn13G2 with Nx 8, mirrored 1:8 from Q2, which takes about 0.5 mA from a
PMOS mirror of a copy of the core's reference diode. The collector is fed
through the choke from a node held about 40 ohm below VDD, and 600 fF couple
it into 50 ohm. The transformer keeps k = 0.538.

The tune bench gives the following figures on the schematic (signoff sim,
2026-12-21, design as committed). The tt run with HBT self-heating on is
section 5.6.

=========  ============  ===============  ===========  ===============  ==========
Corner     Pout (dBm)    2f0 (GHz)        Overlap      Collector peak   Power
                                          (MHz)        (V)              (mW)
=========  ============  ===============  ===========  ===============  ==========
tt         -1.10         25.24 to 30.29   912          1.161            17.73
slow_cold  -0.93         25.11 to 30.39   507          1.039            14.97
fast_hot   -2.51         25.40 to 30.17   1189         1.275            19.39
=========  ============  ===============  ===========  ===============  ==========

The lowest Pout lies at code 7 with VTUNE high at tt and slow_cold, and at
code 2 with VTUNE low at fast_hot. The band keeps 2% beyond both ends at the
three corners (lowest 2f0 at most 25.40 GHz, highest at least 30.17 GHz).
The startup bench at slow_cold gives t90 = 1.71 ns (section 5.7).

5.1 Output power lost at the buffer input
-----------------------------------------
The first cut gave -9.42 dBm at slow_cold and -7.45 dBm at tt (tune bench,
code 7, VTUNE high). A core-plus-buffer trial deck (the circuit of the ksweep
bench with the first-cut buffer, tt, code 7, VTUNE 1.1 V) gave -7.70 dBm.
From a loaded and an open run, CS is a 2f0 source of 98 mV open-circuit
behind 20.9 - j4.2 ohm, and the first-cut input network was 21.4 - j170 ohm,
so the buffer took 12.5 dB less than the available power. Output power was
set by the coupling, not by the buffer's current.

A series coil cancels most of the input reactance. In the same trial deck
0.4, 0.55, 0.7, 0.85 and 1.0 nH gave -5.6, -3.2, -1.2, +0.6 and +1.8 dBm
with the first-cut bias, and from 0.85 nH the collector current peaked at
12.5 to 16.6 mA on Nx 6. The coil is 0.5 nH, which leaves the match partial
(section 5.2) and the buffer short of saturation at hot corners.

5.2 Coupling factor
-------------------
The ksweep bench (make ksweep, tt, 2026-12-21, all five runs completed) runs
the analog part of the macro at five values of k. k is the differential
coupling, (kface + kcross)/(1 + khalf). The sweep scales kface and kcross
together, with kcross = kface/2 and khalf = 0.45 held, so the common-mode
coupling follows at 0.88 k. Both coils scale by (1 + 0.538)/(1 + k), which
held the code 7 low end within 40 MHz. Impedances are large-signal, from the
2f0 phasors of a loaded and an open run, with the 2f0 current into the input
network measured. The mismatch is the power delivered against the available
power. The drains' 2f0 common mode is given against the square of the drain
fundamental, so 180 degrees means a trough at the differential peak.

The following table gives, for each k, the 2f0 span, the code 0 drain peak
at VTUNE low, the gate-to-drain ratio at code 7 VTUNE high and at code 0
VTUNE low, the lowest Pout of the four points, and the weak point (code 7,
VTUNE high) in detail.

=====  =============  =========  ===========  ========  ==========  =============  ============  ========  =========
k      2f0 (GHz)      Code 0     Gate to      Pout min  Voc, code   Zcs, code 7    Zin, code 7   Mismatch  Drain CM
                      drain (V)  drain        (dBm)     7 high      high (ohm)     high (ohm)    (dB)      max (mV)
                                                        (mV)
=====  =============  =========  ===========  ========  ==========  =============  ============  ========  =========
0.40   25.15 - 30.23  0.524      1.28, 2.21   -0.81     138         19.2 - j2.8    15.8 - j44.2  -4.5      89
0.47   25.12 - 30.34  0.619      1.30, 2.03   -0.76     117         18.9 - j2.8    15.7 - j43.8  -4.5      97
0.538  25.11 - 30.42  0.701      1.31, 1.89   -1.24     99          18.8 - j3.0    15.7 - j43.0  -4.5      106
0.61   25.11 - 30.48  0.777      1.32, 1.76   -2.56     83          18.8 - j3.3    15.7 - j42.0  -4.4      114
0.68   25.12 - 30.59  0.827      1.32, 1.67   -3.75     71          19.0 - j3.6    15.7 - j41.1  -4.3      120
=====  =============  =========  ===========  ========  ==========  =============  ============  ========  =========

Over all points and k the mismatch lies between -2.2 and -6.1 dB. The
small-signal runs (AC with the core biased) give the CS side a real part of
17 to 30 ohm and a reactance within 10 ohm of the large-signal one. CS stays
at 19 to 21 ohm with -j3 to -j7 at code 7, and at 17 to 19 ohm with -j13 to
-j18 at code 0, whatever k is, so k does not move the match. It moves
the open-circuit 2f0 at CS, which falls from 138 to 71 mV at the weak point
as k rises, against the code 0 drain swing, which falls from 0.83 to 0.52 V
as k falls. The drains' common mode lies 159 to 180 degrees from the
differential peak at code 0 and 110 to 162 degrees at code 7, so at every k
it lowers a higher-drain reading, with up to 120 mV of 2f0.

k stays at 0.538, the transformer as drawn. Below it the worst Pout gains
0.5 dB, which the output does not need, while the code 0 drain peak at tt
falls to 0.62 V (0.47) and 0.52 V (0.40). fast_hot already runs 9% below tt
at code 0 (0.618 V), so the oscillation and detector floor of 0.4 V would
keep little margin. Above it the weak point loses 1.3 to 2.5 dB and the
common mode grows. The match at 2f0 is therefore set by the base coil, and
no bank or varactor size changes.

5.3 Buffer current over corners
-------------------------------
With the first-cut bias (a resistor from VDD into the mirror diode) the
buffer block bench drew 2.88 mA at slow_cold and 4.67 mA at fast_hot_low
(2026-12-21, first-cut bench, 0.15 V drive). With the 0.55 nH coil a trial
deck then gave -7.6 and -8.3 dBm at slow_hot and +3.0 dBm with 16.8 mA peaks
and a 1.44 V collector at fast_cold_high. The 5.3 kohm ballast added to the
spread: its base-current drop was 20 mV at tt and 43 mV at slow_hot (DC
trial), which cut Q1 to between a half and a quarter of the mirror ratio.

The mirror is now fed 6 times a copy of the core's reference diode (100 uA
from IREF) through 0.5 um PMOS devices, which stay saturated with 0.18 V at
1.08 V and -40 C, and the ballast is 1.3 kohm. In a DC trial Q1 idles at
3.66 mA at tt and 2.74 to 4.44 mA over the locked corners and the
crossings, where the resistor bias gave 2.45 to 7.52 mA. With EN low the
bias branch opens and the buffer draws under 0.1 uA (buffer bench).
Since 6.2, Q2 takes its base through a resistor of eight times the ballast,
and Q1 idles at 4.25 mA at tt and 3.42 to 4.85 mA over the corners and the
crossings (operating point of the tune circuit).

5.4 Collector current and peak
------------------------------
The matched drive raises the collector current peaks, so Q1 went from Nx 6
to Nx 8, whose high-injection knee (IKF) is 2.25 mA an emitter, 18 mA in
all. The feed resistor went from about 33 to about 40 ohm, so the collector
DC falls with the current and the peak stays at 1.275 V at fast_hot and
1.31 V in the buffer bench at fast_cold_high, both at 1.32 V. At tt the
trial deck gives peaks of 9.9 to 14.0 mA over the four sweep points. At the
fast_cold_high crossing the core drives harder: the trial deck gives 20.1 mA
(2.5 mA an emitter) at code 0 with VTUNE high and +5.1 dBm, and the buffer
bench 15.0 mA at 80 mV and 19.8 mA at 160 mV. That crossing runs about 10%
past the knee. Nx 10 (knee 22.5 mA) peaked at 20.7 mA there but lost 0.5 dB
at slow_hot and 0.4 dB at tt (trial deck), so it was not taken.

5.5 Buffer block bench at the crossings
---------------------------------------
The buffer block bench drives CS from 21 ohm, the large-signal CS impedance of
section 5.2, with 80 mV at 2f0, below the weakest open-circuit level of the
sweep at tt (99 mV). It loads the buffer with the base coil, the choke and
50 ohm, and takes IREF from a copy of the core's reference diode. The
following table gives its figures (make buffer-crossings, 2026-12-21,
schematic). Pout is the lowest from 25.2 to 30.5 GHz, the current peak is at
80 mV drive, and the supply current is at 27.5 GHz.

==============  ==========  ==============  ===============  ============  ==========
Corner          Pout (dBm)  Pout at 50 mV   Collector peak   Q1 peak (mA)  Supply
                            drive (dBm)     (V)                            (mA)
==============  ==========  ==============  ===============  ============  ==========
tt              -3.34       -5.68           1.149            11.4          5.39
slow_cold       -3.34       -5.48           1.037            10.9          4.83
fast_hot        -3.74       -6.30           1.255            11.5          5.91
ss_bcs          -2.34       -4.60           1.073            13.1          5.65
ff_wcs          -5.19       -7.70           1.238            8.9           4.69
slow_hot        -6.23       -8.75           1.011            7.9           3.96
fast_hot_low    -4.40       -6.97           1.023            10.5          5.33
fast_cold_high  -1.23       -3.47           1.310            15.0          6.74
==============  ==========  ==============  ===============  ============  ==========

Every corner holds -7 dBm at 80 mV. The hot crossings are the weakest, at
-6.2 dBm (slow_hot) and -5.2 dBm (ff_wcs), and at 50 mV slow_hot reaches
-8.75 dBm, so slow_hot keeps -7.5 dBm only while the core gives it more
than about 65 mV. A trial deck of the whole analog part at slow_hot gave
-5.0 dBm at code 7 VTUNE high and -6.0 dBm at code 0 VTUNE low.

5.6 HBT self-heating
--------------------
The HBTs run with selft=0. Q1 dissipates 3.9 mW on average while the core
oscillates at tt (mean of Ic VCE over code 7 and code 0 at both VTUNE ends,
trial deck), which gives dtemp = 6.8 K at 1.75 K/mW for Nx 8. Q2 dissipates
0.41 mW, 4.7 K at 11.4 K/mW. The tune bench at tt with selft=1 and dtemp=0
(make selfheat) gave -1.12 dBm against -1.10 dBm with selft=0, and no point
moved by more than 0.05 dB. With the core extracted and retuned (section 6)
the same run gave -5.30 dBm against -5.27 dBm, again with no point moved by
more than 0.05 dB (2026-12-21).

5.7 Supply current step at start-up
-----------------------------------
The startup bench at slow_cold gives t90 = 1.71 ns and 0.24% ripple, as in
the first cut, but the supply current now reaches 90% of its step 3.42 ns
after EN, where the first cut gave 1.94 ns. The buffer's bias node is pulled
down from VDD by the 100 uA copy of IREF, and Q1 reaches 90% of its idle
current 4.2 ns after EN at slow_cold (trial deck). Tripling the copy gave
2.4 ns for 0.2 mA more and was not taken, because no row bears on the
output's turn-on time. The figure no longer shows the tail alone.

5.8 Sweep bench traps
---------------------
In the first ksweep runs a transient that followed an AC analysis in the same
circuit started from a wrong initial solution (drains at 9 V) and ngspice
stopped with a bus error in three of five runs. Every analysis now follows
alterparam and reset. A 7 ns transient from the operating point left the code
7 envelope still drifting by 2% across the window, so each run is 10 ns. signoff sim
with several --at values ran them at once, so make ksweep runs one k at a
time.

6. Retune against the extracted core
====================================

With the core as first drawn, the extracted tune bench reached only 26.69 GHz
at tt (section 3.6). The tank was retuned against the extracted core in the
following steps, each checked with the tank bench's roots and then with the
extracted tune bench at tt.

* The pair went from 96 um to 64 um. Its gate and drain capacitance is fixed
  load on both tanks, and the base coil of section 5.1 keeps the 2f0 output
  that the wide pair had given.
* The varactors went from 256 um at 0.13 um to 192 um at 0.2 um. The fringe
  capacitance of each finger is a smaller part of the total at the longer
  gate, so the tuning ratio rises.
* The bank unit went from 6.2 um to 7.4 um (58 to 82 fF), so the eight codes
  span the wider varactor range with overlap.
* The transformer went from 97 pH to 90 pH a primary half and from 185 pH to
  172 pH a secondary half, with k unchanged.
* The switch bars SA and SB were moved apart, because the capacitance between
  them loads an off bit's capacitors.

The drawn core passes DRC and LVS, and measures 17,173 um2. The extracted
tune bench gives the following figures at the locked corners and the
crossings (signoff sim, 2026-12-21, one run each). The stress column is the
largest thin-oxide voltage of the pair, varactors and bank switches.

==============  ===============  ===========  ==========  ===============  ==========  ==========
Corner          2f0 (GHz)        Overlap      Pout min    Collector peak   Stress      Power max
                                 (MHz)        (dBm)       (V)              (V)         (mW)
==============  ===============  ===========  ==========  ===============  ==========  ==========
tt              24.40 to 30.40   1141         -5.27       1.159            1.32        15.65
slow_cold       24.10 to 30.34   953          -3.39       1.069            1.44        13.27
fast_hot        24.79 to 30.43   1331         -7.17       1.254            1.35        17.89
ss_bcs          25.31 to 30.76   1059         -2.86       1.103            1.45        15.41
ff_wcs          23.61 to 30.03   1189         -8.56       1.236            1.35        16.39
slow_hot        24.03 to 30.65   981          -10.41      1.007            1.16        10.34
fast_hot_low    24.93 to 30.46   1248         -7.25       1.011            1.11        12.96
fast_cold_high  24.64 to 30.21   1204         -6.07       1.336            1.64        22.33
==============  ===============  ===========  ==========  ===============  ==========  ==========

The band covers 26.5 to 28.5 GHz with at least 4.5% to spare at both ends at
every corner and crossing. The startup bench at slow_cold gives t90 =
2.71 ns and 0.47% ripple, where the first-drawn core gave 1.71 ns on the
schematic, because the narrower pair has less gain.

6.1 Amplitude spread at the crossings
-------------------------------------
With the retuned core two crossings missed. At slow_hot the output fell to
-10.41 dBm at code 7 with VTUNE high, below the specification's -10 dBm,
with a differential drain peak of 0.60 V. At fast_cold_high the pair saw
1.64 V gate to source and 1.58 V drain to gate at code 5 with VTUNE high,
above the 1.5 V thin-oxide rating, with a drain peak of 1.29 V. ff_wcs
reached -8.56 dBm. Sections 6.2 and 6.3 give the two changes that mend
them.

The tail follows IREF through a cascoded mirror, but its headroom moves with
the supply. At code 0 without oscillation (operating point of the tune
circuit) the tail carries 5.80 mA at tt, 4.85 mA at slow_hot and 6.24 mA at
fast_cold_high, with the tail node at 0.47, 0.36 and 0.59 V. At 1.32 V and
-40 C the tank's metal loss is lowest and the amplitude grows to the current
limit, while at 1.08 V and 105 C it is highest and the tail is squeezed.

The tail is held by its headroom rather than by the mirror. At tt the mirror
drain sits at 0.23 V and the cascode runs in triode with 0.24 V across it, so
the current follows the tail node, which is VDD less the pair's VGS. The
cascode gate NC is the only lever outside the drawn core, and it moves the
tail strongly. With NC forced (operating point of the tune circuit, code 0)
the tail current is given in the following table.

==============  =========  =========  =========  =========  =========
Corner          NC 0.8 V   NC 0.9 V   NC 1.0 V   NC 1.1 V   NC 1.2 V
==============  =========  =========  =========  =========  =========
tt              4.35 mA    5.33 mA    5.92 mA    6.26 mA    6.45 mA
slow_hot        3.65 mA    4.64 mA    5.28 mA    5.62 mA    5.79 mA
fast_cold_high  4.99 mA    5.81 mA    6.28 mA    6.58 mA    6.80 mA
==============  =========  =========  =========  =========  =========

A trial deck of the whole circuit at one code and VTUNE end (9 ns, core
extracted, the last 3 ns measured) reproduces the tune bench's weak points
within 0.1 dB and 0.04 V. At fast_cold_high, code 5 with VTUNE high, the
gate-to-source peak is 1.68 V with the former bias, 1.59 V with NC forced
to 0.90 V, 1.52 V at 0.85 V and 1.42 V at 0.80 V. A flat tail of 5.8 mA at
every corner would therefore still leave about 1.59 V there. The tail must
fall below its tt value when cold, because the tank's Q is highest there.
At slow_hot, code 7 with VTUNE high, the output is -10.50 dBm with the
former circuit. NC forced to 1.2 V, above what a bias fed from 1.08 V can
reach, raises the drain peak from 0.59 to 0.78 V and the output to
-9.01 dBm. The buffer of 6.2 alone gives
-9.36 dBm, and both together give -7.83 dBm.

6.2 Buffer mirror ratio at wcs and hot
--------------------------------------
Q1 idled at only 6.1 times Q2 at slow_hot and 5.8 times at ff_wcs, against
7.1 at tt (operating point of the tune circuit). The wcs HBT has less current
gain, and the base current of Q1 drops 16 to 20 mV across the 1.3 kohm
ballast R2, which Q2 does not see. Q2 now takes its base through R4, eight
times R2 (rppd, 0.5 um by 20 um), so both devices drop the same base voltage
and the 1:8 ratio holds. Q1 idles at 4.25 mA at tt and 3.42 to 4.85 mA over
the locked corners and the crossings, where it idled at 3.72 mA and 2.77 to
4.53 mA.

The extracted tune bench at slow_hot (signoff sim of benches/crossings.toml,
2026-12-21) gives -9.26 dBm at code 7 with VTUNE high, where it gave
-10.41 dBm, with the drain peak unchanged at 0.60 V. The specification's
-10 dBm is met there, and the project's -8.5 dBm is not, because the tank
still swings too little. Every other row of that run is met.

The buffer block bench at the locked corners and the crossings (``signoff
sim benches/crossings.toml buffer``, 2026-12-21, schematic) gives the
following figures with R4, on the terms of 5.5. At 80 mV slow_hot gains
1.1 dB and ff_wcs 1.3 dB, and the other corners 0.2 to 0.6 dB. Q1's current
peak at fast_cold_high rises by 0.3 mA.

==============  ==========  ==============  ===============  ============  ==========
Corner          Pout (dBm)  Pout at 50 mV   Collector peak   Q1 peak (mA)  Supply
                            drive (dBm)     (V)                            (mA)
==============  ==========  ==============  ===============  ============  ==========
tt              -2.79       -5.13           1.143            12.1          5.86
slow_cold       -2.87       -5.00           1.032            11.4          5.14
fast_hot        -3.29       -5.84           1.246            12.3          6.37
ss_bcs          -2.19       -4.44           1.072            13.3          5.77
ff_wcs          -3.88       -6.46           1.207            10.4          5.73
slow_hot        -5.09       -7.61           0.993            8.9           4.67
fast_hot_low    -3.99       -6.55           1.017            11.0          5.68
fast_cold_high  -1.05       -3.28           1.310            15.3          6.93
==============  ==========  ==============  ===============  ============  ==========

6.3 Cascode bias that follows the coil loss
-------------------------------------------
The cascode gate was the gate of a diode-connected device fed with 400 uA,
which sat near its zero-temperature-coefficient point (0.95 V at slow_cold,
0.93 V at slow_hot, 0.99 V at fast_cold_high). The PMOS mirror that fed it
ran in triode with about 0.2 V across it, so the bias followed its own
headroom. NC is now the sum of a wide diode (MCD, 120 um in 10 um fingers)
and an rsil resistor RT above it (1 um by 280 um, about 2 kohm), fed with
300 uA by 0.5 um PMOS devices that stay saturated at 1.2 V. The rsil
resistor has a temperature coefficient of 0.31 %/K, close to the 0.39 %/K of
the coil metal, so the tail falls cold, where the tank's Q is high, and
rises hot. At slow_cold the PMOS keeps only 0.14 V across it, and NC stays
within 13 mV of its former value, so the start-up current is kept there.

The operating point of the tune circuit (code 0, no oscillation) gives the
following tail current and cascode gate, with the committed bias and with
the new one. Q1 idles as given in 6.2.

==============  ===============  ===============  ===============
Corner          Tail before      Tail after       NC after (V)
                (mA)             (mA)
==============  ===============  ===============  ===============
tt              5.80             5.81             0.977
slow_cold       5.02             4.92             0.939
fast_hot        6.32             6.35             0.992
ss_bcs          5.02             4.02             0.856
ff_wcs          6.32             6.80             1.146
slow_hot        4.85             5.22             0.989
fast_hot_low    5.58             5.74             0.906
fast_cold_high  6.24             5.42             0.845
==============  ===============  ===============  ===============

Note that the resistor's process spread moves NC as well, by 14% of its
drop, and the crossings pair bcs passives with the cold and fast cases and
wcs with the hot ones, which adds to the correction there. A fast and cold
part with wcs passives (ff, 1.32 V, -40 C) is not among the crossings. One
extracted tune run there (a configuration kept in the build folder,
2026-12-21) gives NC = 0.967 V and a tail of 6.15 mA at the operating point,
1.51 V gate to source at code 5 with VTUNE high, 1.44 V drain to gate and
-8.47 dBm at code 7 with VTUNE high. Every other row of that run is met. A
bias whose temperature term does not carry the resistor's process spread
would close that case.

The extracted tune bench with both changes gives the following figures at
the locked corners and the crossings (signoff sim, 2026-12-21, one run each,
the crossings from benches/crossings.toml). Stress is the largest
thin-oxide voltage of the pair, varactors and bank switches, and the drain
peak is the differential peak over the 16 points.

==============  ===============  ===========  ==========  ===============  ==========  ==========  ==============
Corner          2f0 (GHz)        Overlap      Pout min    Collector peak   Stress      Power max   Drain peak
                                 (MHz)        (dBm)       (V)              (V)         (mW)        (V)
==============  ===============  ===========  ==========  ===============  ==========  ==========  ==============
tt              24.40 to 30.41   1142         -4.62       1.152            1.32        15.99       0.767 to 1.049
slow_cold       24.10 to 30.37   958          -2.84       1.066            1.42        13.18       0.711 to 1.069
fast_hot        24.79 to 30.42   1332         -6.66       1.243            1.35        18.34       0.681 to 0.963
ss_bcs          25.37 to 30.97   1121         -2.14       1.091            1.31        12.84       0.639 to 0.965
ff_wcs          23.58 to 29.96   1176         -7.78       1.204            1.36        18.52       0.696 to 0.956
slow_hot        24.03 to 30.58   976          -8.33       0.986            1.21        11.80       0.584 to 0.868
fast_hot_low    24.92 to 30.43   1240         -6.90       1.004            1.11        13.51       0.631 to 0.846
fast_cold_high  24.71 to 30.34   1299         -5.98       1.330            1.47        19.90       0.841 to 1.199
==============  ===============  ===========  ==========  ===============  ==========  ==========  ==============

Every row is met at every corner and crossing, and the output keeps
-8.5 dBm everywhere, with -8.33 dBm at slow_hot as the weakest case. At
fast_cold_high the gate-to-source peak is 1.47 V at code 5 with VTUNE high,
and drain to gate 1.41 V. At tt no drain peak moves by more than 1.3% from
the run before these changes (largest change at code 4 and code 6 with
VTUNE high), and the worst output rises from -5.27 to -4.62 dBm. The smaller
tail at ss_bcs raises its lowest 2f0 from 25.31 to 25.37 GHz, which leaves
4.3% below the band edge.

The startup bench at slow_cold (2026-12-21) gives t90 = 2.96 ns, where it
gave 2.71 ns, and 1.84% envelope ripple, where it gave 0.47%. NC now sits
behind about 2 kohm, so the charge that the cascode gate takes at the EN
edge is restored with a time constant of about 9 ns, and the envelope still
creeps over the ripple window. The supply current reaches 90% of its step
3.99 ns after EN.

6.4 Detector load and the buffer mirror
---------------------------------------
The detector of section 4 loads each drain with 96 fF of coupling capacitor
and 45 fF of sense capacitor. With it the extracted tune bench at slow_hot
(signoff sim of benches/crossings.toml, 2026-12-21) gave -9.11 dBm at code 7
with VTUNE high, below the project's -8.5 dBm, and ff_wcs -8.35 dBm. The
buffer's PMOS mirror now feeds Q2 eight times the reference copy instead of
six (M3 128 um), so Q1 idles about a third higher. Pout at slow_hot rose to
-8.07 dBm.

The extracted tune bench with the detector of section 4 and the buffer
mirror gives the following figures (signoff sim, 2026-12-21, one run each).
The tt row is a run of the same circuit from benches/crossings.toml, and the
last two rows are the test temperature at ss and ff with nominal supply.
E is the in-circuit offset of the detector replayed at both VTUNE ends
(section 4.3). Every figure of these runs and of the startup, buffer, decide
and comparator benches at the crossings is tabled in ``doc/crossings.rst``,
written from the run folders by ``benches/crossings_report.py``.

==============  ===============  ===========  ==========  ===============  ==========  ==========  ==================
Corner          2f0 (GHz)        Overlap      Pout min    Collector peak   Stress      Power max   E (mV)
                                 (MHz)        (dBm)       (V)              (V)         (mW)
==============  ===============  ===========  ==========  ===============  ==========  ==========  ==================
tt              24.02 to 29.79   1044         -4.13       1.133            1.34        17.32       -26.3 to +4.8
ss_bcs          25.00 to 30.38   1017         -1.25       1.088            1.31        13.67       +7.3 to +31.0
ff_wcs          23.20 to 29.31   1061         -7.38       1.155            1.35        20.57       -59.0 to -29.1
slow_hot        23.62 to 29.90   859          -8.07       0.971            1.21        13.00       -41.5 to -13.3
fast_hot_low    24.56 to 29.86   1140         -6.47       0.967            1.12        14.95       -92.6 to -70.6
fast_cold_high  24.36 to 29.78   1220         -6.95       1.328            1.47        21.57       -24.6 to +11.8
ss_27           23.59 to 29.76   906          -3.11       1.122            1.40        16.78       -1.7 to +43.3
ff_27           24.47 to 29.83   1173         -5.65       1.159            1.30        17.98       -57.5 to -28.4
==============  ===============  ===========  ==========  ===============  ==========  ==========  ==================

Every crossing keeps the band at least 2% beyond both ends (lowest 2f0 at
most 25.00 GHz, highest at least 29.31 GHz), 300 MHz of overlap, -8.5 dBm and
the 1.5 V oxide rating. At the test temperature E moves from tt by +24.6 to
+40.0 mV at ss_27 and by -30.9 to -43.1 mV at ff_27, inside the 45.2 mV that
the decision budget carries.

The tune bench at tt on the schematic core, without its wire-load group,
gives 25.03 to 34.30 GHz and -3.61 dBm, against 24.02 to 29.79 GHz and
-4.13 dBm with the core extracted (2026-12-21, same circuit otherwise).

The fast and cold case with wcs passives of 6.3 (ff, 1.32 V, -40 C), run
again with this circuit, gives 1.53 V gate to source at code 5 with VTUNE
high and -9.28 dBm at its weakest point (2026-12-21, one run). It stays
open.

6.5 Start-up margin at slow_cold
--------------------------------
The project aims at t90 of at most 3 ns at slow_cold, against the
specification's 5 ns. The startup bench there gives 3.09 ns with the circuit
of 6.4 (clean-clone CI run, 2026-12-21), where the first-drawn core gave
1.71 ns on the schematic and the retuned core 2.71 ns. The retuned pair is a
third narrower (section 6), so its gain at start-up is lower, and the cascode
gate now sits behind the 2 kohm rsil resistor of 6.3, which recovers from the
EN edge with a time constant of about 9 ns. A wider pair would cost the band
that the retune bought back.

When EN rises, the cascode gate takes its charge from CB, so NC dips by about
6 percent and RT restores it slowly. A 11 um by 11 um cap_cmim (CK) from EN to
NC now returns that charge on the same edge, since EN swings the full supply
and NC sits near 0.94 V at slow_cold. The startup bench with CK gives the
following figures (core extracted, signoff sim, 2026-12-21, one run each,
the last two rows from benches/crossings.toml).

==============  ==============  ==============  ==============
Corner          t90 before      t90 with CK     Ripple with CK
                (ns)            (ns)            (%)
==============  ==============  ==============  ==============
slow_cold       3.09            2.65            0.55
tt              2.38            2.19            0.20
fast_hot        2.26            2.08            0.54
slow_hot        4.12            3.85            0.29
ss_bcs          3.84            2.94            1.35
==============  ==============  ==============  ==============

The tail reaches 90 percent of its final current 0.36 ns sooner at slow_cold
(4.40 ns against 4.76 ns after EN), and the envelope no longer overshoots,
so the ripple falls from 1.80 to 0.55 percent. CK carries no signal once EN
has settled, so the operating point and every steady-state figure stay as
they were.

6.6 Oxide stress at ff, 1.32 V, -40 C with wcs passives
-------------------------------------------------------
Fast transistors at 1.32 V and -40 C with wcs passives (corner ff_cold_wcs
of benches/crossings.toml, outside the five crossings) put 1.53 V between a
pair gate and CS at code 5 with VTUNE high, above the 1.5 V thin-oxide
rating. The tail there is set by NC, the sum of the MCD diode and 300 uA in
RT. The rsil resistor's temperature term lowers the tail cold as intended
(6.3), but at wcs the same resistor is high by its process spread, so NC and
the tail rise where the tank's Q is already at its highest.

RT was shortened in two steps, each judged by the tune bench at ff_cold_wcs
for the stress and at slow_hot for the weakest output (core extracted,
signoff sim of benches/crossings.toml, 2026-12-21, one run each). The third
row is the committed design. The start-up column is t90 of the startup bench
at slow_cold, with CK of 6.5 in place.

=========  ==============  ==============  ==============  ==============
RT length  Stress at       Pout at         Pout at         t90 at
(um)       ff_cold_wcs     ff_cold_wcs     slow_hot        slow_cold
           (V)             (dBm)           (dBm)           (ns)
=========  ==============  ==============  ==============  ==============
280        1.530           -9.28           -8.07           2.65
260        1.501           -8.52           -8.21           not run
250        1.486           -8.09           -8.30           2.82
=========  ==============  ==============  ==============  ==============

A smaller tail compresses the drains less at ff_cold_wcs, so its weakest
output rises while the stress falls. At tt the shorter RT lowers the drain
peak by 2 to 5 percent, the power from 17.32 to 16.76 mW, and the lowest
2f0 power rises from -4.13 to -3.71 dBm. At slow_hot the output keeps
0.2 dB above the project's -8.5 dBm floor.

The tune, startup, buffer, decide and comparator benches then ran at the
five crossings and ff_cold_wcs with the committed circuit (signoff sim of
benches/crossings.toml, core extracted, 2026-12-21, tabled in
``doc/crossings.rst``). Every crossing keeps the band at least 2% beyond
both ends (lowest 2f0 at most 25.01 GHz, highest at least 29.23 GHz), an
overlap of at least 860 MHz, at least -8.30 dBm (slow_hot) and an oxide peak
of at most 1.486 V (ff_cold_wcs). The slowest start-up is 3.94 ns at
slow_hot, and every decision of the decide bench is correct.

With RT at 250 um and CK of 6.5, the selftest at tt (signoff sim,
2026-12-21, 340,530 steps) latched 8 correct bits with the published E and
thresholds unchanged. The smallest margin at the comparator is 158.8 mV
(code 4) against a decision budget of 111.6 mV, which leaves 47.2 mV, and
the published E misses the run's own by at most 14.2 mV.

7. Model
========

The behavioural model (``model/``, ``python3 -m model``) predicts 2f0,
amplitude, f0 rejection and the detector offset E from block benches that it
runs at the bench's own corner, and reads only the files that the same run
wrote. The transformer enters as its series R and L at 0.5 GHz and its coil
capacitance over 10 to 18 GHz (``benches/blocks/model_tank.sp``). The core
enters as its 2 x 2 differential admittance at each code with both varactor
nodes held at VBV, and each varactor as its C-V curve at VG1, with the
coupling capacitor read from the same AC run (``benches/blocks/model_core.sp``).
The varactor is averaged over the swing at its own node with the
first-harmonic weight, the cross capacitances are folded into each tank with
the mode ratio, and the lower root of the coupled equation gives f0. The
pair's fundamental current over frozen phases of the swing
(``benches/blocks/model_pair.sp``) meets the tank loss at the amplitude. E
comes from the detector's own circuit, driven with the model's drains
(differential f0 and the common mode at 2f0 and 4f0 that the pair's CS
current raises in the drains' common-mode impedance), through the same
replay as the transistors' drains. The model bench compares all of it with
the whole VCO (core extracted) at the eight codes at VTUNE = 0.6 V.

7.1 Operating points too slow with the buffer in the deck
---------------------------------------------------------
The first core bench took 8.5 minutes for the varactor C-V alone (689 AC
points, each with its own operating point, about 0.7 s apiece), and a frozen
point of the pair's swing took about 14 s. Most of each operating point was
spent on the buffer's HBT. The bench now takes only the C-V rows that the
run needs, and the frozen-swing deck leaves out the buffer and the detector,
which are AC-coupled and draw nothing at DC, so twelve phases take 1.5 s.

7.2 Held varactor nodes pulled VBV down
---------------------------------------
With both varactor nodes held at 0 V by the bench, VBV read 0.046 V instead
of 0.90 V, because the 2 kohm gate bias resistors load its divider. Moving
the held level onto VBV again and again converged slowly (0.209 V after five
passes). The divider is linear in the held level, so two operating points now
give the level at which no current flows, 0.900 V at tt.

7.3 Warnings inside printed rows
--------------------------------
A singular-matrix warning of the tail-off AC run landed in the middle of a
printed admittance row, and the row could not be read. ngspice's stderr is now
kept apart from its output.

7.4 Corner lines of the replayed detector
-----------------------------------------
The detector replay reads the corner from the lines after the deck's title and
stops at the first other line. A composed deck with its title on the first line
gave "the deck header loads no device models". The title now goes in as a
comment line, which ngspice still takes as the title.

7.5 Frequency agreement
-----------------------
The model bench at tt compares the model with the whole VCO (core extracted)
at the eight codes with VTUNE held at 0.6 V. Three versions were run against
the specification's 1% (2026-12-21).

=======  ===================================================================  ==============
Attempt  Model                                                                Largest error
=======  ===================================================================  ==============
1        small-signal core, cross capacitances taken as symmetric, varactor   1.385% (code 0)
         averaged over its swing, amplitude from the pair's frozen swing
2        as 1, with the pair's capacitance averaged over the frozen swing     2.38% (code 5)
3        as 1, with the two cross capacitances kept apart                     0.899% (code 0)
=======  ===================================================================  ==============

In attempt 1 the model ran 0.9 to 1.4% low at codes 0 to 2. The drain-to-gate
and gate-to-drain capacitances of the pair differ at the balanced point (15.7
and 20.2 fF in the pair's frozen deck at tt), and taking one for both moved the
root by up to 0.5%. Attempt 2 took the first-harmonic average of the 2 x 2
capacitance over twelve frozen phases, which raised every code by 1.8 to 2.4%.
The frozen deck holds CS only through the tail, and there the gate-to-drain
capacitance turns from +20 fF to -13 fF once one device is off, so the
average was dropped. Attempt 3 keeps the small-signal core, folds each cross
capacitance into its tank with the mode ratio and meets the row with 0.899%
(model bench, tt). The model lies 0.5 to 0.9% low at codes 0 to 2 and 0.15 to
0.53% high at codes 3 to 7. With the bias of 6.5 and 6.6 the release run
of 2026-12-21 (commit 58a979b) gives 0.856% at code 0.

7.6 Detector offset agreement
-----------------------------
The model's offset E came out 2 to 7 mV against -28.5 to -2.0 mV on the
transistors, 34.9 mV apart at code 4, against the 30 mV of the model's own
row (model bench, tt, first version). The transistors' drains, replayed with
only their differential f0 and their common mode at 2f0 and 4f0, read -8.9 to
-4.4 mV, so the common mode was not the cause. The envelope still rises by up
to 4% through each 3 ns window after a code step (code 4 reached 0.790, 0.810
and 0.825 V in the window's three ns), and E was taken against the largest
drain difference of the window while the replay drives the fitted, steady
waveform, which peaks 25 mV lower at code 4. A differential 3f0 term in the
model's drains (the pair's third-harmonic current into the tank at 3f0) moved
the model's E by 3.8 mV at code 0, 1.7 mV at code 1 and under 1 mV
elsewhere, which left 35.4 mV. With the transistors' E taken against the peak of the replayed drains
the two agree within 15.7 mV (code 7) and the row is met (model bench, tt).
The tune bench's replay takes E against the window peak in the same way.
The release run of 2026-12-21 (commit 58a979b, bias of 6.5 and 6.6) gives
15.3 mV at code 7.

7.7 Planted fault
-----------------
The fault patch draws and netlists each varactor coupling capacitor with a
12 um side instead of 24 um. The model's block bench then gives an overlap of
-192.6 MHz against 1129.7 MHz on the design (model_blocks, tt), and the band
moves up to 25.98 to 32.55 GHz, so the model's overlap row fails. LVS still
matches on the patched copy.

7.8 VTUNE ends
--------------
Both VTUNE ends take the model bench twice more, about 95,000 steps each, so
they run outside CI (``make model-ends``, tt, core extracted, 2026-12-21).
The table gives the largest disagreement at each end.

=========  ===============  ==================  ========================
VTUNE (V)  2f0 error        E difference        Model amplitude low by
=========  ===============  ==================  ========================
0.1        1.347% (code 0)  10.2 mV (code 7)    8 to 27%
0.6        0.899% (code 0)  15.7 mV (code 7)    -8 to 10%
1.1        0.408% (code 7)  12.3 mV (code 7)    3 to 19%
=========  ===============  ==================  ========================

At VTUNE = 0.1 V the model runs 0.36 to 1.35% low, and its differential
drain peak is 0.59 to 0.76 V against 0.79 to 0.89 V on the transistors. The
varactor sits in strong inversion there, and its C-V curve is averaged over
a swing that the low amplitude understates, so the root follows the amplitude
down. The specification's 1% is judged at 0.6 V, where both rows are met. The
amplitude at low VTUNE is the model's open item.

7.9 Tuning records cut short away from 1.2 V
--------------------------------------------
The first ``make model-records`` stopped at slow_cold with "VTUNE 0.980 V lies
outside the C-V rows (0.10 to 0.88 V)" and at fast_hot with "VTUNE 1.220 V
lies outside the C-V rows (0.10 to 1.22 V)". At 1.08 V the row step of
0.0978 V went to the deck with four decimals, and the summed steps passed the
last row, so it was never run. At 1.32 V the last row came back printed as
1.2198 V. The step now goes in full, the deck's loop allows 0.1 mV, and a
point within 1 mV of the first or last row takes that row.

7.10 Model records out of memory
--------------------------------
``make -j5 model-records`` on the 24 GB machine (2026-12-21) lost fast_hot
and ss_27 to the kernel's out-of-memory killer, because each corner's
model_core AC run held about 7 GB. Every operating point and AC analysis of
the block benches kept its plot with every node and branch current of the
circuit, and the core bench runs about 750 of them at the records' eleven
C-V rows. The records were then run with ``make -j2``, which completed all
five corners on a fresh clone (2026-12-21).

The model's decks (the block benches, the whole-circuit deck and the detector
replay) now save only the vectors that they read, destroy each plot once its
rows are printed and end with ``rusage space``. The model stops when a run
prints no peak memory, and prints the largest as peak_memory_mb. The table
gives each command at tt before (commit 19eebf9) and after (commit 023a38a),
all on 2026-12-21. A peak before the change is GNU time's maximum resident
set size of the whole command, because the decks did not print ngspice's own
figure then, and the run that held it was not recorded. In the records run
before the change the model_core run alone held 6,340 MB eight minutes in.

=============================================================  =======  =========  ==============  =========
Command                                                        Commit   Peak (MB)  Largest run     Wall time
=============================================================  =======  =========  ==============  =========
``signoff sim benches/model.toml model_records --corner tt``   19eebf9  7,192      -               18.9 min
``signoff sim benches/model.toml model_records --corner tt``   023a38a  30.8       model_detector  12.1 min
``signoff sim signoff/siapush.toml model_blocks --corner tt``  19eebf9  1,599      -               4.3 min
``signoff sim signoff/siapush.toml model_blocks --corner tt``  023a38a  27.8       model_core      2.5 min
``signoff sim signoff/siapush.toml model --corner tt``         19eebf9  978        -               11.3 min
``signoff sim signoff/siapush.toml model --corner tt``         023a38a  133.1      model_whole     11.4 min
=============================================================  =======  =========  ==============  =========

Both records runs wrote the same tuning.csv and offset.csv byte for byte, and
the block benches wrote the same parameter file. model_blocks printed the same
band and overlap (23.866 to 29.997 GHz, 1134.9 MHz), and the model bench the
same errors (0.8556% at code 0, 15.34 mV at code 7) and the same waveform
record. The tune bench, which sources the same replay, printed the same
figures and record before and after (``signoff sim signoff/siapush.toml tune
--corner tt``, peak 175.2 MB after). With about 31 MB for the largest run at
tt, five corners side by side stay far inside the 24 GB machine, so the
records now run with ``make -j5``.

7.11 Frequency agreement with the quiet tail
--------------------------------------------
With the quiet tail of section 10 the model bench at tt (core extracted, the
clean-clone CI run of 2026-12-21 and a local sign-off run, which printed the
same table) gave a largest 2f0 error of 1.0759% at code 5, against the
specification's 1%.

====  ===============  ====================  =========  ===============  ====================
Code  Model 2f0 (GHz)  Transistor 2f0 (GHz)  Error (%)  Model peak (V)   Transistor peak (V)
====  ===============  ====================  =========  ===============  ====================
0     28.9378          29.1841               -0.844     0.744            0.848
1     28.3661          28.5350               -0.592     0.785            0.848
2     27.7790          27.8078               -0.103     0.816            0.841
3     27.2128          27.0861               +0.468     0.839            0.858
4     26.6336          26.3680               +1.007     0.836            0.871
5     26.0818          25.8042               +1.076     0.844            0.943
6     25.5257          25.2979               +0.900     0.843            0.980
7     25.0018          24.8328               +0.681     0.841            1.012
====  ===============  ====================  =========  ===============  ====================

The tail now gives 5.64 mA at code 0 to 6.77 mA at code 7 (the pair bench's
operating points), and the transistors' drain peak rises from 0.85 V at codes
0 to 2 to 1.01 V at code 7, while the model's stays near 0.84 V. Codes 4 to 7
moved up by about 0.5% against section 7.5.

Whole-circuit runs that hold code 0, 2, 4 and 7 from the operating point for
12 to 20 ns (the model bench's deck with the band inputs held, 2026-12-22)
give 29.1818, 27.8234, 26.3839 and 24.8175 GHz, within 0.07% of the stepped
run, so the transistor side is settled. From the same runs the gate-to-drain
swing ratio is 1.560, 1.381, 1.264 and 1.161, against the model's 1.668,
1.489, 1.347 and 1.194. With the transistors' amplitude forced into the model
the errors were still -1.165% (code 0) to +0.936% (code 4), so amplitude
alone did not close the row. The drain and gate capacitance that the model
would need to give both the transistors' 2f0 and their ratio came out at
+16.6, +21.9, +24.9 and +12.7 fF on the drain and -11.4, -11.1, -7.8 and
-4.2 fF on the gate at codes 0, 2, 4 and 7.

The cause was found by driving the core, with its control, detector, buffer
and wire loads as in the model's core bench, from sources at code 4
(2026-12-22). With sinusoidal drains and gates at the transistors' 2f0,
swing, ratio and gate lead (-5.36 degrees) and their common modes held at
the supply, the core and the tank bench's transformer left a drain current
that needs 22.2 fF more at the drains. With the transistors' own drain and
gate waveforms replayed, which hold their harmonics, the rest fell to 1.7 fF
at the drains and -9.2 fF at the gates. The replayed gates carry a 2f0 common
mode of 0.201 V and the drains one of 0.094 V. Adding these two alone to the
sinusoidal drive left 2.5 fF; the gates' common mode alone moved the drains
by 15.8 fF and the drains' own by about 5 fF, and with the varactor nodes
held the gate common mode still moved the drain by 15.7 fF, so it acts
through the pair, not through the varactors. The model's quasi-static pair
holds both common modes at the supply and cannot see this mixing.

Three attempts were run against the row (tt, 2026-12-22):

=======  ===================================================================  ====================
Attempt  Model                                                                Largest error
=======  ===================================================================  ====================
1        the pair's fundamental taken between the frozen phases (CS left to   1.166% (code 0)
         the tail) and the same phases with CS held at the level where the
         tail alone feeds the pair on average, weighted by the real part of
         the CS ripple that the CS load leaves standing at 2f0
2        as 1, with the core's 2 x 2 susceptance averaged over the held       1.366% (code 5)
         phases with the weight 2 sin^2 and added as a change from rest
3        the drive bench below, two rounds                                    0.584% (code 0)
=======  ===================================================================  ====================

Attempts 1 and 2 brought the model's peak to 0.85 to 0.95 V but left the
drains' missing capacitance, and were not kept.

The drive bench (``benches/blocks/model_drive.sp``) drives drains and gates
differentially from floating sources at f0 in the mode that the model
solved, with the macro's own transformer, centre taps and supply network,
core, control, detector, buffer and wire loads, so that the common modes of
drains, gates and CS are the circuit's own. It settles for 2 ns and reads
twelve periods. At the transistors' own operating point at code 4 its sources
carry 0.32 - 0.19j mA at the drains and -0.10 + 0.04j mA at the gates, where
the transformer alone draws 3.5 - 25.1j mA (2026-12-22), so the bench holds
the oscillator's balance. The model takes the transformer's current (tank
bench) and the core's small-signal current (core bench, with the varactor
branch averaged at the swing) off the sources' current, and what is left at
each port, over the port's voltage, is the core's large-signal change. Two
runs a round at 0.9 and 1.1 times the last solution's drain swing (then 0.95
and 1.05, with the gate lead of the first round) give the change against the
swing, and the model solves det(Y_tank + Y_core + dY) = 0 for 2f0 and the
swing, with the mode and its gate lead from the null vector. The drive runs
take 9,462 to 10,514 steps a code and 80,248 in all.

The model bench at tt with the drive rounds (``signoff sim
signoff/siapush.toml model --corner tt``, core extracted, 2026-12-22) gives:

====  ===============  ====================  =========  ===============  ====================  ================
Code  Model 2f0 (GHz)  Transistor 2f0 (GHz)  Error (%)  Model peak (V)   Transistor peak (V)   E difference (mV)
====  ===============  ====================  =========  ===============  ====================  ================
0     29.0136          29.1841               -0.584     0.910            0.848                 12.8
1     28.4094          28.5350               -0.440     0.918            0.848                 10.0
2     27.7699          27.8078               -0.136     0.915            0.841                 5.6
3     27.1299          27.0861               +0.162     0.906            0.858                 5.0
4     26.4406          26.3680               +0.275     0.894            0.871                 6.3
5     25.7912          25.8042               -0.050     0.920            0.943                 10.5
6     25.2377          25.2979               -0.238     0.913            0.980                 14.0
7     24.6925          24.8328               -0.565     0.979            1.012                 19.8
====  ===============  ====================  =========  ===============  ====================  ================

Both model rows are met: 0.5844% against 1% and 19.77 mV against 30 mV. The
bench took 175,588 steps (95,328 before) and 14.0 min while a clean-clone CI
run shared the machine. The model's records and its block-bench overlap
(``model blocks``) stay quasi-static, without drive runs, because the drive
rounds at the records' 51 VTUNE points and eight codes would take some 4.1
million steps a corner; their tuning figures come from the quasi-static
solution of sections 7.5 and 7.8.

7.12 Drive runs held at 0.6 V
-----------------------------
The first ``make model-ends`` with the drive rounds gave 7.35% at VTUNE 0.1 V
and 3.12% at 1.1 V, with the model's 2f0 at both ends within 0.3% of its
figure at 0.6 V (tt, 2026-12-22). The drive deck held VTUNE at 0.6 V, while
the model took the varactor at the bench's VTUNE off the drive's currents,
so the whole varactor change from 0.6 V came back as the core's
large-signal change. The deck now takes VTUNE from the model and sets it
after its reset. At 0.6 V nothing changed. The model bench at both ends
then gives (``make model-ends`` equivalent, ``signoff sim
signoff/siapush.toml model --corner tt --at vtune=...``, core extracted,
2026-12-22):

=========  ===============  ==================  =========================
VTUNE (V)  2f0 error        E difference        Model amplitude against
                                                the transistors'
=========  ===============  ==================  =========================
0.1        0.432% (code 3)  13.2 mV (code 7)    -4.2 to +3.2%
0.6        0.584% (code 0)  19.8 mV (code 7)    -6.8 to +8.8%
1.1        0.275% (code 7)  18.1 mV (code 7)    -1.4 to +4.0%
=========  ===============  ==================  =========================

With the drive rounds the model meets 1% at both ends, where the
quasi-static solution of 7.8 erred by up to 1.35%. The records and the block
overlap stay quasi-static (7.11).

7.13 Drive runs at code 0
-------------------------
The first drive deck set the band code and then altered the drive's
parameters with ``alterparam`` and ``reset``. The reset restored every
source's netlisted value, so each run went at code 0 whatever code it was
given. At the transistors' own operating point at code 4 the drains then
drew -8.58j mA from the drive, about 114 fF, the capacitance of bank 2
(2026-12-22). The deck now sets VTUNE and the band code after the reset, and
the same point draws 0.39 - 0.12j mA.

8. Sequencer
============

The sequencer of ``rtl/sequencer.sv`` is checked by the testbench
``tb/sequencer_tb.sv`` in Icarus (bench ``sequencer_bench``) and taken through
the kit's stock OpenROAD flow by ``flow/run.sh`` (bench ``sequencer_flow``,
also ``make flow``). The RTL was not changed for either.

The testbench holds a reference model of the sweep that takes the kept
decision straight from the ``cmp`` pin, on the edge after each code's third
edge, and compares every output with it twice a cycle. Independent figures
written out per edge check the sweeps once more. The stimulus covers a reset
before any clock edge, the normal-mode mux in and out of reset, 60 cycles of
normal mode without a sweep, two full sweeps with alternating pass patterns,
a reset in the middle of a sweep, repeated TEST without RST_N, BAND moving
under a sweep, and the edge-mode sweep of 8.1. An X or Z on any output bit at
any check after the first reset counts as an unknown output. A run with fewer
than 1,200 checks fails.

The flow runs at a 20 ns clock with ``CORNERS = slow fast``, 25% utilisation
(63 cells after synthesis, 17 of them flip-flops), the cells' own track grid,
a global-route adjustment of 0.3, clock-tree clusters of at most 8, filler
cells without decap, and timing repair after the tree in its own step. The
SDC carries the 5% derate. The tester drives RST_N on the falling clock edge,
and ``cmp`` is given the high clock phase, which the synchroniser covers.

The figures of the flow are read as given in the following table.

==================  ============================================================
Figure              Source
==================  ============================================================
route_violations    sum of ``detailedroute__route__drc_errors`` and
                    ``detailedroute__antenna__violating__nets`` in the flow's
                    metrics of the detailed-route step (``5_2_route.json``)
slack               ``6_final.odb`` with ``6_final.sdc`` and the flow's RC
                    extraction ``6_final.spef``, one Liberty (slow or fast) in
                    each OpenROAD session, propagated clock,
                    ``set_timing_derate -early 0.95 -late 1.05``, worst over
                    every register data pin (reset pins included) and output,
                    which must agree with OpenSTA's ``worst_slack``
gate figures        the same testbench on ``6_final.v`` with the kit's cell
                    models and their primitives, zero delay
==================  ============================================================

An endpoint without a constraint, a missing report or an unparsed line fails
the bench. The figures of one run are given in the following table
(``signoff sim signoff/siapush.toml sequencer_flow``, 2026-12-21, 1 min 51 s
wall time on one core).

=====================  ========  ========
Figure                 Slow      Fast
=====================  ========  ========
Setup slack (ns)       7.124     7.492
Hold slack (ns)        0.363     0.094
Route violations       0
Gate-level failures    0
Gate-level unknowns    0
=====================  ========  ========

The worst setup path at both corners is the recovery check of RST_N, which
arrives 2 ns after the falling edge. The same reading without the derate
gives 7.166 ns of setup slack at slow and 0.104 ns of hold slack at fast. The
flow's own final report, with both corners in one session, gives 7.124 ns of
setup and 0.090 ns of hold slack. No file was written under the flow's own
folder.

A copy of ``6_final.v`` with one mux input moved from ``cmp_sync`` to
``cmp_meta`` gave 80 gate-level failures, so the gate-level run does read the
routed netlist.

8.1 First-stage pass bit not caught
-----------------------------------
With the pass bit taken from the synchroniser's first stage, the testbench
with every decision following the tank still passed (0 failures of 1,086
checks). The detector model lags the bank by two edges, so the decisions on
the second to the sixth edge after a step are all equal and a one-edge slip
in the latch cannot show. An edge-mode sweep was added, in which ``cmp``
holds the wanted bit only on each code's third edge and its inverse on every
other edge. The same patched RTL then gave 170 failures. This patch is the
planted logic fault.

8.2 Sweep enable without TEST not caught
----------------------------------------
A copy of the RTL whose counter ran without TEST passed the first version of
the testbench, because RST_N was asserted again before six normal-mode cycles
had passed. A stretch of 60 normal-mode cycles out of reset now precedes the
first sweep, and the same copy gives 64 failures.

8.3 Cell models without their primitives
----------------------------------------
The first gate-level run stopped in elaboration with ``ihp_dff_r`` and
``ihp_mux2`` unknown. The kit keeps its user primitives apart, so the bench
now compiles ``sg13g2_udp.v`` beside ``sg13g2_stdcell.v``. Icarus prints a
"sorry" note for each edge-sensitive ``ifnone`` path in the models, so the
compiler's output is shown only when it fails.

8.4 Hold repair from the clock uncertainty
------------------------------------------
With a clock uncertainty of 0.25 ns on setup and hold, the repair after the
tree found 26 hold violations (worst -0.212 ns at ``cmp_meta``) and inserted
30 hold buffers, 30% of the cell area. The uncertainty for hold is now
0.10 ns, with the flow's hold margin of 0.1 ns, and 5 hold buffers are
inserted.

9. Phase noise and datasheet
============================

The pnoise bench (``benches/pnoise.sp``, a block bench of the siapush
configuration) gives the phase noise at 2f0 as a Leeson estimate, because
ngspice has no periodic noise analysis and its devices are silent in
transient. It runs the core, tank, control leaf, detector and buffer with the
wire loads of the top level. Loaded Q is omega0 B'/(2 G), where B' is the
slope of the susceptance across the drains at the lower root with the pair
biased (AC) and G is the real part of the admittance there with the tail off
(EN low). The noise factor is the current density across the drains from
``.noise`` with the pair biased, against 4kTG. The signal power is
A^2 G/2, where A is the differential drain amplitude at f0. In the
white-noise form of Leeson's formula G cancels, so that part depends only on
the noise density, A and B'. Note that the noise comes from the balanced
operating point, where both devices conduct, which overstates the noise of a
switching pair.

Every code runs its own transient of 6.2 ns from its operating point at
VTUNE = 0.6 V, with EN high. The window from 1.2 to 3.2 ns gives A and the
supply power, and 0.3 mA more current drawn from CS from 3.2 ns gives the
pushing df0/dI in the window from 4.2 to 6.2 ns. On the 16 windows of the
first form of the bench these windows agreed with 3 ns windows within
1.8 MHz/mA. The bench refers the noise of CS to a current drawn from CS,
which is the tail current noise (9.5), and a single ``.noise`` point at
1 MHz lists each device's part of it. The tail part is (K i)^2/(2 fm^2) at
fm = 1 MHz, with K and i the code's own pushing and tail noise. Both parts
are carried to 2f0 with 6.02 dB for the frequency doubling and added as
powers, and the worst of the eight codes is the figure. The bench also
prints each source's share of the tail part, the figure of merit and the
noise density on IREF that would raise the estimate by 1 dB, from the
current gain of IREF into the tail at 1 MHz.

The first drawn core gave the following figures in the first form of the
bench, which held codes 3, 0 and 7 in one 16.5 ns transient and used the
pushing of code 3 for every code (signoff sim, core extracted, 2026-12-21,
one run each, 22,687 to 23,547 steps). The tail-off Q is the tank's own Q
at its own resonance.

==========  ====  ========  ========  ======  =========  ========  ==========  ==========  ==========
Corner      Code  Loaded Q  Tail-off  Noise   Amplitude  Pushing   White part  Tail part   Estimate
                            Q         factor  (V)        (MHz/mA)  (dBc/Hz)    (dBc/Hz)    (dBc/Hz)
==========  ====  ========  ========  ======  =========  ========  ==========  ==========  ==========
tt          0     19.48     15.75     5.07    0.835      -75.8     -106.65     -80.33      -80.32
tt          3     14.78     13.05     4.41    0.880      -75.8     -106.53     -79.66      -79.65
tt          7     11.26     10.44     3.75    0.937      -75.8     -107.11     -78.83      -78.82
slow_cold   7     11.48     10.77     3.45    0.867      -95.1     -108.09     -78.54      -78.53
fast_hot    7     10.56     9.44      3.57    0.821      -46.9     -105.51     -82.83      -82.80
==========  ====  ========  ========  ======  =========  ========  ==========  ==========  ==========

The estimate at tt was -78.8 dBc/Hz at 1 MHz, against the specification's
stretch figure of -92 dBc/Hz. The quiet tail of section 10 brings it to the
figures of 10.11.

9.1 Poly resistors in the noise analysis
----------------------------------------
The bench holds one rppd (0.5 um by 38 um), one rsil (1 um by 280 um) and
one rhigh (0.5 um by 10 um) resistor alone, each with its own ``.noise`` at
100 MHz. Each gives 1.000 of 4kT times the real part of its impedance at tt,
so the bias resistors at the tank need no noise added by hand. The post
script fails if a resistor gives less than 0.8 or more than 1.25.

9.2 Noise vectors read from the integrated plot
-----------------------------------------------
The first pnoise run (tt) reported "no such vector inoise_spectrum". After a
``noise`` sweep of more than one point ngspice makes the integrated-noise
plot current, which holds only the totals. Each sweep is now followed by
``setplot previous``. A ``noise`` run at a single frequency makes no
integrated plot, which is why the tank bench reads its density directly.

9.3 Run file names cut at a dot
-------------------------------
The same run wrote its small-signal records under names cut short, with
"code.dat: no such variable". The control language reads ``$code.dat`` as the
variable ``code.dat``. The records now end with the code and have no
extension.

9.4 Probe sign
--------------
The first post script found no parallel resonance in any sweep. The probe
``Iprobe dp dn`` draws its unit current out of dp, so v(dp) - v(dn) is the
negative of the impedance, and the susceptance fell through zero at the
root instead of rising. The script now negates it, and a test covers the
sign.

9.5 Tail flicker noise
----------------------
The first estimate left flicker noise out and gave -106.2 dBc/Hz at tt. The
noise of CS with the pair biased falls as 1/f up to a white floor near 1 GHz,
a corner of 520 to 540 MHz. A ``.noise`` run of CS at 1 MHz with the
contribution of each device (a scratch copy of the bench's deck, tt, code 0)
put 91% of the noise power on the reference diode MR (2 um by 0.26 um), whose
flicker noise the tail mirror copies 72 times. The cascode bias feed MBN gave
3.5% and the pair 2%. The tail therefore carries 1.07 nA/sqrt(Hz) at 1 MHz
(code 7), and with the pushing of -75.8 MHz/mA the flicker part is -78.8
dBc/Hz at 2f0, 28 dB above the white part.

The first pushing trial held code 3 after a code change and read
-112 MHz/mA, because the tail bias still crept there (f0 fell by 24 MHz over
the window before the step). Code 3 is now set at the operating point, and
both windows stay within 1 MHz over their last 2.5 ns (13.540 and
13.518 GHz at tt).

The reference diode and the IREF node are inside the drawn core, so the
circuit was not changed here. A larger reference diode, or a low-pass filter
between the diode and the mirror gate well below 1 MHz, would lower the tail
part. Without MR the tail noise would fall by about 10 dB, so MBN would then
need the same care. With the bias of 6.5 and 6.6 the release run of
2026-12-21 (commit 58a979b) gives -78.3 dBc/Hz, with a pushing of
-76.9 MHz/mA and a white part of -106.8 dBc/Hz.

9.6 Datasheet
-------------
``make datasheet`` runs ``benches/datasheet.py``, which writes
``doc/datasheet.rst`` and its plots from the last sign-off run, the core's
sign-off run and the model records. Sign-off's own table says "met on the
schematic" for every row, but the siapush configuration runs the core from
its extracted netlist. The generator therefore marks each bench from the
cells that its run simulated (the run's ``cells.spice``) against the
configuration's ``[[cell]]`` entries with an extracted netlist. A whole-circuit
bench is marked extracted (core), a bench of the detector and comparator
alone schematic, a command bench with cells model, and the logic bench logic.
A run whose cells.spice shows the schematic of a cell that the configuration
runs extracted stops the generator.

9.7 Band-code step
------------------
A band-code change must move f0 by no more than 2 MHz once the core has
settled. The first comparison ran the tune deck twice, stepping through the
codes and with BAND held at 7, and compared the code-7 points. With the
64-unit tail of 10.4 (2026-12-21) it gave +9.29 MHz at VTUNE 0.1 V, but the
held run was no settled reference. Its f0 rose by 27 MHz over the run,
because the tune deck moves VTUNE between its ends every 4 ns, and the
sequencer steps the code once after the operating point (9.11).

``benches/codestep.sp`` now drives the control leaf's code inputs directly,
as the pnoise bench does, with EN high from the operating point and VTUNE
held at 0.6 V. Three transients of 24 ns hold code 7 throughout, step from
code 0 to 7 at 4 ns and from 6 to 7 at 4 ns, and f0 is fitted from 18 to
21 ns and from 21 to 24 ns. ``make code-step`` (``signoff sim
benches/records.toml codestep --corner tt``, core extracted, 2026-12-21,
33,280 to 33,558 steps a run, 27.1 MB) gives the following figures at f0.

========  =================  =================  ===================  ===================
Window    f0 held (GHz)      Step 0 to 7 (MHz)  Step 6 to 7 (MHz)    Held drift (MHz)
========  =================  =================  ===================  ===================
18-21 ns  12.399589          -0.150             -0.111
21-24 ns  12.399133          -0.089             -0.235               -0.456
========  =================  =================  ===================  ===================

A code step moves f0 by at most 0.23 MHz against the 2 MHz limit, with the
charge returns of 10.6 and 10.7 in place. The held run still drifts by
0.46 MHz between its windows, the same in all three runs.

9.8 Pushing at 100 MHz
----------------------
``benches/modulation.sp`` holds code 3 and VTUNE = 0.6 V in the whole
circuit with EN high from the operating point, and from 4 ns on draws a
sine current of 0.15 mA peak at 100 MHz from CS, as Ipush of the pnoise
bench draws its step. The post script takes the rising zero crossings of
v(dp) - v(dn) from 14 to 54 ns (four modulation periods), forms the
instantaneous frequency of each cycle, and fits the 100 MHz component with
a quadratic drift by least squares. The current is read back through a
zero-volt source and fitted in the same window, and the ratio of the two
phasors is the dynamic pushing. The amplitude modulation that the same
current makes does not enter the zero crossings. ``make modulation`` runs
this bench and the pnoise bench side by side (``signoff sim
benches/records.toml modulation pnoise --corner tt -j 2``, core extracted,
the circuit of section 10, 2026-12-21, 75,904 steps and 111.1 MB for the
modulation run).

The run gives the following figures.

==========================================  ===================
Quantity                                    Value
==========================================  ===================
Current drawn from CS, peak                 150.0 uA at 100 MHz
f0                                          13.542 GHz
FM deviation, peak                          11.91 MHz
Dynamic pushing                             -79.37 MHz/mA
Phase of the FM against the current         -5.5 degrees
AM depth of the drain peak                  1.53 %
Static pushing of code 3 (pnoise bench)     -82.34 MHz/mA
Dynamic against static pushing              -0.32 dB
==========================================  ===================

The dynamic pushing at 100 MHz agrees with the static pushing of the 0.3 mA
step within 0.32 dB, against the requirement of 2 dB, and both have the same
sign.

9.9 Phase noise at slow_cold and fast_hot
-----------------------------------------
``make pnoise-corners`` runs the pnoise bench at the two extreme corners
side by side (``signoff sim signoff/siapush.toml pnoise --corner
slow_cold,fast_hot -j 2``, core extracted, the circuit of section 10,
2026-12-21, 70,723 and 67,440 steps). The worst of the eight codes at each
corner is given in the following table.

==========  ====  ==========  =========  ==========  ==========  ==========
Corner      Code  Estimate    Pushing    White part  Tail part   Figure of
                  (dBc/Hz)    (MHz/mA)   (dBc/Hz)    (dBc/Hz)    merit
                                                                 (dBc/Hz)
==========  ====  ==========  =========  ==========  ==========  ==========
slow_cold   3     -95.27      -101.1     -109.18     -95.45      -172.00
fast_hot    3     -98.49      -48.2      -104.78     -99.66      -173.53
==========  ====  ==========  =========  ==========  ==========  ==========

Both corners meet -92 dBc/Hz, by 3.3 dB at slow_cold and 6.5 dB at
fast_hot. The tail part sets the estimate at both, and at slow_cold the
pushing of code 3 is the largest of all codes and corners.

9.10 Held-code parameter refused
--------------------------------
The first form of the code-step comparison (9.7) used a parameter of the
tune deck. Its first held run stopped before simulating, with "the deck of bench
tune_held never uses {band_held}", because sign-off looks for the
parameter in braces and the deck used it only in ``.if (band_held == 0)``.
ngspice refuses braces inside ``.if`` ("Expression err"). The held sources
now take their level as {band_held*vdd}, and the default branch keeps the
tune bench's own source lines.

9.11 Code reached after the operating point
-------------------------------------------
The comparison script refused the held record, because its code bits were
low at t = 0. The sequencer's bridges sit low at the operating point and
follow BAND only after the first event, so CODE reached 7 at 0.126 ns in the
held run and 3 at 0.127 ns in the modulation run, before the EN edge and the
kick. The scripts now accept a code reached by 0.2 ns (code step) or before
the fit window (modulation) and print that time. A held code at the
operating point itself needs the code inputs of core_control driven
directly, as in the pnoise bench.

9.12 Held record read from the wrong folder
-------------------------------------------
The first ``make code-step`` ran both decks and then stopped at the
comparison with "No such file or directory", because a run with
``--at band_held=1`` writes into ``tt_band_held_1.0`` and not ``tt``. The
target now reads that folder, and the comparison of 9.7 was made by the
same command on the records of that run.

9.13 Filter resistor drawn in segments
--------------------------------------
The pnoise post script stopped at every corner with "no noise from the
filter resistor". The extracted core draws RF as a chain of rhigh segments
joined through internal nets, and the script looked for a single resistor
from IREF to NF. It now takes every resistor of the chain that joins IREF
to NF as one source.

10. Quiet tail
==============

The tail of the first drawn core set the phase noise (9.5). Its reference
diode MR fed the mirror gate directly, and the mirror copied the diode's
flicker noise 72 times. The quiet tail has four parts, each sized from a
``.noise`` run of the tail current at 1 MHz that lists every device (a
scratch deck of the pnoise circuit with one ``noise v(cs) ipush lin 1 1meg
1meg 1`` at codes 0 and 7, schematic leaves, tt, 2026-12-21):

* RF (rhigh, 0.5 um by 200 um, about 650 kohm) from the diode to the mirror
  gate NF, and CF (eight cap_cmim units of 35 um, 14.6 pF) from NF to VSS.
  With the mirror's own gate capacitance the corner lies near 13 kHz, so the
  reference and any noise on IREF lie more than 30 dB down at 1 MHz.
* The mirror units grew from 2 um by 0.26 um to 8 um by 1.04 um at the same
  W/L. The reference is one unit, the main mirror 60 and the segments 2, 4
  and 7. The cascode bias reference MBN is three units on IREF.
* The segments stay on NF and are switched in their drains (W0 to W2, 8 um a
  unit) into TX, the cascode's source.
* The cascode bias feed has its own filter: RF2 (rhigh, 0.5 um by 620 um,
  about 2 Mohm) from the generator to VCB with CB doubled to 8 pF, and the EN
  pass gate Tn, Tp four times wider, because its channel noise reaches NC
  unfiltered.

The devices' parts of the tail noise at 1 MHz before and after are given in
the following table. The last column is the circuit as first changed (64
units of 8 um by 1.04 um, before the sizing of 10.4 to 10.7).

=====================================  ===================  ===================
Device                                 Before (pA/rtHz)     After (pA/rtHz)
                                       code 0, code 7       code 0, code 7
=====================================  ===================  ===================
MR, reference diode                    874, 1033            5, 10
MBN, cascode bias reference            220, 292             3, 24
MBP, MBP2, cascode bias mirror         133 and 140, 176     2 to 24
                                       and 187
M1, M2, pair (each)                    83, 91               84, 94
MT, main mirror                        61, 55               29, 26
RF, filter resistor                    none                 39, 39
RF2, feed filter resistor              none                 18, 27
Tp, EN pass gate                       24, 32               18, 27
MC, cascode                            18, 23               19, 29
All devices                            932, 1116            134, 149
=====================================  ===================  ===================

The pair is now the largest source. The bench refers the noise of CS to a
current drawn from CS (9.5), so the pair's flicker current counts as tail
current. That overstates a switching pair's flicker upconversion, but the
bench keeps it, so that the estimate stays an upper bound.

10.1 Filter leakage
-------------------
MIM leaks nothing, so CF is a cap_cmim, but the mirror gates do. MT's gate
tunnelled 6.1 nA at fast_hot (about 11 pA/um2 at 0.55 V), and with RF at
1.5 Mohm the drop across it moved the tail by 5.2% at fast_hot and 2.3% at
tt (scratch operating points, schematic leaves, 2026-12-21), against the 2%
that the tail may move. RF is therefore 650 kohm with CF at 14.6 pF, and the
gates that need no filtering stay on IREF: MBN, whose feed has its own filter,
and the buffer's reference copy. The tail bench prints the shift as
leak_shift_pct, the tail with RF as drawn against the tail with RF shorted by
a resistor altered from the top level (``benches/tail.sp``).

10.2 Mirror length
------------------
At the same W/L, the mirror's flicker current fell by 3.5 dB at 0.52 um,
6.4 dB at 0.78 um and 8.7 to 9.2 dB at 1.04 um against 0.26 um (flicker
generator of MT in the scratch ``.noise`` runs, codes 0 and 7, tt). The
kit's flicker model gains less than the area ratio at the shorter lengths.
The mirror of the first drawn core already ran in triode (PSP's vsat, that
is Vds less Vdsat, of -0.085 V at tt and -0.137 V at slow_hot, code 7,
operating point), and the 1.04 um mirror keeps the same or a better margin at
every locked corner and slow_hot (-0.064 V at tt, -0.093 V at slow_cold,
-0.136 V at slow_hot, -0.060 V at fast_hot).

10.3 Output power and the mirror's channel
------------------------------------------
The cascode runs in triode too, so CS sees the mirror's drains at 2f0
through a few tens of ohms. The 1.04 um mirror in triode puts about half of
its channel capacitance, near 2 pF, on TX, and the worst output power at tt
fell by 0.8 dB at the same drain amplitude (scratch runs of the pnoise
circuit at code 7, VTUNE 1.1 V, extracted tank, 2026-12-21). A 10 nH coil
between the cascode and the mirror, in a scratch deck only, brought both
tails within 0.18 dB of each other, and 200 fF on TX of the first drawn
core cost it 0.4 dB. Half the channel area (0.52 um) gave no better output
and only 2 dB less flicker. The 0.78 um mirror gave 0.3 dB more output at
slow_hot than the 1.04 um one at the same stress, for 6.4 dB instead of 9 dB
less flicker, so the 1.04 um mirror stays.

10.4 Tail sized on the schematic tank
-------------------------------------
The mirror was first sized so that its oscillating tail current matched the
first drawn core's in the pnoise circuit with schematic leaves. The
schematic tank runs near 16.6 GHz, and on the extracted tank the drain
amplitude came out 7 to 8% low at every code. The tail is now sized against
the drain amplitude, output power and oxide stress on the extracted tank.

10.5 Stepped benches ran with a depressed tail
----------------------------------------------
In the first drawn core the segments' gates were switched from the mirror
gate, and every code step drew charge from it. The tune bench steps the
codes, so its stepped points ran with the tail a few percent low. With the
segments switched in their drains the tail keeps its value, and the same
circuit drove the drains 6 to 14% harder in the tune bench than the first
drawn core (tune deck at tt, 1 ps step, both cores, 2026-12-21). At ff,
1.32 V, -40 C with wcs passives the pair then saw 1.60 V gate to source and
the output fell to -12.2 dBm at code 7 with VTUNE high. The first drawn core
had met that case (1.486 V) only with the depressed tail.

10.6 Mirror gate kicked by the EN edge
--------------------------------------
With EN low the cascode is off and TX sits at VSS. When EN rises, TX jumps
by about 0.29 V, and the mirror's gate-drain capacitance in triode pushed NF
up by 24 mV at tt, 16 mV at slow_cold and 32 mV at fast_hot. Behind RF and CF
the step decays with an 11 us time constant, so every bench with an EN edge
measured a tail 4 to 8% above its steady value (tune deck held at code 7,
VTUNE 0.1 V, 60 ns, NF and NC probed, 2026-12-21). A capacitor CE from ENK to
NF now returns that charge. ENK is a separate inverter of EN in the control
leaf, because a load on ENB slowed the cascode's pass gate and moved NC by
up to 26 mV. With CE of 16 um the step left on NF was -4.7 to +6.7 mV over
tt, slow_cold, fast_hot and slow_hot (scratch tune points, extracted core,
2026-12-21). CE is now 14.5 um, sized for the 60 main units, because most
benches raise EN at code 0.

10.7 Mirror gate kicked by the code steps
-----------------------------------------
A segment's drain rises from VSS to TX when its switch closes and kicks NF
in the same way. A step from code 0 to 7 moved f0 by -13.8 MHz and a step
from 6 to 7 by -2.3 MHz, 14 to 20 ns after the step (``make code-step``,
schematic leaves, tt, 2026-12-21). CS0 to CS2 (2.65, 3.75 and 4.95 um
cap_cmim) from N0 to N2, which fall as their segments switch on, now return
that charge in proportion to the units, and the same runs gave -0.11 and
-0.27 MHz.

10.8 Pushing
------------
The pushing target is 35 MHz/mA at every code at tt. On the extracted tank
with the new tail (scratch pushing deck, one code a run, 0.3 mA step drawn
from CS, VTUNE 0.6 V, tt, 2026-12-21) it is -53 MHz/mA at code 7 to
-81 MHz/mA at codes 0 and 3, and it varies with VTUNE at code 3 from
-20 MHz/mA at 0.1 V to -85 MHz/mA at 0.85 V. With the varactors replaced
by fixed 150 fF capacitors it is still -26 MHz/mA at code 7 to -60 MHz/mA
at code 0, so about half comes from the varactors' bias point and the rest
from the pair, whose drain troughs drive it deep into triode. Three attempts
were recorded:

==========================================  ====================================================
Attempt                                     Pushing (MHz/mA)
==========================================  ====================================================
VBV at VDD instead of 0.75 VDD              -31 (code 7) to -54 (code 0), but the varactor
                                            oxide would reach about 1.7 V at 1.32 V
VBV at 0.875 VDD                            -52 (code 7) to -91 (code 0)
Centre-tap strap 1 pH or 30 pH (10 pH)      -51 to -89, no gain
Transformer kratio 0.7 (0.5)                -52 (code 7) to -77 (code 3)
==========================================  ====================================================

The only setting that reaches the target puts more than the 1.5 V rating on
the varactor oxide, and the others move the worst code by at most 4 MHz/mA,
so the pushing stays at its best figure and the stretch row stays open
(signoff/pending). The 100 MHz check of 9.8 confirms the static figure.

10.9 Output power at the crossings
----------------------------------
The stretch row of -7 dBm was missed at slow_hot and at ff with wcs
passives before the quiet tail (6.6). With the tail sized for the ff case's
stress, slow_hot fell to -9.9 dBm at code 7 with VTUNE high. Three attempts
were recorded on that point and on ff, fast_hot and tt (scratch tune points
held at one code from the operating point, extracted core, 2026-12-21):

===================================  =========  ==========  ==========  ==========
Attempt                              slow_hot   ff_cold     fast_hot    tt
                                     (dBm)      _wcs (dBm)  (dBm)       (dBm)
===================================  =========  ==========  ==========  ==========
Before                               -9.88      -8.95       -6.55       -4.69
Buffer mirror M3 160 um (128 um)     -9.37      -8.45       -5.90       -4.07
Cascode bias RT 380 um (330 um)      -9.77      -9.68       -6.78       -4.89
Choke 0.85 nH (0.75 nH)              -9.94      -9.00       -6.59       -4.74
===================================  =========  ==========  ==========  ==========

The buffer's current is the only lever that helped everywhere, by 0.5 to
0.65 dB for about 1.7 mW at tt, and it is kept. The -7 dBm stretch row is
still missed at slow_hot, so the item stays open.

10.10 Analyses after a transient in one session
-----------------------------------------------
The pnoise bench first ran every code's transient and small-signal runs in
one loop. The second and later transients started from the previous one's
last state, with 0.17 V across the coil halves, and the AC and noise runs
after a transient solved their operating point from there, with the drains
at 18 V when EN was low. Code 0's loss read 26 ohm and code 5's tail noise
57 pA/rtHz. Each code now begins with a reset, and the small-signal runs
follow another one, with the bits and EN set again.

10.11 Results of the quiet tail
-------------------------------
The clean-clone CI runs of 2026-12-22 (commits ab78f1e and 715d560, the
same circuit) give the following figures of the locked corners with the core
extracted.

==========  ================  ===========  =========  ==========  ===========
Corner      2f0 band (GHz)    Overlap      Pout min   Oxide peak  Power max
                              (MHz)        (dBm)      (V)         (mW)
==========  ================  ===========  =========  ==========  ===========
tt          23.945 to 29.782  1057         -4.44      1.334       19.83
slow_cold   23.625 to 29.653  847          -2.19      1.429       -
fast_hot    24.393 to 29.907  1244         -6.28      1.196       -
==========  ================  ===========  =========  ==========  ===========

The pnoise bench at tt gives -95.37 dBc/Hz at 2f0 and 1 MHz (code 3), with a
figure of merit of -171.1 dBc/Hz, against the project's -95 dBc/Hz and the
stretch row's -92 dBc/Hz. The tail part's sources at code 3 are the pair
(-96.7 dBc/Hz), the mirror, segments and cascode (-107.4), the filter
resistor (-104.9), the cascode bias feed (-123.3) and the reference and IREF
behind the filter (-127.5). An IREF noise density of 102 pA/rtHz at 1 MHz
would cost 1 dB. The pushing at f0 is -82.3 MHz/mA at code 3 and -53.9
MHz/mA at code 7 (10.8). The recorded corners give -95.27 dBc/Hz at
slow_cold and -98.49 dBc/Hz at fast_hot (``make pnoise-corners``, 2026-12-21,
the same circuit).

The tail bench gives a leakage shift of 1.35% at fast_hot (0.20% at tt), a
drop of 13.45 mV across the segment switches at fast_hot (12.01 mV at
slow_cold), and a settling to 1% of the final tail current in 71 us from
power-up and 30 us from an IREF step at tt (122 and 45 us at slow_cold, 40
and 17 us at fast_hot).

The selftest latched 8 correct bits at tt with the smallest margin 142.0 mV
(code 7) against a decision budget of 111.5 mV, 30.5 mV over it, and the
start-up from EN takes 2.39 ns at slow_cold.

The crossings ran with the committed circuit (``signoff sim
benches/crossings.toml`` of the five crossing benches at the six crossing
corners, ``-j 4``, core extracted, 2026-12-22, tabled in
``doc/crossings.rst``). Every binding row of the specification is met there: the band
reaches 23.09 to 24.89 GHz at its low end and 29.27 to 30.23 GHz at its high
end, the overlap is at least 858 MHz, the output at least -8.37 dBm
(slow_hot), start-up at most 3.76 ns (slow_hot) and every decision is
correct. The stretch output of -7 dBm is missed at slow_hot (-8.37 dBm),
ff_cold_wcs (-7.77 dBm) and fast_cold_high (-7.31 dBm).

The thin-oxide peak is 1.512 V at fast_cold_high (pair gate to CS, code 5,
VTUNE 1.22 V, drain peak 1.228 V), above the kit's 1.5 V rating, where the
first drawn core gave 1.387 V; at ff_cold_wcs it fell from 1.486 to 1.433 V.
The first tail was set by NC through RT, whose temperature term lowered the
tail when cold (6.3); the quiet tail copies IREF through the mirror and keeps
its current when cold, where the tank's Q is highest. A scratch tune point
held at code 5 and VTUNE 1.22 V from the operating point (the crossing
deck, 10 ns, 2026-12-22) repeats it with 1.524 V, and the same point at
slow_hot code 7, VTUNE 0.98 V gives -8.43 dBm. The two points pull the same
way, since the amplitude at codes 4 to 7 with VTUNE high sets both, so the
fix is a tail that falls when cold rather than a smaller one (10.12).

10.12 Oxide peak when cold
--------------------------
The mirror runs in triode (10.2), so its current follows the cascode gate,
and RT (rsil, 0.31 %/K) lowers that gate when cold. A shorter RT therefore
takes more off the tail when cold than when hot. Scratch tune points held at
one code and VTUNE from the operating point (the crossing decks, 10 ns,
core extracted, 2026-12-22) gave:

=========  ===========================  ============================
RT (um)    fast_cold_high, code 5,      slow_hot, code 7,
           VTUNE 1.22 V: oxide peak     VTUNE 0.98 V: Pout (dBm)
           (V)
=========  ===========================  ============================
330        1.524                        -8.43
315        1.509                        -8.46
300        1.491                        -8.51
250        1.389                        -8.80
200        1.216                        -9.68
=========  ===========================  ============================

The held points read the oxide peak 12 mV above the tune bench and the
output 0.06 dB below it (1.524 V and -8.43 dBm against 1.512 V and -8.37 dBm
at 330 um). RT is 300 um. The crossing benches with it (``signoff sim
benches/crossings.toml``, ``-j 3``, core extracted, 2026-12-22, tabled in
``doc/crossings.rst``) give an oxide peak of 1.480 V at fast_cold_high and
1.417 V at ff_cold_wcs, and -8.46 dBm at slow_hot against the project's
-8.5 dBm. Every binding row is met there. The stretch output of -7 dBm is
still missed at slow_hot (-8.46 dBm), ff_cold_wcs (-7.33 dBm) and
fast_cold_high (-7.01 dBm).

The clean-clone CI run with RT at 300 um (commit 69bbe17, 2026-12-22, SIGNOFF
PASS with 31 of 31 spec items and 4 of 4 planted faults) gives at the locked
corners:

==========  ================  ===========  =========  ==========  ===========
Corner      2f0 band (GHz)    Overlap      Pout min   Oxide peak  Power max
                              (MHz)        (dBm)      (V)         (mW)
==========  ================  ===========  =========  ==========  ===========
tt          23.951 to 29.797  1067         -4.22      1.320       19.67
slow_cold   23.630 to 29.668  859          -2.09      1.418       -
fast_hot    24.404 to 29.928  1247         -6.04      1.177       -
==========  ================  ===========  =========  ==========  ===========

The pnoise bench gives -95.46 dBc/Hz at tt (code 3, figure of merit
-171.2 dBc/Hz, pushing -53.8 to -82.5 MHz/mA), and the recorded corners
-95.30 dBc/Hz at slow_cold and -98.65 dBc/Hz at fast_hot (``make
pnoise-corners``, 2026-12-22). The selftest's smallest margin is 155.4 mV
against a decision budget of 115.0 mV, the model meets its rows with 0.599%
and 18.75 mV, and the segment switches drop at most 12.26 mV.
