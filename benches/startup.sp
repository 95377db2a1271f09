startup  enable edge to settled oscillation at code 7
* ------------------------------------------------------------------------------
* startup.sp   enable edge to settled oscillation at code 7
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Tester drive
* ==============================================================================
* BAND = 7 and VTUNE = 0.1 V hold the highest tank capacitance. EN rises at
* 2 ns, with the start-up kick already running.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Riref    vdd      iref  1meg
Ven_s    en_s     0  pwl(0 0 2n 0 2.05n {vdd})
Ren      en_s     en    100
Rtest    test     0  100
Rclk     clk      0  50
Vrst_s   rst_s    0  {vdd}
Rrst     rst_s    rst_n 100
Vvth_s   vth_s    0  0.6
Rvth     vth_s    vth   1k
Vband_s  band_s   0  {vdd}
Rb0      band_s   band0  100
Rb1      band_s   band1  100
Rb2      band_s   band2  100
Vt_s     vt_s     0  0.1
Rt       vt_s     vtune  50

* ==============================================================================
* Macro and 50 ohm load
* ==============================================================================
Xtop     vdd 0 rfout vtune iref en test clk rst_n band0 band1 band2 vth ampp ampn done
+        pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7  siapush
Rload    rfout    0  50

* seeded start-up kick across the tank, sized as in tune.sp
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

save xtop.dp xtop.dn en i(vdd) vdd
tran 1p 20n 0 1p
let steps = length(time)
echo "steps = $&steps"
wrdata startup.dat v(xtop.dp) v(xtop.dn) v(en) i(vdd) v(vdd)

* peak memory
rusage space
.endc
.end
