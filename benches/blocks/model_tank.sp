model_tank  transformer impedance matrix and drain common mode
* ------------------------------------------------------------------------------
* model_tank.sp   transformer impedance matrix for the behavioural model
* ------------------------------------------------------------------------------
.include spice/transformer.spice
.option num_threads=1

* ==============================================================================
* Transformer on the macro's centre-tap network, ports driven by current
* ==============================================================================
* Supply strap and centre-tap decoupling as in the top level of the macro.
Vdd      vdd      0  {vdd}
Lgrid    vdd      vddi  30p
Rgrid    vddi     vddg  0.1
Lctp     vddg     ctp   10p
Lcts     vddg     cts   10p
XCCP     ctp      0  cap_cmim w=25u l=25u m=16
XCCS     cts      0  cap_cmim w=25u l=25u m=16
XT       p1  p2  s1  s2  ctp  cts  0  transformer
Ip       p2       p1  dc 0 ac 0
Is       s2       s1  dc 0 ac 0
Icm1     0        p1  dc 0 ac 0
Icm2     0        p2  dc 0 ac 0

.control
set num_threads=1
* vectors that the rows read, saved for every analysis below
save p1 p2 s1 s2

* One point well below resonance gives the series L and R, the band from f0
* to above 3f0 gives the coil capacitance and the drains' harmonic load.
let band = 0
while band lt 2
  alter ip acmag = 1
  if band eq 0
    ac lin 1 0.5g 0.5g
  else
    ac lin 101 10g 60g
  end
  let zpp = v(p1) - v(p2)
  let zsp = v(s1) - v(s2)
  let r1 = real(zpp)
  let i1 = imag(zpp)
  let r2 = real(zsp)
  let i2 = imag(zsp)
  echo "zprimary | $&frequency | $&r1 | $&i1 | $&r2 | $&i2"
  setplot const
  destroy all
  alter ip acmag = 0
  alter is acmag = 1
  if band eq 0
    ac lin 1 0.5g 0.5g
  else
    ac lin 101 10g 60g
  end
  let zps = v(p1) - v(p2)
  let zss = v(s1) - v(s2)
  let r1 = real(zps)
  let i1 = imag(zps)
  let r2 = real(zss)
  let i2 = imag(zss)
  echo "zsecondary | $&frequency | $&r1 | $&i1 | $&r2 | $&i2"
  setplot const
  destroy all
  alter is acmag = 0
  let band = band + 1
end

* common mode of the drains around 2f0 and 4f0, total current 1 A
alter icm1 acmag = 0.5
alter icm2 acmag = 0.5
ac lin 41 20g 60g
let zc = 0.5 * (v(p1) + v(p2))
let r1 = real(zc)
let i1 = imag(zc)
echo "zcommon | $&frequency | $&r1 | $&i1"
setplot const
destroy all

* peak memory
rusage space
.endc
.end
