model_core  core admittances and varactor C-V
* ------------------------------------------------------------------------------
* model_core.sp   core parameters of the behavioural model
* ------------------------------------------------------------------------------
.include spice/choke.spice
.option num_threads=1
.csparam supply     = {vdd}
.csparam vtune_ref  = 0.6
.csparam fref       = 13.75g
.csparam vt_first   = 0.6
.csparam vt_last    = 0.6
.csparam vt_step    = 0.1

* ==============================================================================
* Core with its drain loads, bank driven directly
* ==============================================================================
* Drains and gates are held by sources at their DC level, and both varactor
* nodes are held at VBV, so the gate side is read without the varactors. The
* detector (TEST low), the buffer on CS and the top-level wire loads of the
* macro stay on, as in normal mode.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Ven      en       0  {vdd}
Vb0      b0       0  0
Vb1      b1       0  0
Vb2      b2       0  0
Vt       vtune    0  0.6
Vdp      dp       0  {vdd}
Vdn      dn       0  {vdd}
Vcs      cs_s     0  0
Rcs      cs_s     cs  1e12
Vgp      gp       0  {vdd}
Vgn      gn       0  {vdd}
Vv1      xcore.vg1  0  0
Vv2      xcore.vg2  0  0
Xcore    vdd 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vdd 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xdet     vdd 0 dp dn test vpk vrep ampp ampn  peak_detector
Rtest    test     0  100
Xbase    cs  csb 0  base_coil
Xbuffer  vdd 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0  50

* top-level wire loads of the macro
Cw_dp    dp       0  4f
Cw_dn    dn       0  4f
Cw_cs    cs       0  3f

.control
set num_threads=1
* vectors that the rows read, saved for every analysis below
save vbv cs rfout i(vv1) i(vgp) i(vgn) i(vdp) i(vdn) i(vcs)
let w = 2 * pi * fref

* The held nodes load the VBV divider, which is linear in them, so two
* operating points give the level at which no current flows in the gate bias
* resistors.
alter vv1 dc = 0
alter vv2 dc = 0
op
let level = v(vbv)
set vbv_at_zero = "$&level"
setplot const
destroy all
alter vv1 dc = $&supply
alter vv2 dc = $&supply
op
let level = v(vbv)
set vbv_at_supply = "$&level"
setplot const
destroy all
let slope = ($vbv_at_supply - $vbv_at_zero) / supply
let held = $vbv_at_zero / (1 - slope)
set vbv0 = "$&held"
alter vv1 dc = $vbv0
alter vv2 dc = $vbv0
op
let level = v(vbv)
let tail = i(vdp) + i(vdn)
echo "bias $vbv0 $&level $&tail"
setplot const
destroy all

* ------------------------------------------------------------------------------
* varactor C-V: VG1 forced over a grid at each VTUNE, GP held
* ------------------------------------------------------------------------------
alter vv1 acmag = 1
let vt = vt_first
while vt le vt_last + 1e-4
  alter vt dc = $&vt
  let u = -1.6
  while u le 1.6 + 1e-6
    let vg = vt + u
    alter vv1 dc = $&vg
    ac lin 1 $&fref $&fref
    let yv = -i(vv1)
    let yg = -i(vgp)
    let yvr = real(yv)
    let yvi = imag(yv)
    let ygi = imag(yg)
    echo "varactor $&vt $&u $&yvr $&yvi $&ygi"
    setplot const
    destroy all
    let u = u + 0.05
  end
  let vt = vt + vt_step
end
alter vv1 dc = $vbv0
alter vv1 acmag = 0
alter vt dc = $&vtune_ref

* ------------------------------------------------------------------------------
* small-signal admittances at every code, tail on and off, f0 to above 3f0
* ------------------------------------------------------------------------------
let k = 0
while k lt 8
  let bit0 = k - 2 * floor(k / 2)
  let bit1 = floor(k / 2) - 2 * floor(k / 4)
  let bit2 = floor(k / 4)
  let v0 = bit0 * supply
  let v1 = bit1 * supply
  let v2 = bit2 * supply
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let enable = 0
  while enable lt 2
    let ven_dc = supply * (1 - enable)
    alter ven dc = $&ven_dc
    * drains driven differentially
    alter vdp acmag = 0.5
    alter vdn acmag = 0.5
    alter vdn acphase = 180
    ac lin 101 10g 60g
    let idd = 0.5 * (i(vdn) - i(vdp))
    let isd = 0.5 * (i(vgp) - i(vgn))
    let r1 = real(idd)
    let i1 = imag(idd)
    let r2 = real(isd)
    let i2 = imag(isd)
    echo "ydrain $&k $&ven_dc | $&frequency | $&r1 | $&i1 | $&r2 | $&i2"
    setplot const
    destroy all
    alter vdp acmag = 0
    alter vdn acmag = 0
    * gates driven differentially, GN as the positive end
    alter vgn acmag = 0.5
    alter vgp acmag = 0.5
    alter vgp acphase = 180
    ac lin 101 10g 60g
    let ids = 0.5 * (i(vdn) - i(vdp))
    let iss = 0.5 * (i(vgp) - i(vgn))
    let r1 = real(ids)
    let i1 = imag(ids)
    let r2 = real(iss)
    let i2 = imag(iss)
    echo "ygate $&k $&ven_dc | $&frequency | $&r1 | $&i1 | $&r2 | $&i2"
    setplot const
    destroy all
    alter vgn acmag = 0
    alter vgp acmag = 0
    alter vgp acphase = 0
    alter vdn acphase = 0
    let enable = enable + 1
  end
  let k = k + 1
end
alter ven dc = $&supply
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0

* ------------------------------------------------------------------------------
* common mode of the drains, and the load on CS, around 2f0 and 4f0
* ------------------------------------------------------------------------------
alter vdp acmag = 0.5
alter vdn acmag = 0.5
ac lin 41 20g 60g
let ycm = -(i(vdp) + i(vdn))
let r1 = real(ycm)
let i1 = imag(ycm)
echo "ycommon | $&frequency | $&r1 | $&i1"
setplot const
destroy all
alter vdp acmag = 0
alter vdn acmag = 0

* CS is held at its own level through a short, once with the pair on and once
* with both gates at VSS, which leaves the load that the pair drives. Each run
* also gives the buffer's transfer from CS to RFOUT.
op
let level = v(cs)
set cs0 = "$&level"
setplot const
destroy all
alter vcs dc = $cs0
alter rcs resistance = 0.01
alter vcs acmag = 1
let gates = 0
while gates lt 2
  let vg_dc = supply * (1 - gates)
  alter vgp dc = $&vg_dc
  alter vgn dc = $&vg_dc
  ac lin 51 10g 60g
  let ycs = -i(vcs)
  let r1 = real(ycs)
  let i1 = imag(ycs)
  let r2 = real(v(rfout))
  let i2 = imag(v(rfout))
  echo "ysource $&vg_dc | $&frequency | $&r1 | $&i1 | $&r2 | $&i2"
  setplot const
  destroy all
  let gates = gates + 1
end

* peak memory
rusage space
.endc
.end
