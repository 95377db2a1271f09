codestep  band-code step against a held code
* ------------------------------------------------------------------------------
* codestep.sp   band-code step against a held code
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.option num_threads=1 method=gear reltol=1e-4
.csparam supply = {vdd}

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
* EN is high from the operating point. Each run starts at code from, steps to
* code 7 at 4 ns and holds VTUNE at 0.6 V, so that only the code step differs
* between the runs.
.param from0 = 1
.param from1 = 1
.param from2 = 1
Iref     vdd      iref   dc 100u
Riref    vdd      iref   1meg
Ven_s    en_s     0      dc {vdd}
Ren      en_s     en     100
Vb0_s    b0_s     0      pwl(0 {from0*vdd} 4n {from0*vdd} 4.05n {vdd})
Vb1_s    b1_s     0      pwl(0 {from1*vdd} 4n {from1*vdd} 4.05n {vdd})
Vb2_s    b2_s     0      pwl(0 {from2*vdd} 4n {from2*vdd} 4.05n {vdd})
Rb0      b0_s     b0     100
Rb1      b1_s     b1     100
Rb2      b2_s     b2     100
Vt_s     vt_s     0      0.6
Rt       vt_s     vtune  50
Ctest    test     0      20f
Rtest    test     0      100

* ==============================================================================
* Tank, core, control, detector and buffer into 50 ohm
* ==============================================================================
XT       dp dn gn gp ctp cts 0  transformer
Xcore    vddi 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vddi 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xdet     vddi 0 dp dn test vpk vrep ampp ampn  peak_detector
Xbase    cs csb 0  base_coil
Xbuffer  vddi 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0      50

* wire loads of the schematic leaves and the inter-cell wires, as at the top level
Cw_n0      n0      0  2f
Cw_n1      n1      0  2f
Cw_n2      n2      0  2f
Cw_sb0     sbias0  0  2f
Cw_sb1     sbias1  0  2f
Cw_sb2     sbias2  0  2f
Cw_vbv     vbv     0  2f
Cw_nc      nc      0  3f
Cw_csb     csb     0  3f
Cw_col     col     0  4f
Cw_rfout   rfout   0  6f
Cw_vpk     vpk     0  8f
Cw_vrep    vrep    0  3f
Cw_top_dp  dp      0  4f
Cw_top_dn  dn      0  4f
Cw_top_cs  cs      0  3f

* start-up kick, as in the reject bench
.param kick_sigma = 4.9u
Ikick    dp       dn     dc 0 trrandom(2 10p 0 {kick_sigma} 0)
Ipulse   dp       dn     pulse(0 2m 20p 10p 10p 50p 1)

.control
set num_threads=1
set wr_singlescale

* code 7 held, code 0 to 7, code 6 to 7
foreach from 7 0 6
  reset
  if $from = 0
    alterparam from0 = 0
    alterparam from1 = 0
    alterparam from2 = 0
    reset
  end
  if $from = 6
    alterparam from0 = 0
    reset
  end
  save dp dn b0 b1 b2 vdd
  tran 1p 24n 0 1p
  let steps = length(time)
  echo "steps = $&steps"
  wrdata codestep_$from v(dp) v(dn) v(b0) v(b1) v(b2) v(vdd)
  destroy all
  alterparam from0 = 1
  alterparam from1 = 1
  alterparam from2 = 1
end
rusage space
.endc
.end
