div2_fmax: div2 from ideal rail-to-rail clocks (50 ps edges) at 0.5 GHz and 1.0 to 3.0 GHz
* One div2 instance a frequency, all in one transient; each Q loaded by 20 fF (divm's clock input).
* RST_N is low with CK parked low until 1 ns (the ring is parked while the dividers are reset), then
* every CK starts at 2 ns. Counted over 5 to 45 ns, 20*f(GHz) Q periods at each frequency: the
* rising and falling crossings of Q at 20, 50 and 80 % of VDD must each number exactly 20*f (Q is
* CK/2, full swing, no extra or missing edge).
* ok_500m: 1 if the 0.5 GHz instance divides exactly (the dynamic nodes hold for 1 ns).
* fmax_ghz: the highest frequency up to which every instance from 1.0 GHz divides exactly.
* q_rst_v: Q at 0.9 ns, while RST_N = 0 (must be low).
Vdd vdd 0 {vdd}
Vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
V050 c050 0 pulse(0 {vdd} 2n 50p 50p 950p 2n)
V100 c100 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
V120 c120 0 pulse(0 {vdd} 2n 50p 50p 366.667p 833.333p)
V140 c140 0 pulse(0 {vdd} 2n 50p 50p 307.143p 714.286p)
V160 c160 0 pulse(0 {vdd} 2n 50p 50p 262.5p 625p)
V180 c180 0 pulse(0 {vdd} 2n 50p 50p 227.778p 555.556p)
V200 c200 0 pulse(0 {vdd} 2n 50p 50p 200p 500p)
V220 c220 0 pulse(0 {vdd} 2n 50p 50p 177.273p 454.545p)
V250 c250 0 pulse(0 {vdd} 2n 50p 50p 150p 400p)
V280 c280 0 pulse(0 {vdd} 2n 50p 50p 128.571p 357.143p)
V300 c300 0 pulse(0 {vdd} 2n 50p 50p 116.667p 333.333p)
X050 vdd 0 c050 rst_n q050 div2
X100 vdd 0 c100 rst_n q100 div2
X120 vdd 0 c120 rst_n q120 div2
X140 vdd 0 c140 rst_n q140 div2
X160 vdd 0 c160 rst_n q160 div2
X180 vdd 0 c180 rst_n q180 div2
X200 vdd 0 c200 rst_n q200 div2
X220 vdd 0 c220 rst_n q220 div2
X250 vdd 0 c250 rst_n q250 div2
X280 vdd 0 c280 rst_n q280 div2
X300 vdd 0 c300 rst_n q300 div2
C050 q050 0 20f
C100 q100 0 20f
C120 q120 0 20f
C140 q140 0 20f
C160 q160 0 20f
C180 q180 0 20f
C200 q200 0 20f
C220 q220 0 20f
C250 q250 0 20f
C280 q280 0 20f
C300 q300 0 20f
.tran 2p 45.5n 0 4p
.control
run
let vd = mean(v(vdd))
let n = length(time)
let tt = time[1,n-1]
let win = (tt ge 5n) * (tt lt 45n)
* ok(f): 1 if each of the six crossing counts of Q equals 20*f over the window
let fs = vector(11)
let fs[0] = 0.5
let fs[1] = 1.0
let fs[2] = 1.2
let fs[3] = 1.4
let fs[4] = 1.6
let fs[5] = 1.8
let fs[6] = 2.0
let fs[7] = 2.2
let fs[8] = 2.5
let fs[9] = 2.8
let fs[10] = 3.0
let ok = vector(11)
let k = 0
foreach node q050 q100 q120 q140 q160 q180 q200 q220 q250 q280 q300
  let q = v($node)
  let good = 1
  foreach lev 0.2 0.5 0.8
    let b1 = q[1,n-1] gt $lev*vd
    let b0 = q[0,n-2] gt $lev*vd
    let nr = mean(((b1 - b0) gt 0.5) * win) * (n - 1)
    let nf = mean(((b0 - b1) gt 0.5) * win) * (n - 1)
    let want = 20 * fs[k]
    if abs(nr - want) gt 0.01
      let good = 0
    end
    if abs(nf - want) gt 0.01
      let good = 0
    end
  end
  let ok[k] = good
  let k = k + 1
end
let ok_500m = ok[0]
let fmax_ghz = 0
let k = 1
let run_ok = 1
while k lt 11
  if ok[k] lt 0.5
    let run_ok = 0
  end
  if run_ok gt 0.5
    let fmax_ghz = fs[k]
  end
  let k = k + 1
end
meas tran q_rst_v find v(q100) at=0.9n
echo "ok_500m = $&ok_500m"
echo "fmax_ghz = $&fmax_ghz"
print ok
.endc
.end
