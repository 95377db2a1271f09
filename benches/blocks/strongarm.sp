siapush strongarm testbench
* ------------------------------------------------------------------------------
* strongarm.sp   comparator offset, delay, kickback and current
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vcm=0.7 step=30m

* ------------------------------------------------------------------------------
* sources and loads
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vclk  clks 0    pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk  clks clk  50
vinp  inps 0    {vcm}
rinp  inps inp  2.6k
chold inp  0    0.6p
vstep inns ramp pulse({-step} {step} 15n 1n 1n 19n 40n)
vramp ramp 0    pwl(0 {vcm} 1 {vcm})
rinn  inns inn  1k
cinn  inn  0    0.5p
xdut  vdd 0 clk inp inn out strongarm
cout  out  0    5f
aout  [out] [dout] sequencer_input
.model sequencer_input adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(out) i(vdd)

* ------------------------------------------------------------------------------
* delay, kickback and current with 30 mV overdrive
* ------------------------------------------------------------------------------
tran 10p 205n 0 50p
let half = v(vdd)[0] / 2
let delay_rise = -1
let delay_fall = -1
let inp_max = -1
let idd = 1
meas tran delay_rise trig v(clk) val=$&half td=120n rise=1 targ v(out) val=$&half td=120n rise=1
meas tran delay_fall trig v(clk) val=$&half td=140n rise=1 targ v(out) val=$&half td=140n fall=1
meas tran inp_max max v(inp) from=100n to=200n
meas tran inp_min min v(inp) from=100n to=200n
meas tran idd avg i(vdd) from=105n to=205n
let checked = 0
if delay_rise > 0 & delay_fall > 0 & inp_max > 0 & idd < 0
  let checked = 1
end
if checked = 0
  echo error: delay or kickback measure failed
  quit 1
end
let delay_ns = 1e9 * max(delay_rise, delay_fall)
let kickback_mv = 1e3 * (inp_max - inp_min)
let current_ua = -1e6 * idd
echo delay_ns = $&delay_ns
echo kickback_mv = $&kickback_mv
echo current_ua = $&current_ua

* ------------------------------------------------------------------------------
* offset at the ends and middle of the detector range
* ------------------------------------------------------------------------------
* INN ramps 80 mV in 1.6 us, so each decision moves 1 mV. OUT falls at the
* first decision with INN above INP plus the offset.
alter @vstep[pulse] = [ 0 0 15n 1n 1n 19n 40n ]
set offsets = ( )
foreach level 0.45 0.7 0.95
  alter vinp dc = $level
  let low = $level - 0.04
  let high = $level + 0.04
  alter @vramp[pwl] = [ 0 $&low 1.605e-6 $&high ]
  tran 20p 1.61u 0 100p
  let half = v(vdd)[0] / 2
  let flip = -1
  meas tran flip when v(out)=$&half fall=1 td=6n
  if flip < 0
    echo error: no decision flip at $level V
    quit 1
  end
  let edge = 5e-9 + 20e-9 * floor((flip - 5e-9) / 20e-9)
  let offset = 1e3 * (0.08 * edge / 1.605e-6 - 0.04)
  echo offset_mv_at_$level = $&offset
  set offsets = ( $offsets $&offset )
end
let worst = 0
foreach value $offsets
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo offset_mv = $&worst
.endc
.end
