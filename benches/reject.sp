reject  f0 rejection at the 2f0 output, codes 0, 3 and 7
* ------------------------------------------------------------------------------
* reject.sp   f0 rejection at the 2f0 output
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Tester and loop-filter drive
* ==============================================================================
* One transient holds codes 0, 3 and 7 at mid VTUNE. EN is high from the
* operating point and a short kick starts the tank, so the window of code 0
* ends at 4.5 ns. The later ones follow 4 ns apart, and each window is the
* last 3 ns.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Riref    vdd      iref  1meg
Ven_s    en_s     0  {vdd}
Ren      en_s     en    100
Ctest    test     0  20f
Rtest    test     0  100
Rclk     clk      0  50
Vrst_s   rst_s    0  {vdd}
Rrst     rst_s    rst_n 100
Vvth_s   vth_s    0  0.6
Rvth     vth_s    vth   1k

Vb01_s   b01_s    0  pwl(0n 0 4.5n 0 4.55n {vdd})
Vb2_s    b2_s     0  pwl(0n 0 8.5n 0 8.55n {vdd})
Rb0      b01_s    band0  100
Rb1      b01_s    band1  100
Rb2      b2_s     band2  100
Cb0      band0    0  20f
Cb1      band1    0  20f
Cb2      band2    0  20f

Vt_s     vt_s     0  {vdd/2}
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
* A seeded Gaussian current across the tank, sized as in tune.sp, and a 2 mA
* pulse of 50 ps that brings the tank near its final swing within 1 ns.
.param kick_sigma = 4.9u
Ikick    xtop.dp  xtop.dn  dc 0 trrandom(2 10p 0 {kick_sigma} 0)
Ipulse   xtop.dp  xtop.dn  pulse(0 2m 20p 10p 10p 50p 1)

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
save xtop.dp xtop.dn rfout xtop.code0 xtop.code1 xtop.code2 vdd
tran 1p 12.5n 0 1p
let steps = length(time)
echo "steps = $&steps"
wrdata reject.dat v(xtop.dp) v(xtop.dn) v(rfout) v(xtop.code0) v(xtop.code1)
+      v(xtop.code2) v(vdd)

* peak memory
rusage space
.endc
.end
