sequencer_cosim  sequencer RTL in ngspice through d_cosim
* ------------------------------------------------------------------------------
* sequencer_cosim.sp   sequencer sweep through d_cosim and bridges
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and tester drive
* ==============================================================================
Vdd     vdd       0  {vdd}
Vclk    clk_src   0  PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst    rst_src   0  PWL(0 0 100n 0 100.1n {vdd})
Vtest   test_src  0  {vdd}
Vband2  band2_src 0  {vdd}
Vband1  band1_src 0  0
Vband0  band0_src 0  {vdd}

* comparator levels per code (1 0 1 1 0 0 1 0 for codes 0 to 7)
* Each level changes just after the second edge of its code, as it would behind a
* detector that settles in two cycles, so a decision taken before the third edge
* still carries the previous code's level.
Vcmp    cmp_src   0  PWL(0 {vdd} 252n {vdd} 252.1n 0 372n 0 372.1n {vdd}
+                        612n {vdd} 612.1n 0 852n 0 852.1n {vdd} 972n {vdd} 972.1n 0)

Rclk    clk_src   clk    50
Rrst    rst_src   rst_n  50
Rtest   test_src  test   50
Rband2  band2_src band2  50
Rband1  band1_src band1  50
Rband0  band0_src band0  50
Rcmp    cmp_src   cmp    50
Cclk    clk       0      100f
Crst    rst_n     0      100f
Ctest   test      0      100f
Cband2  band2     0      100f
Cband1  band1     0      100f
Cband0  band0     0      100f
Ccmp    cmp       0      100f

* ==============================================================================
* Sequencer
* ==============================================================================
* The threshold sits at mid supply with no undefined band, because a clock passing
* through x gives Verilog two rising edges.
Ain     [clk rst_n test band2 band1 band0 cmp]
+       [d_clk d_rst_n d_test d_band2 d_band1 d_band0 d_cmp] to_digital
.model  to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The compiled RTL is linked into the run folder by the control block before the
* transient, because ngspice neither expands $ROOT nor keeps upper case in a
* .model string. The output delay is set to a flop's clock-to-output, in place
* of the 1 ns default.
Aseq    [d_clk d_rst_n d_test d_band2 d_band1 d_band0 d_cmp]
+       [d_code2 d_code1 d_code0 d_pass7 d_pass6 d_pass5 d_pass4 d_pass3 d_pass2
+        d_pass1 d_pass0 d_done] sequencer_rtl
.model  sequencer_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=100p

Aout    [d_code2 d_code1 d_code0 d_pass7 d_pass6 d_pass5 d_pass4 d_pass3 d_pass2
+        d_pass1 d_pass0 d_done]
+       [code2 code1 code0 pass7 pass6 pass5 pass4 pass3 pass2 pass1 pass0 done]
+       to_analog
.model  to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ==============================================================================
* Output loads
* ==============================================================================
.subckt inverter in out vdd
XMp  out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMn  out in 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cw   out 0 2f
.ends

Xcode2  code2  code2_b  vdd  inverter
Xcode1  code1  code1_b  vdd  inverter
Xcode0  code0  code0_b  vdd  inverter
Xpass7  pass7  pass7_b  vdd  inverter
Xpass6  pass6  pass6_b  vdd  inverter
Xpass5  pass5  pass5_b  vdd  inverter
Xpass4  pass4  pass4_b  vdd  inverter
Xpass3  pass3  pass3_b  vdd  inverter
Xpass2  pass2  pass2_b  vdd  inverter
Xpass1  pass1  pass1_b  vdd  inverter
Xpass0  pass0  pass0_b  vdd  inverter
Xdone   done   done_b   vdd  inverter

* ==============================================================================
* Run and checks
* ==============================================================================
.control
set num_threads=1
shell ln -sf "$ROOT/build/cosim/sequencer.vvp" sequencer.vvp

* RTL presence
* A missing file only draws a warning from d_cosim, which then runs with its
* outputs stuck low or hangs, so the deck stops here instead.
let compiled = `cat sequencer.vvp 2>/dev/null | wc -l`
if compiled eq 0
  echo "error: build/cosim/sequencer.vvp is missing under ROOT"
  quit 1
end

