model_pair  pair currents and CS level over a frozen swing
* ------------------------------------------------------------------------------
* model_pair.sp   pair currents and CS level over a frozen swing
* ------------------------------------------------------------------------------
.option num_threads=1
.csparam supply     = {vdd}
.csparam code       = 0
.csparam ad_first   = 0.3
.csparam ad_step    = 0.1
.csparam swings     = 3
.csparam ratio      = 1.4
.csparam offset     = 0
.csparam phases     = 12

* ==============================================================================
* Core and its control, drains and gates held
* ==============================================================================
* DP rises with cos(theta) and GP falls with it, as in the oscillating mode.
* The buffer is AC-coupled and draws nothing from CS at DC, so it is left out.
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Ven      en       0  {vdd}
Vb0      b0       0  0
Vb1      b1       0  0
Vb2      b2       0  0
Vt       vtune    0  0.6
Vdp      dp       0  {vdd}
Vdn      dn       0  {vdd}
Vgp      gp       0  {vdd}
Vgn      gn       0  {vdd}
Xcore    vdd 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vdd 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control

.control
set num_threads=1
* vectors that the rows read, saved for every operating point below
save i(vdp) i(vdn) cs
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4)
let v0 = bit0 * supply
let v1 = bit1 * supply
let v2 = bit2 * supply
alter vb0 dc = $&v0
alter vb1 dc = $&v1
alter vb2 dc = $&v2

* Midpoints of equal steps over half a period at each drain swing. With a gate
* offset the halves differ, and phases must then cover the whole period.
let ia = 0
while ia lt swings
  let ad = ad_first + ia * ad_step
  let ag = ratio * ad
  let ip = 0
  while ip lt phases
    let theta = pi * (ip + 0.5) / 12
    let c = cos(theta)
    let vdp_dc = supply + ad * c
    let vdn_dc = supply - ad * c
    let vgp_dc = supply - ag * c + offset
    let vgn_dc = supply + ag * c
    alter vdp dc = $&vdp_dc
    alter vdn dc = $&vdn_dc
    alter vgp dc = $&vgp_dc
    alter vgn dc = $&vgn_dc
    op
    let idp = -i(vdp)
    let idn = -i(vdn)
    let vcs = v(cs)
    echo "phase $&ad $&ag $&theta $&idp $&idn $&vcs"
    setplot const
    destroy all
    let ip = ip + 1
  end
  let ia = ia + 1
end

* peak memory
rusage space
.endc
.end
