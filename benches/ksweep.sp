ksweep  2f0 match, output and drain common mode against the coupling factor
* ------------------------------------------------------------------------------
* ksweep.sp   2f0 match and output against the coupling factor k
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.include spice/choke.spice
.option num_threads=1 method=gear reltol=1e-4
.csparam supply = {vdd}

* ==============================================================================
* Swept transformer
* ==============================================================================
* k is set on the command line (--at k=...). Both coils scale by
* (1 + 0.538)/(1 + k) from the drawn 97 and 185 pH, which holds the lower
* root of the coupled tanks near the band centre.
.param k      = 0.538
.param lscale = {(1 + 0.538)/(1 + k)}

* ==============================================================================
* Supply, bias and controls
* ==============================================================================
* EN is high from the start, so the operating point of the AC runs has the core
* and the buffer biased. The control block sets these parameters for each run
* and resets the circuit, because a transient that followed an AC run in the
* same circuit started from a wrong initial solution (drains at 9 V).
.param bit0 = 0 bit1 = 0 bit2 = 0 level = 0.1 link = 1m probe_cs = 0 probe_in = 0
Vdd      vdd      0  {vdd}
Iref     vddi     iref  100u
Riref    vddi     iref  1meg
Ven      en       0  {vdd}
Vb0      b0       0  {bit0}
Vb1      b1       0  {bit1}
Vb2      b2       0  {bit2}
Vt_s     vt_s     0  {level}
Rt       vt_s     vtune  50

* ==============================================================================
* Analog part of the macro, as in siapush.spice
* ==============================================================================
Lgrid    vdd      vddi  30p
Rgrid    vddi     vddg  0.1
Lctp     vddg     ctp   10p
Lcts     vddg     cts   10p
XCCP     ctp      0     cap_cmim w=25u l=25u m=16
XCCS     cts      0     cap_cmim w=25u l=25u m=16

XT       dp dn gn gp ctp cts 0  transformer k={k} lhalf={97p*lscale} lsec={185p*lscale}
Xcore    vddi 0 dp dn gp gn cs vtune iref vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  vco_core
Xctl     vddi 0 vtune iref en b0 b1 b2 vbv nc n0 n1 n2 sbias0 sbias1 sbias2 enk  core_control
Xdet     vddi 0 dp dn 0 vpk vrep ampp ampn  peak_detector

* The link opens CS from the input network for the open-circuit run. Vprobe
* carries the 2f0 current into the network.
Rlink    cs       link  {link}
Vprobe   link     cs_in 0
Xbase    cs_in    csb   0  base_coil
Xbuffer  vddi 0 csb en col vfeed rfout iref  buffer
Xchoke   col vfeed 0  choke
Rload    rfout    0     50

* wire loads of siapush.spice, leaf and top groups summed
Cw_dp    dp       0  12f
Cw_dn    dn       0  12f
Cw_gp    gp       0  5f
Cw_gn    gn       0  5f
Cw_cs    cs       0  9f
Cw_csb   csb      0  3f
Cw_col   col      0  4f
Cw_rfout rfout    0  6f
Cw_vpk   vpk      0  8f
Cw_vrep  vrep     0  3f

* AC probes of each side at 2f0, off during the transients
Iac_cs   0        cs     dc 0 ac {probe_cs}
Iac_in   0        cs_in  dc 0 ac {probe_in}

* seeded start-up kick, sized as in tune.sp
Ikick    dp       dn     dc 0 trrandom(2 10p 0 4.9u 0)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Points: code 7 and code 0 at both VTUNE ends, each loaded and open
* ------------------------------------------------------------------------------
* Every transient is 10 ns and the post script fits its last 3 ns. Aggregates
* live in the const plot, because each run is destroyed before the next.
compose codes  values 7 7 0 0
compose highs  values 0 1 0 1
let total = 0
let index = 0
let open  = 0
foreach point c7_low c7_high c0_low c0_high
  let code  = codes[index]
  let bit0  = supply * (code - 2 * floor(code / 2))
  let bit1  = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2  = supply * floor(code / 4)
  let level = 0.1 + highs[index] * (supply - 0.2)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam level = $&level

  foreach load loaded open
    if open eq 0
      alterparam link = 1m
    else
      alterparam link = 1g
    end
    reset
    save dp dn gp gn cs rfout col i(vprobe)
    tran 0.5p 10n 0 0.5p
    let count  = length(time)
    let finish = time[count - 1]
    if finish lt 9.999e-9
      echo "error: transient of $point $load stopped at $&finish s"
      quit 1
    end
    set count_run = "$&count"
    wrdata ksweep_{$point}_{$load}.dat v(dp) v(dn) v(gp) v(gn) v(cs) v(rfout) v(col)
+          i(vprobe)
    setplot const
    let total = total + $count_run
    let open  = 1 - open
    destroy all
  end

  * small-signal impedance of each side, link open
  alterparam link = 1g
  alterparam probe_cs = 1
  reset
  save cs cs_in
  ac lin 33 24g 32g
  wrdata ksweep_{$point}_zcs.dat v(cs)
  destroy all
  alterparam probe_cs = 0
  alterparam probe_in = 1
  reset
  save cs cs_in
  ac lin 33 24g 32g
  wrdata ksweep_{$point}_zin.dat v(cs_in)
  destroy all
  alterparam probe_in = 0
  let index = index + 1
end
echo "steps = $&total"

* peak memory
rusage space
.endc
.end
