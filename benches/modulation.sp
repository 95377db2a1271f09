modulation  tail current modulated at 100 MHz, code 3
* ------------------------------------------------------------------------------
* modulation.sp   tail current modulated at 100 MHz, code 3
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Tester and loop-filter drive
* ==============================================================================
* BAND = 3 and VTUNE = 0.6 V hold from the operating point. The sequencer's
* outputs start low and follow BAND about 0.13 ns later, ahead of the kick.
* EN is high from the operating point and a short kick starts the tank.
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

Vb01_s   b01_s    0  {vdd}
Rb0      b01_s    band0  100
Rb1      b01_s    band1  100
Rb2      band2    0      100
Cb0      band0    0  20f
Cb1      band1    0  20f
Cb2      band2    0  20f

Vt_s     vt_s     0  0.6
Rt       vt_s     vtune  50

* ==============================================================================
* Macro, 50 ohm load and start-up kick
* ==============================================================================
Xtop     vdd 0 rfout vtune iref en test clk rst_n band0 band1 band2 vth ampp ampn done
+        pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7  siapush
Rload    rfout    0  50

.param kick_sigma = 4.9u
Ikick    xtop.dp  xtop.dn  dc 0 trrandom(2 10p 0 {kick_sigma} 0)
Ipulse   xtop.dp  xtop.dn  pulse(0 2m 20p 10p 10p 50p 1)

* ==============================================================================
* Tail current modulation
* ==============================================================================
* A sine current drawn from CS, as Ipush of the pnoise bench draws its step.
* It starts at 4 ns, once the amplitude has settled, and the run holds five
* of its periods. Vmod reads the current back for the post script.
.param mod_peak = 0.15m mod_freq = 100meg mod_start = 4n
Imod     xtop.cs  cs_mod  dc 0 sin(0 {mod_peak} {mod_freq} {mod_start})
Vmod     cs_mod   0       0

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
save xtop.dp xtop.dn vmod#branch xtop.code0 xtop.code1 xtop.code2 vdd
tran 1p 54n 0 1p
let steps = length(time)
echo "steps = $&steps"
wrdata modulation.dat v(xtop.dp) v(xtop.dn) i(vmod) v(xtop.code0) v(xtop.code1)
+      v(xtop.code2) v(vdd)
destroy all

* peak memory
rusage space
.endc
.end
