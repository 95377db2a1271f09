siapush detector testbench
* ------------------------------------------------------------------------------
* detector.sp   detector reading error at 14 GHz through 50 ohm
* ------------------------------------------------------------------------------
.include benches/detector_constants.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supplies and test mode
* ------------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vddc  vddc  0     {vdd}
vtest tests 0     {vdd}
rtest tests test  1k

* ------------------------------------------------------------------------------
* 14 GHz drive, DC at VDD, 50 ohm per side
* ------------------------------------------------------------------------------
vp    sp    vdd   sin(0 0.2095 14e9)
vn    sn    vdd   sin(0 -0.2095 14e9)
rp    sp    dp    50
rn    sn    dn    50

* ------------------------------------------------------------------------------
* detector, comparator, wire and pad loads
* ------------------------------------------------------------------------------
xdet  vdd 0 dp dn test vpk vrep ampp ampn peak_detector
cwpk  vpk   0     8f
cwrep vrep  0     3f
cpadp ampp  0     0.1p
cpadn ampn  0     0.1p
rpadp ampp  0     100meg
rpadn ampn  0     100meg

vclk  clks  0     pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rclk  clks  clk   50
vth   vths  0     0.7
rth   vths  vth   1k
cth   vth   0     4f
xcmp  vddc 0 clk vpk vth out strongarm
cout  out   0     5f

.control
set num_threads=1
save v(dp) v(dn) v(vpk) v(vrep) v(out) i(vdd) v(vddc)

* ------------------------------------------------------------------------------
* five amplitudes in one transient, each read just before a CLK edge
* ------------------------------------------------------------------------------
* The comparator decides on VPK as it stands at the rising CLK edge, and its
* own kickback moves VPK within each clock period, so every reading is the
* mean over the last nanosecond before an edge. The first amplitude settles
* from the test-mode operating point for 25 ns, every later one rises on the
* edge before its reading and settles for 20 ns. Source amplitudes sit 4.7%
* above the targets to cover the drop across 50 ohm into the detector.
set sources = ( 0.419 0.628 0.837 1.047 1.256 )
stop when time = 24.9n
stop when time = 44.9n
stop when time = 64.9n
stop when time = 84.9n
tran 3p 104.9n 0 3p

set errors = ( )
foreach point 1 2 3 4 5
  let edge = 5e-9 + 20e-9 * $point
  let from = edge - 1.1e-9
  let to = edge - 0.1e-9
  let pin = -1
  let detected = -1
  let drive = v(dp) - v(dn)
  let held = v(vpk) - v(vrep)
  meas tran pin max drive from=$&from to=$&to
  meas tran detected avg held from=$&from to=$&to
  if pin < 0.3 | detected <= 0
    echo error: detector measure failed at point $point
    quit 1
  end
  let amplitude = det_gain * detected + det_offset
  let error = 1e3 * (amplitude - pin)
  echo source_v_$point = $sources[$point]
  echo pin_v_$point = $&pin
  echo held_v_$point = $&detected
  echo reading_v_$point = $&amplitude
  echo reading_error_mv_$point = $&error
  set errors = ( $errors $&error )
  if $point < 5
    let next = $point + 1
    let half = $sources[$&next] / 2
    alter @vp[sin] = [ 0 $&half 14e9 ]
    alter @vn[sin] = [ 0 {-$&half} 14e9 ]
    resume
  end
end
let idd = 1
meas tran idd avg i(vdd) from=85n to=104.9n
if idd >= 0
  echo error: detector current not measured
  quit 1
end
let current = -1e6 * idd
let steps_reading = length(time)

let error_max = 0
foreach value $errors
  if abs($value) > error_max
    let error_max = abs($value)
  end
end
echo error_max_mv = $&error_max
echo detector_current_ua = $&current

* ------------------------------------------------------------------------------
* comparator offset at the quiescent VPK, by successive approximation
* ------------------------------------------------------------------------------
* With the drive off VPK rests at the replica level. VTH is set there at
* 24.5 ns and moves by 16, 8, ... mV after each decision (read 9 ns after its
* edge), so after eight decisions it lies within 0.13 mV of the trip point.
* The offset is VTH - VPK at the trip, positive where the comparator passes
* with VTH above VPK.
set steps_first = $&steps_reading
delete all
alter @vp[sin] = [ 0 0 14e9 ]
alter @vn[sin] = [ 0 0 14e9 ]
stop when time = 24.5n
set decisions = ( 54n 74n 94n 114n 134n 154n 174n 194n )
foreach at $decisions
  stop when time = $at
end
tran 20p 194n 0 50p
let quiet = -1
meas tran quiet avg v(vpk) from=20n to=24n
if quiet <= 0
  echo error: quiescent VPK not measured
  quit 1
end
alter vth dc = $&quiet
resume
let offset = 0
let stride = 0.016
let count = 0
foreach at $decisions
  let decided = v(out)[length(time) - 1]
  let half = v(vddc)[0] / 2
  if decided > half
    let offset = offset + stride
  else
    let offset = offset - stride
  end
  let stride = stride / 2
  let count = count + 1
  if count < 8
    let threshold = quiet + offset
    alter vth dc = $&threshold
    resume
  end
end
let offset_mv = 1e3 * offset
echo quiescent_vpk_v = $&quiet
echo comparator_offset_mv = $&offset_mv

let steps = $steps_first + length(time)
echo steps = $&steps

* peak memory
rusage space
.endc
.end
