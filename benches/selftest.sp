selftest  test-mode sweep with the tester flow
* ------------------------------------------------------------------------------
* selftest.sp   test-mode sweep with the tester flow
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.option num_threads=1 method=gear reltol=2e-3

* ==============================================================================
* Detector constants and thresholds
* ==============================================================================
* A = gain * (V(AMPP) - V(AMPN)) + offset, published design constants fitted at
* typical against the differential peak at the detector pins.
.csparam det_gain   = 3.464
.csparam det_offset = 0.1396

* Amplitude thresholds for the two halves of the sweep (V differential peak).
* Codes 0 to 3 are held to ath_low and codes 4 to 7 to ath_high, each at least
* 100 mV from every code's amplitude.
.csparam ath_low  = 0.60
.csparam ath_high = 1.05

* ==============================================================================
* Tester drive
* ==============================================================================
* CLK rises at 10 ns + k * 20 ns. TEST and EN rise at once with RST_N low, the
* tester reads AMPN at 100 ns, forces VTH and releases RST_N on the falling
* edge at 120 ns. Code k then starts on the rising edge at 110 ns + 120 ns * k
* (code 0 at the release), and VTH steps to the second threshold at 590 ns.
* DONE rises at 1070 ns.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Riref    vdd      iref  1meg
Ven_s    en_s     0  pwl(0 0 0.2n 0 0.25n {vdd})
Ren      en_s     en    100
Vtest_s  test_s   0  pwl(0 0 0.2n 0 0.25n {vdd})
Rtest    test_s   test  100
Vclk_s   clk_s    0  pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rclk     clk_s    clk   50
Vrst_s   rst_s    0  pwl(0 0 120n 0 120.05n {vdd})
Rrst     rst_s    rst_n 100
Vvth_s   vth_s    0  dc 0.6
Rvth     vth_s    vth   1k
Rb0      band0    0  100
Rb1      band1    0  100
Rb2      band2    0  100
Vtune_s  vt_s     0  0.6
Rt       vt_s     vtune  50
Rampp    ampp     0  10meg
Rampn    ampn     0  10meg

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
* The sweep takes no spectrum, so the truncation tolerance is relaxed to 15
* (the d_cosim bridges would otherwise set it to 1).
set xtrtol=15
shell ln -sf "$ROOT/build/cosim/sequencer.vvp" sequencer.vvp
let compiled = `cat sequencer.vvp 2>/dev/null | wc -l`
if compiled eq 0
  echo "error: build/cosim/sequencer.vvp is missing under ROOT"
  quit 1
end

save xtop.dp xtop.dn ampp ampn vth i(vdd) xtop.code0 xtop.code1 xtop.code2
+    pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 done vdd

* ------------------------------------------------------------------------------
* read AMPN, force the first threshold
* ------------------------------------------------------------------------------
stop when time = 100n
stop when time = 590n
tran 10p 1080n
let ampn_read = v(ampn)[length(time) - 1]
let vth_first = ampn_read + (ath_low - det_offset) / det_gain
echo "ampn_read_v = $&ampn_read"
alter vvth_s dc = $&vth_first
resume

* ------------------------------------------------------------------------------
* second threshold for codes 4 to 7
* ------------------------------------------------------------------------------
let vth_second = ampn_read + (ath_high - det_offset) / det_gain
alter vvth_s dc = $&vth_second
resume

let steps = length(time)
echo "steps = $&steps"

* ------------------------------------------------------------------------------
* per-code amplitude, reading and pass bit
* ------------------------------------------------------------------------------
let level = -1
meas tran level find v(vdd) at=50n > /dev/null
if level lt 0.5
  echo "error: supply not measured"
  quit 1
end
let half = level / 2
let drain = v(xtop.dp) - v(xtop.dn)
let reading = det_gain * (v(ampp) - v(ampn)) + det_offset
let bits_correct = 0
let failed = 0
let k = 0
while k lt 8
  let t_step = 110e-9 + 120e-9 * k
  let t_from = t_step + 40e-9
  let t_to = t_step + 110e-9
  let t_decide = t_step + 59e-9
  let amplitude = -1
  let read_k = -99
  let bit = -1
  meas tran amplitude max drain from=$&t_from to=$&t_to > /dev/null
  meas tran read_k find reading at=$&t_decide > /dev/null
  meas tran bit find v(pass$&k) at=1078n > /dev/null
  let c0 = -1
  let c1 = -1
  let c2 = -1
  meas tran c0 find v(xtop.code0) at=$&t_decide > /dev/null
  meas tran c1 find v(xtop.code1) at=$&t_decide > /dev/null
  meas tran c2 find v(xtop.code2) at=$&t_decide > /dev/null
  let code_bits = 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
  if c0 lt -0.5 | c1 lt -0.5 | c2 lt -0.5
    let code_bits = -1
  end
  if amplitude lt 0 | read_k lt -98 | bit lt -0.5 | code_bits ne k
    echo "error: code $&k not measured"
    let failed = failed + 1
  else
    if k lt 4
      let threshold = ath_low
    else
      let threshold = ath_high
    end
    let expected = amplitude gt threshold
    let latched = bit gt half
    if expected eq latched
      let bits_correct = bits_correct + 1
    end
    echo "code $&k amplitude_v $&amplitude reading_v $&read_k threshold_v $&threshold pass $&latched"
  end
  let k = k + 1
end
if failed gt 0
  quit 1
end

let supply = -1
meas tran supply avg i(vdd) from=110n to=1070n > /dev/null
let power_mw = -1e3 * supply * level
echo "bits_correct = $&bits_correct"
echo "power_mw = $&power_mw"
.endc
.end
