siapush decide testbench
* ------------------------------------------------------------------------------
* decide.sp   detector and comparator decisions at the ends of the range
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supplies and test mode
* ------------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vtest tests 0     {vdd}
rtest tests test  1k

* ------------------------------------------------------------------------------
* two detector and comparator pairs, 0.4 V and 1.2 V at 14 GHz through 50 ohm
* ------------------------------------------------------------------------------
* Source amplitudes sit 2.7% above the targets to cover the drop across
* 50 ohm into the detector.
vpl   spl   vdd   sin(0 0.2055 14e9)
vnl   snl   vdd   sin(0 -0.2055 14e9)
rpl   spl   dpl   50
rnl   snl   dnl   50
vph   sph   vdd   sin(0 0.616 14e9)
vnh   snh   vdd   sin(0 -0.616 14e9)
rph   sph   dph   50
rnh   snh   dnh   50

xdetl vdd 0 dpl dnl test vpkl vrepl amppl ampnl peak_detector
xdeth vdd 0 dph dnh test vpkh vreph ampph ampnh peak_detector
cwpl  vpkl  0     8f
cwph  vpkh  0     8f
cwrl  vrepl 0     3f
cwrh  vreph 0     3f
rapl  amppl 0     100meg
ranl  ampnl 0     100meg
raph  ampph 0     100meg
ranh  ampnh 0     100meg

* ------------------------------------------------------------------------------
* tester clock and thresholds, comparators and their loads
* ------------------------------------------------------------------------------
vclk  clks  0     pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rclk  clks  clk   50
vthl  vthls 0     1.1
rthl  vthls vthl  1k
cthl  vthl  0     4f
vthh  vthhs 0     1.1
rthh  vthhs vthh  1k
cthh  vthh  0     4f
xcmpl vdd 0 clk vpkl vthl outl strongarm
xcmph vdd 0 clk vpkh vthh outh strongarm
coutl outl  0     5f
couth outh  0     5f

.control
set num_threads=1
save v(vpkl) v(vpkh) v(vthl) v(vthh) v(outl) v(outh) v(vdd)

* ------------------------------------------------------------------------------
* four decisions for each pair, expected fail, pass, fail, pass
* ------------------------------------------------------------------------------
* Edges at 25 and 45 ns judge VTH = 1.1 V and 0.2 V while VPK settles. VPK is
* then read over the nanosecond before the 45 ns edge, and the edges at 65 and
* 85 ns judge VTH = VPK + 10 mV and VPK - 10 mV. VTH moves on the falling edge
* before its decision, and each decision is read from the SR latch 9.5 ns
* after its edge, before the clock phase ends.
let step = 0.010
let high = 1.1
let low = 0.2
stop when time = 34.5n
stop when time = 35n
stop when time = 54.5n
stop when time = 55n
stop when time = 74.5n
stop when time = 75n
tran 2.5p 94.5n 0 2.5p

let half = v(vdd)[0] / 2
let correct = 0

* 34.5 ns: read the first decision, VTH = 1.1 V since the start
let out_l = v(outl)[length(time) - 1]
let out_h = v(outh)[length(time) - 1]
echo "decision 1 vth 1.1 low_pass $&out_l high_pass $&out_h"
let correct = correct + (out_l lt half) + (out_h lt half)
resume
* 35 ns: VTH = 0.2 V, decided at 45 ns
alter vthl dc = $&low
alter vthh dc = $&low
resume
* 54.5 ns: read the second decision and the settled VPK
let out_l = v(outl)[length(time) - 1]
let out_h = v(outh)[length(time) - 1]
echo "decision 2 vth 0.2 low_pass $&out_l high_pass $&out_h"
let correct = correct + (out_l gt half) + (out_h gt half)
let vpk_l = -1
let vpk_h = -1
meas tran vpk_l avg v(vpkl) from=43.9n to=44.9n
meas tran vpk_h avg v(vpkh) from=43.9n to=44.9n
if vpk_l le 0 | vpk_h le 0
  echo "error: settled VPK not measured"
  quit 1
end
echo "vpk_low_v = $&vpk_l"
echo "vpk_high_v = $&vpk_h"
resume
* 55 ns: VTH a little above VPK, decided at 65 ns
let above_l = vpk_l + step
let above_h = vpk_h + step
alter vthl dc = $&above_l
alter vthh dc = $&above_h
resume
* 74.5 ns: read the third decision
let out_l = v(outl)[length(time) - 1]
let out_h = v(outh)[length(time) - 1]
echo "decision 3 vth vpk+10mV low_pass $&out_l high_pass $&out_h"
let correct = correct + (out_l lt half) + (out_h lt half)
resume
* 75 ns: VTH a little below VPK, decided at 85 ns
let below_l = vpk_l - step
let below_h = vpk_h - step
alter vthl dc = $&below_l
alter vthh dc = $&below_h
resume
* 94.5 ns: read the fourth decision
let out_l = v(outl)[length(time) - 1]
let out_h = v(outh)[length(time) - 1]
echo "decision 4 vth vpk-10mV low_pass $&out_l high_pass $&out_h"
let correct = correct + (out_l gt half) + (out_h gt half)

echo "decisions_correct = $&correct"
let steps = length(time)
echo "steps = $&steps"

* peak memory
rusage space
.endc
.end
