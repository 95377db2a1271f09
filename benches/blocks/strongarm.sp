siapush strongarm testbench
* ------------------------------------------------------------------------------
* strongarm.sp   comparator offset, delay, kickback and current
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vcm=0.7 step=5m

* ------------------------------------------------------------------------------
* sources and loads
* ------------------------------------------------------------------------------
* INP stands in for the detector hold (0.6 pF behind about the follower's
* 2.6 k), INN for the tester's VTH through 1 k and the 4 fF pin wire.
vdd   vdd  0    {vdd}
vclk  clks 0    pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rclk  clks clk  50
vinp  inps 0    {vcm}
rinp  inps inp  2.6k
chold inp  0    0.6p
vinn  inns 0    pulse({vcm-step} {vcm+step} 15n 0.1n 0.1n 19.9n 40n)
rinn  inns inn  1k
cinn  inn  0    4f
xdut  vdd 0 clk inp inn out strongarm
cout  out  0    5f

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(out) i(vdd)

* ------------------------------------------------------------------------------
* delay, kickback and current with 5 mV overdrive, alternating
* ------------------------------------------------------------------------------
tran 10p 105n 0 20p
let half = v(vdd)[0] / 2
let delay_fall = -1
let delay_rise = -1
let inp_max = -1
let inp_min = -1
let idd = 1
meas tran delay_fall trig v(clk) val=$&half td=64n rise=1 targ v(out) val=$&half td=64n fall=1
meas tran delay_rise trig v(clk) val=$&half td=84n rise=1 targ v(out) val=$&half td=84n rise=1
meas tran inp_max max v(inp) from=45n to=105n
meas tran inp_min min v(inp) from=45n to=105n
meas tran idd avg i(vdd) from=45n to=85n
if delay_rise le 0 | delay_fall le 0 | inp_max le 0 | idd ge 0
  echo error: delay, kickback or current not measured
  quit 1
end
let delay_ns = 1e9 * max(delay_rise, delay_fall)
let kickback_mv = 1e3 * (inp_max - inp_min)
let current_ua = -1e6 * idd
echo delay_ns = $&delay_ns
echo kickback_mv = $&kickback_mv
echo current_ua = $&current_ua
let steps = length(time)
set steps_so_far = $&steps

* ------------------------------------------------------------------------------
* offset at the ends and middle of the VPK range, by successive approximation
* ------------------------------------------------------------------------------
* INN starts at INP and moves by 16, 8, ... mV after each decision, read 9 ns
* after its edge. The offset is INN - INP at the trip, positive where the
* comparator passes with INN above INP.
set offsets = ( )
foreach level 0.55 0.7 0.85
  delete all
  alter vinp dc = $level
  alter @vinn[pulse] = [ $level $level 0 0.1n 0.1n 1u 2u ]
  set decisions = ( 34n 54n 74n 94n 114n 134n 154n 174n )
  foreach at $decisions
    stop when time = $at
  end
  tran 20p 175n 0 50p
  let steps = $steps_so_far + length(time)
  set steps_so_far = $&steps
  let offset = 0
  let stride = 0.016
  let count = 0
  foreach at $decisions
    let decided = v(out)[length(time) - 1]
    let half = v(vdd)[0] / 2
    if decided > half
      let offset = offset + stride
    else
      let offset = offset - stride
    end
    let stride = stride / 2
    let count = count + 1
    let threshold = $level + offset
    alter @vinn[pulse] = [ $&threshold $&threshold 0 0.1n 0.1n 1u 2u ]
    resume
  end
  let offset_mv = 1e3 * offset
  echo offset_mv_at_$level = $&offset_mv
  set offsets = ( $offsets $&offset_mv )
end
let worst = 0
foreach value $offsets
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo offset_mv = $&worst
echo steps = $steps_so_far

* peak memory
rusage space
.endc
.end
