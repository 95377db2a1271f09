selftest  test-mode sweep with the tester flow
* ------------------------------------------------------------------------------
* selftest.sp   test-mode sweep with the tester flow
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.include spice/siapush.spice
.include benches/detector_constants.spice
.option num_threads=1 method=gear reltol=2.5e-3

* ==============================================================================
* Tester drive
* ==============================================================================
* TEST is high from the operating point, which stands for a tester that raised
* it long before the sweep, so AMPN is read settled. After a TEST edge the
* replica level is still 5 mV short 59 ns later, a wait that costs a tester
* nothing but this run 40 ns of steps.
* CLK rises at 10 ns + k * 20 ns. EN rises at 0.2 ns with RST_N low, the tester
* reads AMPN at 19 ns, forces code 0's VTH and releases RST_N on the falling
* edge at 20 ns. Code k starts on the rising edge at 10 ns + 120 ns * k and is
* decided 60 ns later, VTH changes on every edge that starts a code, and DONE
* rises at 970 ns.
* VTUNE is parked at 0.6 V by the host, as the datasheet states for test mode.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Riref    vdd      iref  1meg
Ven_s    en_s     0  pwl(0 0 0.2n 0 0.25n {vdd})
Ren      en_s     en    100
Vtest_s  test_s   0  {vdd}
Rtest    test_s   test  100
Vclk_s   clk_s    0  pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rclk     clk_s    clk   50
Vrst_s   rst_s    0  pwl(0 0 20n 0 20.05n {vdd})
Rrst     rst_s    rst_n 100
Vvth_s   vth_s    0  dc 0.6
Rvth     vth_s    vth   1k
Rb0      band0    0  100
Rb1      band1    0  100
Rb2      band2    0  100
Vtune_s  vt_s     0  0.6
Rt       vt_s     vtune  50
Rampp    ampp     0  100meg
Rampn    ampn     0  100meg

* ==============================================================================
* Macro and 50 ohm load
* ==============================================================================
Xtop     vdd 0 rfout vtune iref en test clk rst_n band0 band1 band2 vth ampp ampn done
+        pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7  siapush
Rload    rfout    0  50

* Seeded start-up kick across the tank, at the noise density of tune.sp but in
* 20 ps samples. Every sample is a breakpoint, and 10 ps samples cost this run
* 45% more steps.
.param kick_sigma = 3.46u
Ikick    xtop.dp  xtop.dn  dc 0 trrandom(2 20p 0 {kick_sigma} 0)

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

* ==============================================================================
* Published constants of the test decision
* ==============================================================================
* In-circuit offset E of each code at VTUNE = 0.6 V, in mV of reading, as the
* datasheet publishes it from the model's record at tt (make model-records,
* 2026-12-21). The values are set one by one, because compose reads
* "-4.8 -0.6" as one difference.
let e_code = vector(8)
let e_code[0] = -2.5
let e_code[1] = 1.0
let e_code[2] = 3.1
let e_code[3] = 5.1
let e_code[4] = 5.5
let e_code[5] = 5.8
let e_code[6] = 5.9
let e_code[7] = 5.9

* Amplitude threshold of each code, in V of differential drain peak, 170 mV
* below the amplitude of that run at even codes and 170 mV above it at odd ones
compose ath values 0.616 0.977 0.650 1.001 0.676 1.025 0.683 1.014

* Decision budget terms, in mV of reading (signoff sim, 2026-12-21)
* 50 ohm error      worst of 20 samples, detector bench at tt
* E process spread  largest move of E from tt to ss_27 or ff_27 with the typical
*                   constants, tune bench replays at both VTUNE ends
* comparator        G times the 9 mV of the comparator_offset row (3 sigma)
* drift             follower drift over the tester's 27 +- 5 C, detector bench
let budget_50ohm_mv      = 19.8
let budget_e_process_mv  = 45.2
let budget_comparator_mv = 28.6
let budget_drift_mv      = 3.8

save xtop.dp xtop.dn xtop.vpk ampn vth i(vdd) xtop.code0 xtop.code1 xtop.code2
+    pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 done vdd

* ==============================================================================
* Sweep: read AMPN, then force each code's VTH on the edge that starts it
* ==============================================================================
* VTH = V(AMPN) + (Ath + E - A0) / G for the code about to be judged.
stop when time = 19n
let k = 1
while k lt 8
  let t_start = 10e-9 + 120e-9 * k
  stop when time = $&t_start
  let k = k + 1
end
tran 5p 972n 0 5p
let ampn_read = v(ampn)[length(time) - 1]
echo "ampn_read_v = $&ampn_read"
let k = 0
while k lt 8
  let forced = ampn_read + (ath[$&k] + 1e-3 * e_code[$&k] - det_offset) / det_gain
  alter vvth_s dc = $&forced
  echo "vth_forced_v_$&k = $&forced"
  resume
  let k = k + 1
