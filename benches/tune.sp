tune  whole VCO over band codes and VTUNE ends
* ------------------------------------------------------------------------------
* tune.sp   whole VCO over band codes and VTUNE ends
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Tester and loop-filter drive
* ==============================================================================
* One transient holds the 16 points. Point p has code p/2 and VTUNE at the low
* end for even p, the high end for odd p. The first window ends at 8 ns, every
* later one 4 ns after the previous, and each window is the last 3 ns.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Riref    vdd      iref  1meg
Ven_s    en_s     0  pwl(0 0 0.2n 0 0.25n {vdd})
Ren      en_s     en    100
Ctest    test     0  20f
Rtest    test     0  100
Rclk     clk      0  50
Vrst_s   rst_s    0  {vdd}
Rrst     rst_s    rst_n 100
Vvth_s   vth_s    0  0.6
Rvth     vth_s    vth   1k

Vb0_s    b0_s     0  pwl(0n 0 12n 0 12.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd} 36n {vdd}
+                        36.05n 0 44n 0 44.05n {vdd} 52n {vdd} 52.05n 0 60n 0 60.05n {vdd})
Vb1_s    b1_s     0  pwl(0n 0 20n 0 20.05n {vdd} 36n {vdd} 36.05n 0 52n 0 52.05n {vdd})
Vb2_s    b2_s     0  pwl(0n 0 36n 0 36.05n {vdd})
Rb0      b0_s     band0  100
Rb1      b1_s     band1  100
Rb2      b2_s     band2  100
Cb0      band0    0  20f
Cb1      band1    0  20f
Cb2      band2    0  20f

Vt_s     vt_s     0  pwl(0n 0.1 8n 0.1 8.05n {vdd-0.1} 12n {vdd-0.1} 12.05n 0.1 16n 0.1
+                        16.05n {vdd-0.1} 20n {vdd-0.1} 20.05n 0.1 24n 0.1 24.05n {vdd-0.1}
+                        28n {vdd-0.1} 28.05n 0.1 32n 0.1 32.05n {vdd-0.1} 36n {vdd-0.1}
+                        36.05n 0.1 40n 0.1 40.05n {vdd-0.1} 44n {vdd-0.1} 44.05n 0.1 48n 0.1
+                        48.05n {vdd-0.1} 52n {vdd-0.1} 52.05n 0.1 56n 0.1 56.05n {vdd-0.1}
+                        60n {vdd-0.1} 60.05n 0.1 64n 0.1 64.05n {vdd-0.1})
Rt       vt_s     vtune  50

* ==============================================================================
* Macro and 50 ohm load
* ==============================================================================
Xtop     vdd 0 rfout vtune iref en test clk rst_n band0 band1 band2 vth ampp ampn done
+        pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7  siapush
Rload    rfout    0  50

* ==============================================================================
* Start-up excitation
* ==============================================================================
* A seeded Gaussian current across the tank, on from t = 0 and across the EN
* edge. The tank noise at f0 is 21.8 pA/sqrt(Hz) at code 7 (tank bench, tt),
* and samples every 10 ps carry a 50 GHz band, so sigma is 4.9 uA.
* It is a constant because the sequencer's d_cosim runs once for each ngspice
* process, which leaves no room for a .noise analysis ahead of the transient.
.param kick_sigma = 4.9u
Ikick    xtop.dp  xtop.dn  dc 0 trrandom(2 10p 0 {kick_sigma} 0)

.control
set num_threads=1
* The d_cosim bridges make ngspice drop trtol to 1, which shortens every step
* for no accuracy the measurements need, so the default of 7 is restored.
set xtrtol=7
shell ln -sf "$ROOT/build/cosim/sequencer.vvp" sequencer.vvp
let compiled = `cat sequencer.vvp 2>/dev/null | wc -l`
if compiled eq 0
  echo "error: build/cosim/sequencer.vvp is missing under ROOT"
  quit 1
end

* transient
save xtop.dp xtop.dn xtop.gp xtop.gn xtop.cs rfout xtop.col vtune i(vdd)
+    xtop.xcore.vg1 xtop.xcore.vg2 xtop.code0 xtop.code1 xtop.code2 vdd
+    xtop.xcore.sa2 xtop.xcore.sb2 xtop.xcore.g2
tran 1p 68n 0 1p
let steps_tune = length(time)
set steps_tune = $&steps_tune
wrdata tune.dat v(xtop.dp) v(xtop.dn) v(xtop.gp) v(xtop.gn) v(xtop.cs) v(rfout)
+      v(xtop.col) v(vtune) i(vdd) v(xtop.xcore.vg1) v(xtop.xcore.vg2)
+      v(xtop.code0) v(xtop.code1) v(xtop.code2) v(vdd) v(xtop.xcore.sa2)
+      v(xtop.xcore.sb2) v(xtop.xcore.g2)

* ------------------------------------------------------------------------------
* in-circuit offset E at both VTUNE ends, from a replay of the drains
* ------------------------------------------------------------------------------
* TEST is low here, so the macro's detector is unbiased. Each point's drains
* are replayed into a biased detector copy in a second circuit at the same
* corner, which prints e_mv_code<k>_<low|high>. The sequencer is not in that
* circuit, so its single d_cosim run is not touched.
shell rm -f replay.sp
shell python3 "$ROOT/benches/detector_replay.py" tune.dat replay.sp "$ROOT/benches/detector_constants.spice"
let written = `cat replay.sp 2>/dev/null | wc -l`
if written eq 0
  echo "error: the replay circuit was not written"
  quit 1
end
source replay.sp
let steps = $steps_tune + replay_steps
echo "steps = $&steps"

* peak memory
rusage space
.endc
.end
