core  drawn core with its tank, start-up at code 7
* ------------------------------------------------------------------------------
* core.sp   drawn core with its tank, start-up at code 7
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.option num_threads=1 method=gear reltol=1e-4

* ==============================================================================
* Supply strap and centre-tap decoupling, as at the top level
* ==============================================================================
Vdd      vdd      0  {vdd}
Lgrid    vdd      vddi   30p
Rgrid    vddi     vddg   0.1
Lctp     vddg     ctp    10p
Lcts     vddg     cts    10p
XCCP     ctp      0      cap_cmim w=25u l=25u m=16
XCCS     cts      0      cap_cmim w=25u l=25u m=16

* ==============================================================================
* Drive
* ==============================================================================
* BAND = 7 and VTUNE = 0.1 V hold the highest tank capacitance. EN rises at
* 1 ns, with the start-up kick already running.
Iref     vdd      iref   100u
Riref    vdd      iref   1meg
Ven_s    en_s     0      pwl(0 0 1n 0 1.05n {vdd})
Ren      en_s     en     100
Vband_s  band_s   0      {vdd}
Rb0      band_s   b0     100
Rb1      band_s   b1     100
Rb2      band_s   b2     100
Vt_s     vt_s     0      0.1
Rt       vt_s     vtune  50

* ==============================================================================
* Tank, core, control and buffer into 50 ohm
* ==============================================================================
XT       dp dn gn gp ctp cts 0  transformer
Xcore    vddi 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vddi 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xbase    cs csb 0  base_coil
Xbuffer  vddi 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0      50

* wires between the core and its neighbours, as at the top level
Cw_top_dp  dp  0  4f
Cw_top_dn  dn  0  4f
Cw_top_cs  cs  0  3f
Cw_csb     csb 0  3f
Cw_n0      n0      0  2f
Cw_n1      n1      0  2f
Cw_n2      n2      0  2f
Cw_sb0     sbias0  0  2f
Cw_sb1     sbias1  0  2f
Cw_sb2     sbias2  0  2f
Cw_vbv     vbv     0  2f
Cw_nc      nc      0  3f

* seeded start-up kick across the tank, sized as in tune.sp
.param kick_sigma = 4.9u
Ikick    dp       dn     dc 0 trrandom(2 10p 0 {kick_sigma} 0)

.control
set num_threads=1
save dp dn en i(vdd) vdd
tran 1p 13n 0 1p
let steps = length(time)
echo "steps = $&steps"
wrdata core.dat v(dp) v(dn) v(en) i(vdd) v(vdd)

* peak memory
rusage space
.endc
.end
