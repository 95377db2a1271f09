buffer block bench: 2f0 power, current and collector peak
* ------------------------------------------------------------------------------
* buffer.sp   2f0 buffer driven by a stand-in for CS
* ------------------------------------------------------------------------------
.include spice/choke.spice
.option num_threads=1 method=gear reltol=1e-4

.param f2     = 27.5e9
.param drive  = 0.08
.param enable = 1

* supply and enable
Vdd     vdd     0      {vdd}
Ven     en_src  0      {enable * vdd}
Ren     en_src  en     1k

* reference diode of the core with its gate decoupling, fed by IREF. Its
* 100 uA is taken out of the supply current figures.
Iref    vdd     iref   100u
XMR     iref    iref   0  0  sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XCG     iref    0      cap_cmim w=40u l=40u m=1

* CS as a Thevenin source. The core gives 21 ohm and 60 to 100 mV open-circuit
* at 2f0 over the corners (ksweep bench, loaded and open runs).
Vcs     cs_src  0      dc 0.5 ac 1 sin(0.5 {drive} {f2})
Rcs     cs_src  cs     21

* base coil, buffer, choke and load
Xbase   cs      csb    0  base_coil
X1      vdd 0 csb en col vfeed rfout iref buffer
Xchoke  col choke_b 0 choke
Vchoke  choke_b vfeed  0
Rload   rfout   0      50

.control
set num_threads=1

* ------------------------------------------------------------------------------
* 2f0 power over frequency and drive
* ------------------------------------------------------------------------------
* Aggregates live in the const plot, because every run is destroyed before the
* next. A run counts only if its transient reached the end of the window.
* The window opens at 2 ns, once the base has re-biased through the ballast
* resistor, and spans whole periods of 2f0. The collector current is the
* choke current less the load current, which leaves out the small capacitive
* currents at COL.
compose freqs  values 25.2e9 26.5e9 27.5e9 28.5e9 30.5e9 27.5e9 27.5e9 27.5e9
compose drives values 0.08   0.08   0.08   0.08   0.08   0.05   0.12   0.16
let pout_min     = 1e3
let vc_max       = -1e3
let vc_drive_max = -1e3
let ic_max       = -1e3
let ic_drive_max = -1e3
let good         = 0
let fit_worst    = 0
let total        = 0
let k            = 0
foreach name pout_25g2_dbm pout_26g5_dbm pout_27g5_dbm pout_28g5_dbm pout_30g5_dbm pout_drive_0p05v_dbm pout_drive_0p12v_dbm pout_drive_0p16v_dbm
  destroy all
  let freq   = freqs[k]
  let amp    = drives[k]
  alterparam f2 = $&freq
  alterparam drive = $&amp
  reset
  let period = 1/freq
  let tstart = 2n
  let tstop  = tstart + floor(1n/period)*period
  let step   = period/200
  save v(rfout) v(col) v(cs) v(cs_src) i(vdd) i(vchoke)
  tran $&step $&tstop $&tstart $&step
  let finish = time[length(time)-1]
  let nsteps = length(time)
  set count_run = "$&nsteps"
  if finish ge tstop*0.9999
    linearize v(rfout) v(col) v(cs) v(cs_src) i(vdd) i(vchoke)
    let count = length(time) - 1
    let t     = time[0,count-1]
    let wave  = v(rfout)[0,count-1]
    let cosw  = 2*cos(2*pi*freq*t)
    let sinw  = 2*sin(2*pi*freq*t)
    let vout  = mean(wave*cosw) - j(mean(wave*sinw))
    let pout  = 10*log10(mag(vout)^2/100/1m)
    let idd   = -mean(i(vdd))*1e3 - 0.1
    let vcpk  = maximum(v(col))
    let icpk  = maximum(-i(vchoke) - v(rfout)/50)*1e3
    echo "$name = $&pout"

    * the source EMF has a known amplitude and checks the fit
    let wave  = v(cs_src)[0,count-1]
    let vsrc  = mean(wave*cosw) - j(mean(wave*sinw))
    let error = abs(mag(vsrc)/amp - 1)*100

    if k eq 2
      echo "idd_ma = $&idd"
      let wave  = v(cs)[0,count-1]
      let vin   = mean(wave*cosw) - j(mean(wave*sinw))
      let zin   = 21*vin/(vsrc - vin)
      let zre   = real(zin)
      let zim   = imag(zin)
      echo "zin_large_re_ohm = $&zre"
      echo "zin_large_im_ohm = $&zim"
    end
    set pout_run  = "$&pout"
    set vcpk_run  = "$&vcpk"
    set icpk_run  = "$&icpk"
    set error_run = "$&error"
    setplot const
    let good  = good + 1
    let total = total + $count_run
    if $error_run gt fit_worst
      let fit_worst = $error_run
    end
    if $vcpk_run gt vc_drive_max
      let vc_drive_max = $vcpk_run
    end
    if $icpk_run gt ic_drive_max
      let ic_drive_max = $icpk_run
    end
    if amp eq 0.08
      if $pout_run lt pout_min
        let pout_min = $pout_run
      end
      if $vcpk_run gt vc_max
        let vc_max = $vcpk_run
      end
      if $icpk_run gt ic_max
        let ic_max = $icpk_run
      end
    end
  else
    echo "error: transient at $&freq Hz and $&amp V did not finish"
  end
  setplot const
  let k = k + 1
end
if good eq length(freqs)
  echo "pout_min_dbm = $&pout_min"
  echo "vc_peak_v = $&vc_max"
  echo "vc_peak_any_drive_v = $&vc_drive_max"
  echo "ic_peak_ma = $&ic_max"
  echo "ic_peak_any_drive_ma = $&ic_drive_max"
  echo "fit_error_max_pct = $&fit_worst"
end

* ------------------------------------------------------------------------------
* small-signal input impedance at CS
* ------------------------------------------------------------------------------
destroy all
alterparam drive = 0
reset
ac lin 1 27.5e9 27.5e9
let zin = 21*v(cs)/(v(cs_src) - v(cs))
let zre = real(zin)
let zim = imag(zin)
if length(frequency) eq 1
  echo "zin_re_ohm = $&zre"
  echo "zin_im_ohm = $&zim"
end

* ------------------------------------------------------------------------------
* supply current with EN low
* ------------------------------------------------------------------------------
destroy all
alterparam enable = 0
reset
let tstop = 200p
save i(vdd)
tran 1p 200p
let finish = time[length(time)-1]
let nsteps = length(time)
set count_run = "$&nsteps"
if finish ge tstop*0.9999
  let idd_off = -mean(i(vdd))*1e6 - 100
  echo "idd_off_ua = $&idd_off"
else
  echo "error: transient with EN low did not finish"
end
setplot const
let total = total + $count_run
echo "steps = $&total"

* peak memory
rusage space
.endc
.end
