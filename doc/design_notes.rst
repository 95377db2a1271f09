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

3. Layout
=========

The core is drawn by ``layout/vco_core.tcl`` with the kit's Magic device
generators, and ``make layout`` writes ``build/layout/vco_core.gds``. It holds
the pair, the varactors with their coupling capacitors and rppd bias, the
3-bit bank with its switches, pull-downs and switch drivers, and the cascoded
tail mirror with its segments and their switches. The bias dividers, the VTUNE
and bias decoupling, the cascode bias, the EN gates and the first inverter of
each bank bit form the schematic leaf ``core_control``, which is not drawn.
The nets that the benches probe (``vg1``, ``vg2``, ``sa2``, ``sb2``, ``g2``)
stay inside the drawn core.

Every P-side item lies above the core's axis, and its N-side twin is drawn by
the same code with y turned over. The pair is two rows of 4-finger units in a
common-centroid order (P N N P repeated, the N row the mirror image of the P
row with P and N exchanged), with a dummy unit at each row end and a substrate
ring around both rows. Drains and gates reach Metal4 tracks by Metal3 stubs,
each net in a slot of its own, so the stubs that cross the axis never meet and
DP, DN, GP and GN are equal in length. The varactors, the coupling capacitors
and the two halves of each bank bit are mirrored about the axis, with each
bit's switch on the axis. The tail mirror is one row of 2-finger units on each
side of the axis, with the reference device, the main mirror and its three
segments interleaved between two dummies. The drivers and segment switches sit
at the left end, and their G lines run along the axis to the bank. The core
measures 17,340 um2 (figure ``vco_core.area_um2``). Its picture is
``doc/vco_core_layout.png``, drawn by ``make layout-png``.

The extracted wiring capacitance of the tank and output nets is given in the
following table, from Magic's C extraction in ``signoff run
signoff/vco_core.toml``. The schematic's estimated wire loads (core group and
top-level wires) are given beside it.

====  ==========  ===========================================  =============
Net   Total (fF)  Largest parts (fF)                           Estimate (fF)
====  ==========  ===========================================  =============
DP    62.8        CS 17.3, VSS 13.6, GP 7.3, GN 7.2, SA2 6.2   8 + 4
DN    62.8        CS 17.3, VSS 13.6, GN 7.3, GP 7.2, SB2 6.2   8 + 4
GP    37.5        VSS 12.8, DP 7.3, DN 7.2, VG1 3.9, CS 3.4    5
GN    37.5        VSS 12.8, DN 7.3, DP 7.2, VG2 3.9, CS 3.4    5
CS    77.6        TX 24.6, DP 17.3, DN 17.3, VSS 6.8           6 + 3
====  ==========  ===========================================  =============

The core bench (``benches/core.sp``) runs the core alone with its
transformer, centre-tap decoupling, control leaf and buffer, at code 7 and
VTUNE = 0.1 V, with the EN edge at 1 ns and 13 ns in all. Its start-up times
are given in the following table. The schematic column has no wire loads on
the core.

==========  =============  =============  ====================  ===========
Corner      t90 schematic  t90 extracted  Final peak extracted  Steps
==========  =============  =============  ====================  ===========
tt          1.41 ns        1.74 ns        0.92 V                18,003
slow_cold   1.57 ns        2.00 ns        0.94 V                17,995
fast_hot    1.48 ns        1.73 ns        0.83 V                17,615
==========  =============  =============  ====================  ===========

The tune bench at tt gives the following figures on the schematic and with the
core extracted (2026-12-21, one run each). The extracted figures come from the
run described in 3.7, whose netlist holds Magic's capacitance and fingers
merged into one instance per device.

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
schematic's devices. The wiring on every tank net is five to nine times the
schematic's estimate (table above), and the switch nodes add 30 fF between SA2
and SB2 from the switch's own strips, which sits in series with an off bit's
capacitors. The drawn core is already compact around the tank nets, so the
tank itself must be retuned against the extracted core (less inductance, or
smaller fixed capacitance in the pair, bank and varactors). It needs 7% more
frequency to reach 28.5 GHz at tt and 14% to restore the schematic's coverage.
This is not done here, and band_high stands unmet with the core extracted.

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
