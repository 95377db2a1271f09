siapush detector testbench
* ------------------------------------------------------------------------------
* detector.sp   detector reading error at 14 GHz through 50 ohm
* ------------------------------------------------------------------------------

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
vp    sp    vdd   sin(0 0.2 14e9)
vn    sn    vdd   sin(0 -0.2 14e9)
rp    sp    dp    50
rn    sn    dn    50

* ------------------------------------------------------------------------------
* detector, comparator and pad loads
* ------------------------------------------------------------------------------
xdet  vdd 0 dp dn test vpk vrep ampp ampn peak_detector
cpadp ampp  0     0.1p
cpadn ampn  0     0.1p
rpadp ampp  0     100meg
rpadn ampn  0     100meg

vclk  clks  0     pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk  clks  clk   50
vth   vths  0     0.7
rth   vths  vth   1k
cth   vth   0     0.5p
xcmp  vddc 0 clk vpk vth out strongarm
cout  out   0     5f
aout  [out] [dout] sequencer_input
.model sequencer_input adc_bridge(in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save v(dp) v(dn) v(ampp) v(ampn) i(vdd)

* ------------------------------------------------------------------------------
* published design constants, fitted once at tt without mismatch
* ------------------------------------------------------------------------------
set gain   = 3.464
set offset = 0.1396

* ------------------------------------------------------------------------------
* five amplitudes, each settled from the test-mode operating point
* ------------------------------------------------------------------------------
* Source amplitudes sit 0.5% above the targets to cover the drop across 50 ohm
* into the coupling capacitors, so the pins land near 0.4 to 1.2 V.
* The reading is averaged over 40 to 43 ns (42 cycles). VPK settles within a
* few ns, and the rest covers the 5 ns pad RC and the bias nodes; settling to
* 60 ns moves the reading by under 0.4 mV.
set sources = ( 0.402 0.603 0.804 1.005 1.206 )
set errors = ( )
set currents = ( )
foreach point 1 2 3 4 5
  set source = $sources[$point]
  let half = $source / 2
  alter @vp[sin] = [ 0 $&half 14e9 ]
  alter @vn[sin] = [ 0 {-$&half} 14e9 ]
  tran 2p 43n 36n 2p
  let pin = -1
  let detected = -1
  let idd = 1
  let drive = v(dp) - v(dn)
  let reading = v(ampp) - v(ampn)
  meas tran pin max drive from=36n to=43n
  meas tran detected avg reading from=40n to=43n
  meas tran idd avg i(vdd) from=40n to=43n
  if pin < 0.3 | detected <= 0 | idd >= 0
    echo error: detector measure failed at source amplitude $source V
    quit 1
  end
  let amplitude = $gain * detected + $offset
  let error = 1e3 * (amplitude - pin)
  let current = -1e6 * idd
  echo source_v_$point = $source
  echo pin_v_$point = $&pin
  echo reading_v_$point = $&amplitude
  echo reading_error_mv_$point = $&error
  set errors = ( $errors $&error )
  set currents = ( $currents $&current )
end

* ------------------------------------------------------------------------------
* worst error and test-mode current
* ------------------------------------------------------------------------------
let error_max = 0
foreach value $errors
  if abs($value) > error_max
    let error_max = abs($value)
  end
end
let current_max = 0
foreach value $currents
  if $value > current_max
    let current_max = $value
  end
end
echo error_max_mv = $&error_max
echo detector_current_ua = $&current_max
.endc
.end
