tail  tail current: filter leakage, segment switch drop and settling
* ------------------------------------------------------------------------------
* tail.sp   tail current: filter leakage, segment switch drop and settling
* ------------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.csparam supply = {vdd}

* ==============================================================================
* Core and control at DC, code 7
* ==============================================================================
* The coils hold the drains and gates at VDD at DC, so no tank is needed
* here. Vdp and Vdn carry the pair's current, which is the tail current.
Vdd      vdd      0      {vdd}
Vdp      vdd      dp     0
Vdn      vdd      dn     0
Rgp      vdd      gp     1
Rgn      vdd      gn     1
Ven      en       0      {vdd}
Vb0      b0       0      {vdd}
Vb1      b1       0      {vdd}
Vb2      b2       0      {vdd}
Vt       vtune    0      0.6

* The operating point takes the dc value. In the transient the chip's bias
* generator starts at t = 0 and steps up by 10% at 200 us.
Iref     vdd      iref   dc 100u pwl(0 0 10n 100u 200u 100u 200.01u 110u)
Riref    vdd      iref   1meg

Xcore    vdd 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vdd 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control

* Open unless altered: shorts the filter resistor, so that the tail with and
* without the mirror gates' leakage through it can be compared.
Rbypass  iref     xcore.nf  1e12

.control
set num_threads=1
set wr_singlescale

* ------------------------------------------------------------------------------
* operating point: tail, leakage shift and switch drops
* ------------------------------------------------------------------------------
op
let tail = i(vdp) + i(vdn)
let tail_ma = 1e3 * tail
let filter_drop_mv = 1e3 * (v(iref) - v(xcore.nf))
let drop0 = v(xcore.tx) - v(xcore.td0)
let drop1 = v(xcore.tx) - v(xcore.td1)
let drop2 = v(xcore.tx) - v(xcore.td2)
compose drops values $&drop0 $&drop1 $&drop2
let switch_drop_mv = 1e3 * vecmax(drops)
echo "tail_ma = $&tail_ma"
echo "filter_drop_mv = $&filter_drop_mv"
echo "switch_drop_mv = $&switch_drop_mv"
set tail_open = "$&tail"
destroy all

alter rbypass 1m
op
let tail = i(vdp) + i(vdn)
let leak_shift_pct = 100 * abs($tail_open - tail) / tail
let tail_ma = 1e3 * tail
echo "tail_bypassed_ma = $&tail_ma"
echo "leak_shift_pct = $&leak_shift_pct"
destroy all
alter rbypass 1e12

* ------------------------------------------------------------------------------
* settling from power-up and from the IREF step
* ------------------------------------------------------------------------------
save vdp#branch vdn#branch
tran 100n 400u 0 500n
let steps = length(time)
echo "steps = $&steps"
wrdata tail_settle.dat i(vdp)+i(vdn)
destroy all
rusage space
.endc
.end
