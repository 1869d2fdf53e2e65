cgate_glitch: cgate and obuf, EN stepped at 24 phases of a 1.2 GHz CK, then CK parked low with EN low
* CK: ideal 1.2 GHz (T = 833.3 ps), 50 ps edges, first rise at 0.225 ns (VDD/2). CKON gates it to 0 for
* 200 ns (the park) and back, switching only inside CK's low phases, so CK itself has no short phase.
* EN: 50 ps edges (the logic's bridges). Block i (i = 0 to 23) is 12 CK periods from
* tr0 + (12 i + 2) T: EN rises at phi_i after a CK rise, falls 6 T later at the same phase. phi: the
* 16 phases k T/16, then 10 and 20 ps either side of CK's rise and of CK's fall.
* Park: EN rises (T/4), the gate opens, CK parks low 6 T later, EN falls 10 ns into the park (gate open,
* CK low), CK restarts 200 ns after it stopped, runs 12 T with EN low, then EN rises (0.3 T after a rise).
* GCK drives one obuf with 100 fF on its output (CLKOUT).
* Figures, on GCK at VDD/2:
*  min_phase_pct  shortest complete GCK high or low phase while open or changing, % of T (low phases
*                 longer than 1.5 T are the gate closed, not phases)
*  runts          GCK high pulses shorter than 0.4 T, plus excursions above 0.2 VDD that never reach VDD/2
*  parked_escape  GCK excursions above 0.2 VDD from the park until EN rises again (must be 0)
*  open_cycles    CK falling edges from EN's last rise to the first GCK rise
*  min_phase_y_pct  as min_phase_pct, on CLKOUT (the obuf's output)
.param T={1/1.2e9}
.param tr0=0.225n
.param b24={tr0+(12*24+2)*T}
.param tpark={b24+6*T+0.75*T}
.param trestart={tpark+240*T}
.param ten2={trestart+12*T+0.3*T}
.param tend={ten2+10*T+0.75*T}
Vdd vdd 0 {vdd}
Vckf ckf 0 pulse(0 {vdd} 0.2n 50p 50p {T/2-50p} {T})
Vckon ckon 0 pwl(0 1 {tpark} 1 {tpark+1p} 0 {trestart} 0 {trestart+1p} 1)
Bck ck 0 V = v(ckf)*v(ckon)
* EN: one single pulse a block, in series (they never overlap); each rises 50 % at tr0+(12i+2)T+phi.
Ve0  en   e1  pulse(0 {vdd} {tr0+(12*0+2)*T+0*T/16-25p} 50p 50p {6*T-50p} 1)
Ve1  e1   e2  pulse(0 {vdd} {tr0+(12*1+2)*T+1*T/16-25p} 50p 50p {6*T-50p} 1)
Ve2  e2   e3  pulse(0 {vdd} {tr0+(12*2+2)*T+2*T/16-25p} 50p 50p {6*T-50p} 1)
Ve3  e3   e4  pulse(0 {vdd} {tr0+(12*3+2)*T+3*T/16-25p} 50p 50p {6*T-50p} 1)
Ve4  e4   e5  pulse(0 {vdd} {tr0+(12*4+2)*T+4*T/16-25p} 50p 50p {6*T-50p} 1)
Ve5  e5   e6  pulse(0 {vdd} {tr0+(12*5+2)*T+5*T/16-25p} 50p 50p {6*T-50p} 1)
Ve6  e6   e7  pulse(0 {vdd} {tr0+(12*6+2)*T+6*T/16-25p} 50p 50p {6*T-50p} 1)
Ve7  e7   e8  pulse(0 {vdd} {tr0+(12*7+2)*T+7*T/16-25p} 50p 50p {6*T-50p} 1)
Ve8  e8   e9  pulse(0 {vdd} {tr0+(12*8+2)*T+8*T/16-25p} 50p 50p {6*T-50p} 1)
Ve9  e9   e10 pulse(0 {vdd} {tr0+(12*9+2)*T+9*T/16-25p} 50p 50p {6*T-50p} 1)
Ve10 e10  e11 pulse(0 {vdd} {tr0+(12*10+2)*T+10*T/16-25p} 50p 50p {6*T-50p} 1)
Ve11 e11  e12 pulse(0 {vdd} {tr0+(12*11+2)*T+11*T/16-25p} 50p 50p {6*T-50p} 1)
Ve12 e12  e13 pulse(0 {vdd} {tr0+(12*12+2)*T+12*T/16-25p} 50p 50p {6*T-50p} 1)
Ve13 e13  e14 pulse(0 {vdd} {tr0+(12*13+2)*T+13*T/16-25p} 50p 50p {6*T-50p} 1)
Ve14 e14  e15 pulse(0 {vdd} {tr0+(12*14+2)*T+14*T/16-25p} 50p 50p {6*T-50p} 1)
Ve15 e15  e16 pulse(0 {vdd} {tr0+(12*15+2)*T+15*T/16-25p} 50p 50p {6*T-50p} 1)
* around CK's rise (phi = 0)
Ve16 e16  e17 pulse(0 {vdd} {tr0+(12*16+2)*T-20p-25p} 50p 50p {6*T-50p} 1)
Ve17 e17  e18 pulse(0 {vdd} {tr0+(12*17+2)*T-10p-25p} 50p 50p {6*T-50p} 1)
Ve18 e18  e19 pulse(0 {vdd} {tr0+(12*18+2)*T+10p-25p} 50p 50p {6*T-50p} 1)
Ve19 e19  e20 pulse(0 {vdd} {tr0+(12*19+2)*T+20p-25p} 50p 50p {6*T-50p} 1)
* around CK's fall (phi = T/2)
Ve20 e20  e21 pulse(0 {vdd} {tr0+(12*20+2)*T+T/2-20p-25p} 50p 50p {6*T-50p} 1)
Ve21 e21  e22 pulse(0 {vdd} {tr0+(12*21+2)*T+T/2-10p-25p} 50p 50p {6*T-50p} 1)
Ve22 e22  e23 pulse(0 {vdd} {tr0+(12*22+2)*T+T/2+10p-25p} 50p 50p {6*T-50p} 1)
Ve23 e23  e24 pulse(0 {vdd} {tr0+(12*23+2)*T+T/2+20p-25p} 50p 50p {6*T-50p} 1)
* park: open, fall 10 ns into the park, then the last rise after the restart
Vep1 e24  e25 pulse(0 {vdd} {b24+T/4-25p} 50p 50p {tpark+10n-b24-T/4-50p} 1)
Vep2 e25  0   pulse(0 {vdd} {ten2-25p} 50p 50p 1 2)
Xg vdd 0 ck en gck cgate
Xb vdd 0 gck y obuf
Cl y 0 100f
.tran 2p {tend} 0 5p
.control
run
let vh = v(vdd)[0]
let vth = 0.5*vh
let vlo = 0.2*vh
let per = 1/1.2e9
let tr0 = 0.225e-9
let b24 = tr0+(12*24+2)*per
let tpark = b24+6.75*per
let trestart = tpark+240*per
let ten2 = trestart+12.3*per
* count crossings on the samples: rises at VDD/2 and at 0.2 VDD
let np = length(time)
let np1 = np - 1
let np2 = np - 2
let g50 = v(gck) gt vth
let g20 = v(gck) gt vlo
let d50 = g50[1,$&np1] - g50[0,$&np2]
let d20 = g20[1,$&np1] - g20[0,$&np2]
let n50r = mean(d50 gt 0)*length(d50)
let n50f = mean(d50 lt 0)*length(d50)
let n20r = mean(d20 gt 0)*length(d20)
* every GCK pulse at VDD/2: high phase, and the low phase to the next pulse
let hmin = per
let lmin = per
let nshort = 0
let tg1 = -1
let k = 1
while k <= n50r
  meas tran rk when v(gck)=$&vth rise=$&k > /dev/null
  if k <= n50f
    meas tran fk when v(gck)=$&vth fall=$&k > /dev/null
    let hk = fk - rk
    if hk < hmin
      let hmin = hk
    end
    if hk < 0.4*per
      let nshort = nshort + 1
    end
    if k < n50r
      let k1 = k + 1
      meas tran rk1 when v(gck)=$&vth rise=$&k1 > /dev/null
      let lk = rk1 - fk
      if lk < 1.5*per
        if lk < lmin
          let lmin = lk
        end
      end
    end
  end
  if tg1 < 0
    if rk > ten2
      let tg1 = rk
    end
  end
  let k = k + 1
end
* excursions above 0.2 VDD from the park to EN's last rise
let nesc = 0
let k = 1
while k <= n20r
  meas tran ek when v(gck)=$&vlo rise=$&k > /dev/null
  if ek > tpark
    if ek < ten2
      let nesc = nesc + 1
    end
  end
  let k = k + 1
end
* the same phases on CLKOUT (obuf output)
let y50 = v(y) gt vth
let dy = y50[1,$&np1] - y50[0,$&np2]
let nyr = mean(dy gt 0)*length(dy)
let nyf = mean(dy lt 0)*length(dy)
let ymin = per
let k = 1
while k <= nyr
  meas tran yr when v(y)=$&vth rise=$&k > /dev/null
  if k <= nyf
    meas tran yf when v(y)=$&vth fall=$&k > /dev/null
    if yf - yr < ymin
      let ymin = yf - yr
    end
    if k < nyr
      let k1 = k + 1
      meas tran yr1 when v(y)=$&vth rise=$&k1 > /dev/null
      if yr1 - yf < 1.5*per
        if yr1 - yf < ymin
          let ymin = yr1 - yf
        end
      end
    end
  end
  let k = k + 1
end
let mp = 100*hmin/per
if lmin < hmin
  let mp = 100*lmin/per
end
let runts = nshort + n20r - n50r
let mpy = 100*ymin/per
echo "gck_pulses = $&n50r"
echo "min_phase_pct = $&mp"
echo "runts = $&runts"
echo "parked_escape = $&nesc"
if tg1 > 0
  let tf0 = 0.2e-9 + 0.5*per + 25e-12
  let oc = floor((tg1-tf0)/per) - floor((ten2-tf0)/per)
  echo "open_cycles = $&oc"
else
  echo "error: the gate never opened after EN's last rise"
end
echo "min_phase_y_pct = $&mpy"
.endc
.end
