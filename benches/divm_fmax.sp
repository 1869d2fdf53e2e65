divm_fmax: divm from ideal rail-to-rail clocks (50 ps edges): M = 6 to 10 at 0.8 GHz, M = 7 and 10 from 1.0 to 2.6 GHz, M = 7 at 0.25 GHz
* One divm instance a case, all in one transient; each FB loaded by 10 fF (the pfd and the logic).
* RST_N is low with CK parked low until 1 ns (div2 holds divm's clock low in reset), then every CK
* starts at 2 ns. Each FB is judged over 10 ns to the end (110 ns):
*   clean: its rising and falling crossings at 20, 50 and 80 % of VDD are equal in number (no runt,
*          no glitch, full swing) and there are at least three rising edges;
*   ratio: input rising edges after the first and up to the last FB rising edge, over the FB
*          periods between them: exactly M for a correct divider (an integer count, not a fit).
* ratio_m6 ... ratio_m10: the ratio at 0.8 GHz (0 when the FB waveform is not clean).
* fb_duty_m7_pct, fb_duty_m10_pct: FB's high share over whole FB periods at 0.8 GHz.
* fmax_ghz: the highest input frequency up to which both M = 7 and M = 10 divide exactly and cleanly.
* ok_250m: 1 if M = 7 divides exactly at 0.25 GHz (the dynamic nodes hold for 2 ns).
* fb_rst_v: FB at 0.9 ns, while RST_N = 0 (must be low).
Vdd vdd 0 {vdd}
Vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
Vhi hi 0 {vdd}
* input clocks (GHz in the name)
Vc080 c080 0 pulse(0 {vdd} 2n 50p 50p 575p 1.25n)
Vc100 c100 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
Vc120 c120 0 pulse(0 {vdd} 2n 50p 50p 366.667p 833.333p)
Vc140 c140 0 pulse(0 {vdd} 2n 50p 50p 307.143p 714.286p)
Vc160 c160 0 pulse(0 {vdd} 2n 50p 50p 262.5p 625p)
Vc180 c180 0 pulse(0 {vdd} 2n 50p 50p 227.778p 555.556p)
Vc200 c200 0 pulse(0 {vdd} 2n 50p 50p 200p 500p)
Vc230 c230 0 pulse(0 {vdd} 2n 50p 50p 167.391p 434.783p)
Vc260 c260 0 pulse(0 {vdd} 2n 50p 50p 142.308p 384.615p)
Vc025 c025 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
* M = M3 M2 M1 M0: 6 = 0110, 7 = 0111, 8 = 1000, 9 = 1001, 10 = 1010
X6     vdd 0 c080 rst_n 0  hi hi 0  f6     divm
X7     vdd 0 c080 rst_n hi hi hi 0  f7     divm
X8     vdd 0 c080 rst_n 0  0  0  hi f8     divm
X9     vdd 0 c080 rst_n hi 0  0  hi f9     divm
X10    vdd 0 c080 rst_n 0  hi 0  hi f10    divm
X7a    vdd 0 c100 rst_n hi hi hi 0  f7a    divm
X7b    vdd 0 c120 rst_n hi hi hi 0  f7b    divm
X7c    vdd 0 c140 rst_n hi hi hi 0  f7c    divm
X7d    vdd 0 c160 rst_n hi hi hi 0  f7d    divm
X7e    vdd 0 c180 rst_n hi hi hi 0  f7e    divm
X7f    vdd 0 c200 rst_n hi hi hi 0  f7f    divm
X7g    vdd 0 c230 rst_n hi hi hi 0  f7g    divm
X7h    vdd 0 c260 rst_n hi hi hi 0  f7h    divm
X10a   vdd 0 c100 rst_n 0  hi 0  hi f10a   divm
X10b   vdd 0 c120 rst_n 0  hi 0  hi f10b   divm
X10c   vdd 0 c140 rst_n 0  hi 0  hi f10c   divm
X10d   vdd 0 c160 rst_n 0  hi 0  hi f10d   divm
X10e   vdd 0 c180 rst_n 0  hi 0  hi f10e   divm
X10f   vdd 0 c200 rst_n 0  hi 0  hi f10f   divm
X10g   vdd 0 c230 rst_n 0  hi 0  hi f10g   divm
X10h   vdd 0 c260 rst_n 0  hi 0  hi f10h   divm
X7s    vdd 0 c025 rst_n hi hi hi 0  f7s    divm
C6   f6   0 10f
C7   f7   0 10f
C8   f8   0 10f
C9   f9   0 10f
C10  f10  0 10f
C7a  f7a  0 10f
C7b  f7b  0 10f
C7c  f7c  0 10f
C7d  f7d  0 10f
C7e  f7e  0 10f
C7f  f7f  0 10f
C7g  f7g  0 10f
C7h  f7h  0 10f
C10a f10a 0 10f
C10b f10b 0 10f
C10c f10c 0 10f
C10d f10d 0 10f
C10e f10e 0 10f
C10f f10f 0 10f
C10g f10g 0 10f
C10h f10h 0 10f
C7s  f7s  0 10f
.tran 2p 110n 0 5p
.control
run
let vd = mean(v(vdd))
let vh = 0.5*vd
let n = length(time)
let t1 = time[1,n-1]
let t0 = time[0,n-2]
let dt = t1 - t0
let win = t1 ge 10n
let ni = vector(n-1) + 1
* input period and M of each instance, in the order of the loop below
let tper = vector(22)
let mset = vector(22)
let tper[0] = 1.25n
let tper[1] = 1.25n
let tper[2] = 1.25n
let tper[3] = 1.25n
let tper[4] = 1.25n
let tper[5] = 1n
let tper[6] = 833.333p
let tper[7] = 714.286p
let tper[8] = 625p
let tper[9] = 555.556p
let tper[10] = 500p
let tper[11] = 434.783p
let tper[12] = 384.615p
let tper[13] = 1n
let tper[14] = 833.333p
let tper[15] = 714.286p
let tper[16] = 625p
let tper[17] = 555.556p
let tper[18] = 500p
let tper[19] = 434.783p
let tper[20] = 384.615p
let tper[21] = 4n
let mset[0] = 6
let mset[1] = 7
let mset[2] = 8
let mset[3] = 9
let mset[4] = 10
let k = 5
while k lt 13
  let mset[k] = 7
  let k = k + 1
end
while k lt 21
  let mset[k] = 10
  let k = k + 1
end
let mset[21] = 7
let ratio = vector(22)
let duty = vector(22)
let ok = vector(22)
let j = 0
foreach node f6 f7 f8 f9 f10 f7a f7b f7c f7d f7e f7f f7g f7h f10a f10b f10c f10d f10e f10f f10g f10h f7s
  let x = v($node)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
  let er = (((a1 gt vh) - (a0 gt vh)) gt 0.5) * win
  let ne = nint(mean(er)*(n-1))
  let good = 0
  let cnt = 0
  if ne ge 3
    let good = 1
    let tc = t0 + (vh - a0)*dt/((a1 - a0) + (1 - er)*1e3)
    let tf = vecmin(tc*er + (1 - er))
    let tl = vecmax(tc*er)
    let p = (tl - tf)/(ne - 1)
    let w2 = (t1 ge (tf - p/4)) * (t1 lt (tl - p/4))
    foreach lev 0.2 0.5 0.8
      let nr = nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      let nf = nint(mean((((a0 gt $lev*vd) - (a1 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      if abs(nr - ne + 1) gt 0.5
        let good = 0
      end
      if abs(nf - ne + 1) gt 0.5
        let good = 0
      end
    end
    let idx = nint(avg(er)*ni)
    let tprev = tf
    let k = 1
    while k lt ne
      let k = k + 1
      let tk = vecmax(tc*er*(idx eq k))
      let pk = (tk - tprev)/tper[j]
      if abs(pk - nint(pk)) gt 0.25
        let good = 0
      end
      let cnt = cnt + nint(pk)
      let tprev = tk
    end
    let duty[j] = 100*mean((a1 gt vh)*w2*dt)/mean(w2*dt)
  end
  if good gt 0.5
    let ratio[j] = cnt/(ne - 1)
  end
  if abs(ratio[j] - mset[j]) lt 0.001
    let ok[j] = 1
  end
  let j = j + 1
end
let ratio_m6 = ratio[0]
let ratio_m7 = ratio[1]
let ratio_m8 = ratio[2]
let ratio_m9 = ratio[3]
let ratio_m10 = ratio[4]
let fb_duty_m7_pct = duty[1]
let fb_duty_m10_pct = duty[4]
* fmax: walk up from 0.8 GHz while both M = 7 and M = 10 pass
let fs = vector(9)
let fs[0] = 0.8
let fs[1] = 1.0
let fs[2] = 1.2
let fs[3] = 1.4
let fs[4] = 1.6
let fs[5] = 1.8
let fs[6] = 2.0
let fs[7] = 2.3
let fs[8] = 2.6
let fmax_ghz = 0
let up = ok[1]*ok[4]
if up gt 0.5
  let fmax_ghz = 0.8
end
let k = 1
while k lt 9
  let up = up*ok[4+k]*ok[12+k]
  if up gt 0.5
    let fmax_ghz = fs[k]
  end
  let k = k + 1
end
let ok_250m = ok[21]
meas tran fb_rst_v find v(f7) at=0.9n
echo "ratio_m6 = $&ratio_m6"
echo "ratio_m7 = $&ratio_m7"
echo "ratio_m8 = $&ratio_m8"
echo "ratio_m9 = $&ratio_m9"
echo "ratio_m10 = $&ratio_m10"
echo "fb_duty_m7_pct = $&fb_duty_m7_pct"
echo "fb_duty_m10_pct = $&fb_duty_m10_pct"
echo "fmax_ghz = $&fmax_ghz"
echo "ok_250m = $&ok_250m"
.endc
.end