end

let steps = length(time)
echo "steps = $&steps"

* ==============================================================================
* Amplitude, offset, margin and pass bit of each code
* ==============================================================================
* The amplitude is the largest differential drain peak over the 30 ns before
* the decision. The reading and the margin are averaged over the last
* nanosecond before the deciding edge, where the comparator sees VPK and VTH.
* The reading is the tester's, taken against the AMPN it read, and E is that
* reading less the amplitude. The margin is G * (V(VPK) - V(VTH)), signed to be
* positive when the code is judged the right way.
let level = -1
meas tran level find v(vdd) at=15n > /dev/null
if level lt 0.5
  echo "error: supply not measured"
  quit 1
end
let half = level / 2
let drain = v(xtop.dp) - v(xtop.dn)
let gap = v(xtop.vpk) - v(vth)
let bits_correct = 0
let failed = 0
let margin_min = 1e3
let residual_max = 0
let k = 0
while k lt 8
  let t_decide = 70e-9 + 120e-9 * k
  let t_from = t_decide - 30e-9
  let t_read = t_decide - 1.1e-9
  let t_edge = t_decide - 0.1e-9
  let t_last = t_decide - 2e-9
  let amplitude = -1
  let amplitude_end = -1
  let vpk_low = -1
  let vpk_k = -1
  let gap_k = -99
  let bit = -1
  meas tran amplitude max drain from=$&t_from to=$&t_decide > /dev/null
  meas tran amplitude_end max drain from=$&t_last to=$&t_decide > /dev/null
  meas tran vpk_low min v(xtop.vpk) from=$&t_from to=$&t_decide > /dev/null
  meas tran vpk_k avg v(xtop.vpk) from=$&t_read to=$&t_edge > /dev/null
  meas tran gap_k avg gap from=$&t_read to=$&t_edge > /dev/null
  meas tran bit find v(pass$&k) at=971n > /dev/null
  let c0 = -1
  let c1 = -1
  let c2 = -1
  meas tran c0 find v(xtop.code0) at=$&t_edge > /dev/null
  meas tran c1 find v(xtop.code1) at=$&t_edge > /dev/null
  meas tran c2 find v(xtop.code2) at=$&t_edge > /dev/null
  let code_bits = 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
  if c0 lt -0.5 | c1 lt -0.5 | c2 lt -0.5
    let code_bits = -1
  end
  if amplitude lt 0 | amplitude_end lt 0 | vpk_low lt 0 | vpk_k lt 0 | gap_k lt -98 | bit lt -0.5 | code_bits ne k
    echo "error: code $&k not measured"
    let failed = failed + 1
  else
    let threshold = ath[$&k]
    let reading = det_gain * (vpk_k - ampn_read) + det_offset
    let offset_k = 1e3 * (reading - amplitude)
    let residual = abs(offset_k - e_code[$&k])
    let expected = amplitude gt threshold
    let latched = bit gt half
    let sense = 2 * expected - 1
    let distance = 1e3 * abs(amplitude - threshold)
    let margin = 1e3 * det_gain * gap_k * sense
    if expected eq latched
      let bits_correct = bits_correct + 1
    end
    if margin lt margin_min
      let margin_min = margin
    end
    if residual gt residual_max
      let residual_max = residual
    end
    echo "code $&k amplitude_v $&amplitude at_edge_v $&amplitude_end reading_v $&reading vpk_min_v $&vpk_low threshold_v $&threshold pass $&latched distance_mv $&distance margin_mv $&margin"
    echo "amplitude_v_code$&k = $&amplitude"
    echo "e_mv_code$&k = $&offset_k"
    echo "margin_mv_code$&k = $&margin"
  end
  let k = k + 1
end
if failed gt 0
  quit 1
end

let ampn_end = -1
meas tran ampn_end avg v(ampn) from=960n to=970n > /dev/null
let ampn_drift_mv = 1e3 * (ampn_end - ampn_read)
echo "ampn_drift_mv = $&ampn_drift_mv"

* ==============================================================================
* Decision budget in reading units at the comparator
* ==============================================================================
* The residual of E is this run's largest miss of the published E. The other
* terms are typed in from the runs named beside them.
let budget = budget_50ohm_mv + residual_max + budget_e_process_mv + budget_comparator_mv + budget_drift_mv
let excess = margin_min - budget
echo "e_residual_mv = $&residual_max"
echo "decision_budget_mv = $&budget"
echo "margin_min_mv = $&margin_min"
echo "margin_over_budget_mv = $&excess"

let supply = -1
meas tran supply avg i(vdd) from=20n to=970n > /dev/null
let power_mw = -1e3 * supply * level
echo "bits_correct = $&bits_correct"
echo "power_mw = $&power_mw"

* peak memory
rusage space
.endc
.end
