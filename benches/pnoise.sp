pnoise  tank loss, noise, pushing and amplitude for the Leeson estimate
* ------------------------------------------------------------------------------
* pnoise.sp   tank loss, noise, pushing and amplitude for the Leeson estimate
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
* Every code runs its own transient from its operating point at VTUNE = 0.6 V
* (the test voltage), so no window follows a code change. The bits and EN are
* set through the dc values.
Iref     vdd      iref   dc 100u ac 0
Riref    vdd      iref   1meg
Ven_s    en_s     0      dc {vdd}
Ren      en_s     en     100
Vb0_s    b0_s     0      dc 0
Vb1_s    b1_s     0      dc 0
Vb2_s    b2_s     0      dc 0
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

* probe across the tank for the impedance and the input-referred noise
Iprobe   dp       dn     dc 0 ac 1

* Extra tail current drawn from CS: a 0.3 mA step for the pushing, and the
* input of the CS noise, which then reads as the tail current noise.
Ipush    cs       0      dc 0 ac 0 pwl(0n 0 3.2n 0 3.25n 0.3m)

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
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1

* ------------------------------------------------------------------------------
* poly resistors: noise against the real part of their own impedance
* ------------------------------------------------------------------------------
echo "resistor quantity value" > pnoise_resistors.txt
foreach name rppd rsil rhigh
  ac lin 1 100meg 100meg
  let re_ohm = real(v(n_$name))
  echo "$name re_ohm $&re_ohm" >> pnoise_resistors.txt
  destroy all
  noise v(n_$name) i$name lin 2 100meg 101meg
  setplot previous
  let noise_v = onoise_spectrum[0]
  echo "$name noise_v_rthz $&noise_v" >> pnoise_resistors.txt
  destroy all
end

* ------------------------------------------------------------------------------
* each code: amplitude, pushing, tank, noise and the tail's noise sources
* ------------------------------------------------------------------------------
* The transient's first window gives the amplitude and supply power, the
* second the frequency with 0.3 mA more tail current. The pair-on sweep gives
* the lower root and the susceptance slope, the pair-off sweep (EN low) the
* loss conductance there, and the noise with the pair on the current density
* across the drains. The noise of CS, referred to a current drawn from CS, is
* the tail's low-frequency noise, and its single point at 1 MHz lists each
* device's part. The 1 MHz AC runs give the current gain from IREF into the
* tail. Every analysis after a transient in one session starts from the
* transient's last state, so every code begins with a reset and the small-
* signal runs follow another one. A reset also undoes the alter lines.
foreach code 0 1 2 3 4 5 6 7
  reset
  let level0 = bit0[$code] * supply
  let level1 = bit1[$code] * supply
  let level2 = bit2[$code] * supply
  alter vb0_s dc = $&level0
  alter vb1_s dc = $&level1
  alter vb2_s dc = $&level2
  alter ven_s dc = $&supply

  save dp dn b0 b1 b2 vdd vdd#branch
  tran 1p 6.2n 0 1p
  let steps = length(time)
  echo "steps = $&steps"
  wrdata pnoise_tran_$code v(dp) v(dn) v(b0) v(b1) v(b2) v(vdd) i(vdd)
  destroy all
  save all
  reset
  alter vb0_s dc = $&level0
  alter vb1_s dc = $&level1
  alter vb2_s dc = $&level2
  alter ven_s dc = $&supply

  ac lin 801 11g 17g
  wrdata pnoise_ac_on_$code real(v(dp)-v(dn)) imag(v(dp)-v(dn))
  destroy all
  noise v(dp, dn) iprobe lin 121 11g 17g
  setplot previous
  wrdata pnoise_noise_$code inoise_spectrum onoise_spectrum
  destroy all
  noise v(cs) ipush dec 10 1k 10g
  setplot previous
  wrdata pnoise_flicker_$code inoise_spectrum onoise_spectrum
  destroy all

  set sqrnoise
  noise v(cs) ipush lin 1 1meg 1meg 1
  print all > pnoise_sources_$code
  destroy all
  unset sqrnoise

  alter @iprobe[acmag] = 0
  alter @ipush[acmag] = 1
  ac lin 1 1meg 1meg
  let gain = abs(v(cs))
  echo "push $&gain" > pnoise_iref_$code
  destroy all
  alter @ipush[acmag] = 0
  alter @iref[acmag] = 1
  ac lin 1 1meg 1meg
  let gain = abs(v(cs))
  echo "iref $&gain" >> pnoise_iref_$code
  destroy all
  alter @iref[acmag] = 0
  alter @iprobe[acmag] = 1

  alter ven_s dc = 0
  ac lin 801 11g 17g
  wrdata pnoise_ac_off_$code real(v(dp)-v(dn)) imag(v(dp)-v(dn))
  destroy all
end
rusage space
.endc
.end
