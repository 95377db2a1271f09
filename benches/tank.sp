tank  tank roots and start-up kick from small-signal runs
* ------------------------------------------------------------------------------
* tank.sp   tank roots and start-up kick from small-signal runs
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.option num_threads=1
.csparam supply = {vdd}

* ==============================================================================
* Core, tank and buffer with the bank driven directly
* ==============================================================================
Vdd      vdd      0  {vdd}
Iref     vdd      iref  100u
Ven      en       0  {vdd}
Vb0      b0       0  0
Vb1      b1       0  0
Vb2      b2       0  0
Vt       vtune    0  0.1
XT       dp  dn  gn  gp  vdd  vdd  0  transformer
Xcore    vdd 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vdd 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xbase    cs  csb 0  base_coil
Xbuffer  vdd 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0  50
Iprobe   dp       dn  dc 0 ac 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* start-up kick: tank noise at f0, code 7, VTUNE 0.1 V
* ------------------------------------------------------------------------------
alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = $&supply
noise v(dp, dn) iprobe lin 1 13.75g 13.75g
let density = inoise_spectrum
let sigma_ua = 1e6 * density * sqrt(1 / (2 * 10e-12))
let density_pa = 1e12 * density
echo "kick_noise_pa_rthz = $&density_pa"
echo "kick_sigma_ua = $&sigma_ua"
setplot const

* ------------------------------------------------------------------------------
* roots: impedance peaks across the drains with the pair biased, both VTUNE ends
* ------------------------------------------------------------------------------
let tune_high = supply - 0.1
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
  let end = 0
  while end lt 2
    let vt = 0.1 + end * (tune_high - 0.1)
    alter vt dc = $&vt
    ac lin 1600 9g 41g
    let z = mag(v(dp) - v(dn))
    let lower = -1
    let upper = -1
    meas ac lower max_at z from=9g to=17g > /dev/null
    meas ac upper max_at z from=17g to=40g > /dev/null
    let lower_ghz = 2e-9 * lower
    let upper_ghz = 2e-9 * upper
    echo "code $&k vtune $&vt root_lower_2f0_ghz $&lower_ghz root_upper_2f0_ghz $&upper_ghz"
    setplot const
    let end = end + 1
  end
  let k = k + 1
end

* peak memory
rusage space
.endc
.end