save vdd clk code2 code1 code0 done code0_b
+    pass7 pass6 pass5 pass4 pass3 pass2 pass1 pass0
tran 100p 1.3u

* clock edge n after the release of rst_n is at 90 ns + n * 20 ns
* Every measure starts from -1 and is checked, and its printout is dropped so
* that only the figures below read as name = number.
let period  = 20e-9
let edge0   = 90e-9
let pattern = vector(8)
let pattern[0] = 1
let pattern[1] = 0
let pattern[2] = 1
let pattern[3] = 1
let pattern[4] = 0
let pattern[5] = 0
let pattern[6] = 1
let pattern[7] = 0
let failed  = 0

let level = -1
meas tran level find v(vdd) at=1n > /dev/null
if level lt 0.5
  echo "error: supply level not measured"
  let failed = failed + 1
end
let half = level / 2

* code held in each window
let codes_correct = 0
let k = 0
while k lt 8
  let t_mid = edge0 + (6 * k + 3.5) * period
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  meas tran bit2 find v(code2) at=$&t_mid > /dev/null
  meas tran bit1 find v(code1) at=$&t_mid > /dev/null
  meas tran bit0 find v(code0) at=$&t_mid > /dev/null
  if bit2 lt -0.5 | bit1 lt -0.5 | bit0 lt -0.5
    echo "error: code not measured in window $&k"
    let failed = failed + 1
  else
    let value = 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
    if value eq k
      let codes_correct = codes_correct + 1
    end
  end
  let k = k + 1
end

* step and done edges
let t_step1 = -1
let t_step3 = -1
let t_done  = -1
meas tran t_step1 when v(code0)=$&half rise=1 > /dev/null
meas tran t_step3 when v(code0)=$&half rise=2 > /dev/null
meas tran t_done  when v(done)=$&half rise=1 > /dev/null
if t_step1 lt 0 | t_step3 lt 0 | t_done lt 0
  echo "error: step or done edge not measured"
  let failed = failed + 1
end
let first_step_edge = (t_step1 - edge0) / period
let cycles_per_code = (t_step3 - t_step1) / (2 * period)
let done_edge       = (t_done - edge0) / period

* pass bits and code after the sweep
let t_end = 1.25e-6
let pass_bits_correct = 0
let k = 0
while k lt 8
  let bit = -1
  meas tran bit find v(pass$&k) at=$&t_end > /dev/null
  if bit lt -0.5
    echo "error: pass bit $&k not measured"
    let failed = failed + 1
  else
    if (bit gt half) eq pattern[k]
      let pass_bits_correct = pass_bits_correct + 1
    end
  end
  let k = k + 1
end
let bit2 = -1
let bit1 = -1
let bit0 = -1
meas tran bit2 find v(code2) at=$&t_end > /dev/null
meas tran bit1 find v(code1) at=$&t_end > /dev/null
meas tran bit0 find v(code0) at=$&t_end > /dev/null
if bit2 lt -0.5 | bit1 lt -0.5 | bit0 lt -0.5
  echo "error: code after the sweep not measured"
  let failed = failed + 1
end
let code_after_done = 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)

* inverter edges on code0
let inverter_fall = -1
let inverter_rise = -1
let low  = 0.1 * level
let high = 0.9 * level
meas tran inverter_fall trig v(code0_b) val=$&high fall=1 targ v(code0_b) val=$&low fall=1 > /dev/null
meas tran inverter_rise trig v(code0_b) val=$&low rise=1 targ v(code0_b) val=$&high rise=1 > /dev/null
if inverter_fall lt 0 | inverter_rise lt 0
  echo "error: inverter edges not measured"
  let failed = failed + 1
end
let inverter_fall_ps = inverter_fall * 1e12
let inverter_rise_ps = inverter_rise * 1e12

if failed eq 0
  echo "codes_correct = $&codes_correct"
  echo "first_step_edge = $&first_step_edge"
  echo "cycles_per_code = $&cycles_per_code"
  echo "done_edge = $&done_edge"
  echo "pass_bits_correct = $&pass_bits_correct"
  echo "code_after_done = $&code_after_done"
  echo "inverter_fall_ps = $&inverter_fall_ps"
  echo "inverter_rise_ps = $&inverter_rise_ps"
else
  echo "error: $&failed checks could not run, no figures printed"
  quit 1
end
.endc

.end
