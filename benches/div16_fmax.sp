div16_fmax: div16 from an ideal rail-to-rail clock (50 ps edges): ratio at 1.6 GHz, the highest frequency, 0.5 GHz, and MON held while EN = 0
* One div16 instance, MON loaded by 10 fF (the logic's bridge), run once a case from the control
* section. In every run CK starts at 2 ns; EN is low until 10 ns, high for 4.5 MON periods plus
* 2 ns (3.5 at 0.5 GHz), then low again for 30 ns, with CK running all the time (the ring runs while
* the monitor is off).
* MON is judged while EN is high, from 12 ns to EN's fall:
*   clean: its rising and falling crossings at 20, 50 and 80 % of VDD, counted over the whole MON
*          periods between the first and last rising edges, are each one per period, and there are
*          at least three rising edges;
*   ratio: the length of each MON period in CK periods, rounded, averaged over the periods; each
*          must lie within a quarter CK period of a whole number. Exactly 16 for a correct divider;
*          0 when MON is not clean.
* ratio: the ratio at 1.6 GHz (the rating: the ring's top frequency times 1.3).
* fmax_ghz: the highest CK frequency, of 1.6 and then 1.8 to 6.0 GHz in 0.2 GHz steps, up to which
*           the ratio is exactly 16 with a clean MON; 6.0, the top of the search, means at least 6.0.
* ok_500m: 1 if the ratio is exactly 16 with a clean MON at 0.5 GHz (dynamic nodes hold 8 ns).
* mon_toggles_off: MON's crossings of 20, 50 or 80 % of VDD, summed over every run, while EN = 0:
*                  from 2 ns (CK running) to EN's rise, and from 1 ns after EN's fall to the end.
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 262.5p 625p)
Ven en 0 pwl(0 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0)
Xdut vdd 0 ck en mon div16
Cmon mon 0 10f
.control
let vh = 0.5*vd
let cf = 0*vector(40)
let cr = 0*vector(40)
let cf[0] = 1.6
let cf[1] = 0.5
let ncase = 2
let fmax_ghz = 0
let offx = 0
let c = 0
while c lt 40
  if c ge ncase
    break
  end
  let tp = 1e-9/cf[c]
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 2n 50p 50p $&pw $&tp ]
  let nper = 4.5
  if cf[c] lt 0.9
    let nper = 3.5
  end
  let tfall = 12n + nper*16*tp
  let tfall2 = tfall + 50p
  let tstop = tfall + 30n
  alter @ven[pwl] = [ 0 0 10n 0 10.05n $&vd $&tfall $&vd $&tfall2 0 ]
  let tst = tp/100
  tran $&tst $&tstop 0 10p
  * ---- judge MON ----
  let n = length(time)
  let t1 = time[1,n-1]
  let t0 = time[0,n-2]
  let dt = t1 - t0
  let win = (t1 ge 12n) * (t1 le tfall)
  let offw = (t1 ge 2n) * (t1 lt 10n) + (t1 gt (tfall + 1n))
  let x = v(mon)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
  foreach lev 0.2 0.5 0.8
    let offx = offx + nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) ne 0)*offw)*(n-1))
  end
  let er = (((a1 gt vh) - (a0 gt vh)) gt 0.5) * win
  let nedge = nint(mean(er)*(n-1))
  let good = 0
  let cnt = 0
  if nedge ge 3
    let good = 1
    let tc = t0 + (vh - a0)*dt/((a1 - a0) + (1 - er)*1e3)
    let tf = vecmin(tc*er + (1 - er))
    let tl = vecmax(tc*er)
    let p = (tl - tf)/(nedge - 1)
    let w2 = (t1 ge (tf - p/4)) * (t1 lt (tl - p/4))
    foreach lev 0.2 0.5 0.8
      let nr = nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      let nf = nint(mean((((a0 gt $lev*vd) - (a1 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      if abs(nr - nedge + 1) gt 0.5
        let good = 0
      end
      if abs(nf - nedge + 1) gt 0.5
        let good = 0
      end
    end
    let idx = nint(avg(er)*(vector(n-1) + 1))
    let tprev = tf
    let k = 1
    while k lt nedge
      let k = k + 1
      let tk = vecmax(tc*er*(idx eq k))
      let pk = (tk - tprev)/tp
      if abs(pk - nint(pk)) gt 0.25
        let good = 0
      end
      let cnt = cnt + nint(pk)
      let tprev = tk
    end
  end
  if good gt 0.5
    let cr[c] = cnt/(nedge - 1)
  end
  let pass = abs(cr[c] - 16) lt 0.001
  * ---- fmax search: from 1.6 GHz, step up while it passes ----
  if cf[c] gt 1.5
    if pass gt 0.5
      let fmax_ghz = cf[c]
      let nextf = cf[c] + 0.2
      if nextf lt 6.05
        let cf[ncase] = nextf
        let ncase = ncase + 1
      end
    end
  end
  let c = c + 1
end
let ratio = cr[0]
let ok_500m = abs(cr[1] - 16) lt 0.001
let mon_toggles_off = offx
echo "ratio = $&ratio"
echo "fmax_ghz = $&fmax_ghz"
echo "ok_500m = $&ok_500m"
echo "mon_toggles_off = $&mon_toggles_off"
.endc
.end
