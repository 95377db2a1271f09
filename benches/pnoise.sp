pnoise  tank loss, noise and amplitude for the Leeson estimate
* ------------------------------------------------------------------------------
* pnoise.sp   tank loss, noise and amplitude for the Leeson estimate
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
* The transient holds code 3, code 3 with 0.3 mA more tail current, code 0
* and code 7 at VTUNE = 0.6 V (the test voltage), each window the last 3 ns
* of 4 ns. The first two windows give the frequency pushing. Code 3 is set at
* the operating point, because the tail bias creeps for tens of ns after a
* code change. The small-signal runs set the bits and EN through the dc
* values.
Iref     vdd      iref   100u
Riref    vdd      iref   1meg
Ven_s    en_s     0      dc {vdd}
Ren      en_s     en     100
Vb01_s   b01_s    0      dc {vdd} pwl(0n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd})
Vb2_s    b2_s     0      dc 0 pwl(0n 0 12.5n 0 12.55n {vdd})
Rb0      b01_s    b0     100
Rb1      b01_s    b1     100
Rb2      b2_s     b2     100
Vt_s     vt_s     0      0.6
Rt       vt_s     vtune  50
Ctest    test     0      20f
Rtest    test     0      100

* ==============================================================================
* Tank, core, control, detector and buffer into 50 ohm
* ==============================================================================
XT       dp dn gn gp ctp cts 0  transformer
Xcore    vddi 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2  vco_core
Xctl     vddi 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2  core_control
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

* probe across the tank for the impedance and the input-referred noise
Iprobe   dp       dn     dc 0 ac 1

* extra tail current drawn from CS, for the pushing and as the input of the
* CS noise, which then reads as the tail current noise
Ipush    cs       0      dc 0 ac 0 pwl(0n 0 4.5n 0 4.55n 0.3m 8.5n 0.3m 8.55n 0)

* start-up kick, as in the reject bench
.param kick_sigma = 4.9u
Ikick    dp       dn     dc 0 trrandom(2 10p 0 {kick_sigma} 0)
Ipulse   dp       dn     pulse(0 2m 20p 10p 10p 50p 1)

* ==============================================================================
* Poly resistors alone, for their own noise
* ==============================================================================
XRppd    n_rppd   0  0  rppd  w=0.5u l=38u m=1 b=0
XRsil    n_rsil   0  0  rsil  w=1u l=280u m=1 b=0
XRhigh   n_rhigh  0  0  rhigh w=0.5u l=10u m=1 b=0
Irppd    0  n_rppd   dc 0 ac 1
Irsil    0  n_rsil   dc 0 ac 1
Irhigh   0  n_rhigh  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

* ------------------------------------------------------------------------------
* amplitude and pushing: codes 3, 3 pushed, 0 and 7 at VTUNE = 0.6 V
* ------------------------------------------------------------------------------
save dp dn vdd b0 b1 b2
tran 1p 16.5n 0 1p
let steps = length(time)
echo "steps = $&steps"
wrdata pnoise_tran.dat v(dp) v(dn) v(b0) v(b1) v(b2) v(vdd)
reset

* ------------------------------------------------------------------------------
* poly resistors: noise against the real part of their own impedance
* ------------------------------------------------------------------------------
echo "resistor quantity value" > pnoise_resistors.txt
foreach name rppd rsil rhigh
  ac lin 1 100meg 100meg
  let re_ohm = real(v(n_$name))
  echo "$name re_ohm $&re_ohm" >> pnoise_resistors.txt
  setplot const
  noise v(n_$name) i$name lin 2 100meg 101meg
  setplot previous
  let noise_v = onoise_spectrum[0]
  echo "$name noise_v_rthz $&noise_v" >> pnoise_resistors.txt
  setplot const
end

* ------------------------------------------------------------------------------
* tank at each code: impedance with the pair on and off, noise with it on
* ------------------------------------------------------------------------------
* The pair-on sweep gives the lower root and the susceptance slope, the
* pair-off sweep (EN low) the loss conductance there, and the noise with the
* pair on the current density across the drains. The noise of CS from 1 kHz,
* referred to a current drawn from CS, gives the low-frequency noise of the
* tail that pushing turns into phase noise.
foreach code 0 3 7
  let bit01 = ($code gt 0) * supply
  let bit2 = ($code gt 3) * supply
  alter vb01_s dc = $&bit01
  alter vb2_s dc = $&bit2
  alter ven_s dc = $&supply
  ac lin 801 11g 17g
  wrdata pnoise_ac_on_$code real(v(dp)-v(dn)) imag(v(dp)-v(dn))
  setplot const
  noise v(dp, dn) iprobe lin 121 11g 17g
  setplot previous
  wrdata pnoise_noise_$code inoise_spectrum onoise_spectrum
  setplot const
  noise v(cs) ipush dec 10 1k 10g
  setplot previous
  wrdata pnoise_flicker_$code inoise_spectrum onoise_spectrum
  setplot const
  alter ven_s dc = 0
  ac lin 801 11g 17g
  wrdata pnoise_ac_off_$code real(v(dp)-v(dn)) imag(v(dp)-v(dn))
  setplot const
end
.endc
.end
