model  whole VCO at the eight band codes, VTUNE held
* ------------------------------------------------------------------------------
* model.sp   whole VCO at the eight band codes, VTUNE held
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Tester and loop-filter drive
* ==============================================================================
* One transient holds the eight points. Point p has code p, the first window
* ends at 8 ns, every later one 4 ns after the previous, and each window is
* the last 3 ns.
.param vtune_held = 0.6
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

Vb0_s    b0_s     0  pwl(0n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 20n {vdd}
+                        20.05n 0 24n 0 24.05n {vdd} 28n {vdd} 28.05n 0 32n 0 32.05n {vdd})
Vb1_s    b1_s     0  pwl(0n 0 12n 0 12.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd})
Vb2_s    b2_s     0  pwl(0n 0 20n 0 20.05n {vdd})
Rb0      b0_s     band0  100
Rb1      b1_s     band1  100
Rb2      b2_s     band2  100
Cb0      band0    0  20f
Cb1      band1    0  20f
Cb2      band2    0  20f

Vt_s     vt_s     0  {vtune_held}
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
tran 0.5p 36n 0 0.5p
let steps_model = length(time)
set steps_model = $&steps_model
wrdata model.dat v(xtop.dp) v(xtop.dn) v(xtop.gp) v(xtop.gn) v(xtop.cs) v(rfout)
+      v(xtop.col) v(vtune) i(vdd) v(xtop.xcore.vg1) v(xtop.xcore.vg2)
+      v(xtop.code0) v(xtop.code1) v(xtop.code2) v(vdd) v(xtop.xcore.sa2)
+      v(xtop.xcore.sb2) v(xtop.xcore.g2)

let steps = $steps_model
echo "steps = $&steps"
destroy all

* peak memory
rusage space
.endc
.end
