div2_fmax: div2 from an ideal rail-to-rail clock (50 ps edges): the highest frequency, and 0.5 GHz
* One div2 instance, Q loaded by 20 fF (divm's clock input, 17 fF measured from the divm netlist
* at tt, and its wire), run once a case from the control section. In every run RST_N is low with
* CK parked low until 1 ns (the ring is parked while the dividers are reset), and CK starts at 2 ns.
* Q is judged from 5 ns to the end (10.5 Q periods later):
*   clean: its rising and falling crossings at 20, 50 and 80 % of VDD, counted over the whole Q
*          periods between the first and last rising edges, are each one per period, and there are
*          at least three rising edges;
*   ratio: the length of each Q period in CK periods, rounded, averaged over the periods; each must
*          lie within a quarter CK period of a whole number. Exactly 2 for a correct divider.
* fmax_ghz: the highest CK frequency, of 1.0 to 6.0 GHz in 0.2 GHz steps, up to which the ratio
*           is exactly 2 with a clean Q; 6.0, the top of the search, would mean at least 6.0.
* ok_500m: 1 if the ratio is exactly 2 with a clean Q at 0.5 GHz (the dynamic nodes hold 1 ns).
* q_rst_v: Q at the start (RST_N = 0, CK low): must be low.
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
Xdut vdd 0 ck rst_n q div2
Cq q 0 20f
.control
let vh = 0.5*vd
let cf = 0*vector(40)
let cr = 0*vector(40)
let cf[0] = 0.5
let cf[1] = 1.0
let ncase = 2
let fmax_ghz = 0
let q_rst_v = 0
let c = 0
while c lt 40
  if c ge ncase
    break
  end
  let tp = 1e-9/cf[c]
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 2n 50p 50p $&pw $&tp ]
  let tstop = 5n + 10.5*2*tp
  let tst = tp/100
  tran $&tst $&tstop 0 10p
  if c eq 0
    let q_rst_v = v(q)[0]
  end
  * ---- judge Q ----
  let n = length(time)
  let t1 = time[1,n-1]
  let t0 = time[0,n-2]
  let dt = t1 - t0
  let win = t1 ge 5n
  let x = v(q)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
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
  let pass = abs(cr[c] - 2) lt 0.001
  * ---- fmax search: from 1.0 GHz, step up while it passes ----
  if cf[c] gt 0.9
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
let ok_500m = abs(cr[0] - 2) lt 0.001
echo "fmax_ghz = $&fmax_ghz"
echo "ok_500m = $&ok_500m"
echo "q_rst_v = $&q_rst_v"
.endc
.end
