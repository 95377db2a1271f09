model_drive  core driven in its oscillating mode, common modes left free
* ------------------------------------------------------------------------------
* model_drive.sp   large-signal currents of the core in its oscillating mode
* ------------------------------------------------------------------------------
* The drains and the gates are driven differentially at f0 by floating
* sources, in the mode that the model solved, and everything else is the
* macro's own: transformer with its centre taps and the supply network, core,
* control, detector, buffer and wire loads. The common modes of drains, gates
* and CS are therefore left to the circuit, and their 2f0 ripple mixes with
* the swing in the pair as it does in the oscillator. Each source's
* fundamental current, less the transformer's own, is the core's current.
.include spice/transformer.spice
.include spice/choke.spice
.option num_threads=1 method=gear
.csparam supply = {vdd}
.csparam code   = 0
.csparam vtune  = 0.6
.csparam fd     = 13.75g
.csparam vd     = 0.42
.csparam ratio  = 1.4
.csparam lead   = 0
.csparam settle = 2n
.csparam cycles = 12

* supply network and tank, as in the macro
Vdd      vdd      0  {vdd}
Lgrid    vdd      vddi  30p
Rgrid    vddi     vddg  0.1
Lctp     vddg     ctp   10p
Lcts     vddg     cts   10p
XCCP     ctp      0  cap_cmim w=25u l=25u m=16
XCCS     cts      0  cap_cmim w=25u l=25u m=16
XT       dp  dn  gn  gp  ctp  cts  0  transformer

* differential drive, DP - DN = 2 vd cos(wt), GN - GP = 2 ratio vd cos(wt + lead)
Bd       dp       dn  v = 2 * vd_amp * cos(2 * pi * fd_drive * time)
Bg       gn       gp  v = 2 * vg_amp * cos(2 * pi * fd_drive * time + lead_rad)
.param vd_amp = 0.42 vg_amp = 0.59 fd_drive = 13.75g lead_rad = 0

Iref     vdd      iref  100u
Ven      en       0  {vdd}
Vb0      b0       0  0
Vb1      b1       0  0
Vb2      b2       0  0
Vt       vtune    0  0.6
Xcore    vddi 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vddi 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xdet     vddi 0 dp dn test vpk vrep ampp ampn  peak_detector
Rtest    test     0  100
Xbase    cs  csb 0  base_coil
Xbuffer  vddi 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0  50

* top-level wire loads of the macro
Cw_dp    dp       0  4f
Cw_dn    dn       0  4f
Cw_cs    cs       0  3f

.control
set num_threads=1
save i(bd) i(bg)
let vg_set = ratio * vd
let lead_set = lead * pi / 180
alterparam vd_amp = $&vd
alterparam vg_amp = $&vg_set
alterparam fd_drive = $&fd
alterparam lead_rad = $&lead_set
reset
* VTUNE and the band code after the reset, which would undo them
alter vt dc = $&vtune
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4)
let v0 = bit0 * supply
let v1 = bit1 * supply
let v2 = bit2 * supply
alter vb0 dc = $&v0
alter vb1 dc = $&v1
alter vb2 dc = $&v2

* The common-mode networks settle over settle, then a whole number of periods
* is read. Each current is projected on cos and sin of the drive.
let period = 1 / fd
let t_stop = settle + cycles * period
let t_step = period / 64
tran $&t_step $&t_stop 0 $&t_step
let wt = 2 * pi * fd * time
let c1 = cos(wt)
let s1 = sin(wt)
* the drains' current into the circuit is -i(bd), the gates' -i(bg)
let pdc = -i(bd) * c1
let pds = -i(bd) * s1
let pgc = -i(bg) * c1
let pgs = -i(bg) * s1
meas tran dcos integ pdc from=$&settle to=$&t_stop
meas tran dsin integ pds from=$&settle to=$&t_stop
meas tran gcos integ pgc from=$&settle to=$&t_stop
meas tran gsin integ pgs from=$&settle to=$&t_stop
let span = t_stop - settle
let steps = length(time)
* phasor I = 2/T (integral of i cos - j integral of i sin)
let idr = 2 * dcos / span
let idi = -2 * dsin / span
let igr = 2 * gcos / span
let igi = -2 * gsin / span
echo "drive $&code $&fd $&vd $&ratio $&lead $&idr $&idi $&igr $&igi"
echo "steps = $&steps"
setplot const
destroy all

* peak memory
rusage space
.endc
.end
