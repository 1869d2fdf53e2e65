cgate_glitch: cgate and obuf at 1.6 GHz, the top band times 1.3: EN at 24 phases, parks with EN low, and a search of each critical EN phase
* CK and EN through 200 ohm with 50 ps edges; GCK drives one obuf with 100 fF on CLKOUT (y)
* CK parks low by its on-gate, which switches inside CK's low phases
* each run writes GCK and CLKOUT; the post script takes the least phase over all runs
.param fck=1.6e9
.param tck={1/fck}
.param tstart=0.5n
.param ten1=1 ten0=2 ten2=3 tpark=4 trestart=5
Vdd vdd 0 {vdd}
Vckf ckf 0 pulse(0 {vdd} {tstart-25p} 50p 50p {tck/2-50p} {tck})
Vckon ckon 0 pwl(0 1 {tpark} 1 {tpark+1p} 0 {trestart} 0 {trestart+1p} 1)
Bck ck0 0 v = v(ckf)*v(ckon)
Rck ck0 ck 200
Ven en0 0 pwl(0 0 {ten1-25p} 0 {ten1+25p} {vdd} {ten0-25p} {vdd} {ten0+25p} 0 {ten2-25p} 0 {ten2+25p} {vdd})
Ren en0 en 200
Xg vdd 0 ck en gck cgate
Xb vdd 0 gck y obuf
Cl y 0 100f
.control
* kept across runs in the constant plot
setplot const
let per = 1/1.6e9
let t0 = 0.5e-9
let vh = 0
let vth = 0
let escapes = 0
let tclr = 0
let opened = 0
let lo = 0
let hi = 0
let tm = 0
let nlo = 0
let tq = 0
let run = 0
let j = 0
let js = 0
let tp = 0
let tr = 0
let ten1 = 0
let ten0 = 0
let ten2 = 0
let tstop = 0
let ph = 0
let nsearch = 20
let nruns = 28 + 2*nsearch
op
let vh = v(vdd)
let vth = 0.5*vh
destroy all

* runs 0 to 23: EN at 24 phases; 24 to 27: parks; then the two searches
while run < nruns
  let tp = 1
  let tr = 2
  let ten1 = t0 + 2*per
  let ten0 = 1
  let ten2 = 1
  let tstop = t0 + 12*per

* EN rises at a phase after CK's 5th rise and falls at the same phase 5 periods later:
* 16 phases k T/16, then 10 and 20 ps either side of CK's rise and of its fall
  if run < 24
    let ph = run*per/16
    if run >= 16
      let j = run - 16
      let ph = -20e-12 + 10e-12*(j - 2*floor(j/2)) + 30e-12*floor(j/2 - 2*floor(j/4))
      if j >= 4
        let ph = ph + per/2
      end
    end
    let ten1 = t0 + 4*per + ph
    let ten0 = ten1 + 5*per
  end

* parks: CK stops a quarter period into its 9th low phase and restarts 24 ns later; EN falls a
* period before the park, 0.6 T before it (its last high phase), and 2 and 20 ns into it, and
* rises 10 periods after the restart
  if run >= 24
    if run < 28
      let tp = t0 + 8.75*per
      let tr = tp + floor(24e-9/per)*per
      let j = run - 24
      let ten0 = tp - per
      if j = 1
        let ten0 = tp - 0.6*per
      end
      if j = 2
        let ten0 = tp + 2e-9
      end
      if j = 3
        let ten0 = tp + 20e-9
      end
      let ten2 = tr + 10*per
      let tstop = ten2 + 6*per
    end
  end

* searches: bisect the time of EN's fall (gate open), then of EN's rise (gate closed), over one
* period that starts half a period from the expected critical point, for the point where the
* gate's last or first pulse moves by a cycle; both ends run first
  if run >= 28
    let j = run - 28
    let js = j - nsearch*floor(j/nsearch)
    if j = 0
      let lo = t0 + 7.5*per
      let hi = lo + per
    end
    if j = nsearch
      let lo = t0 + 3*per
      let hi = lo + per
    end
    let tm = (lo + hi)/2
    if js = 0
      let tm = lo
    end
    if js = 1
      let tm = hi
    end
    if j < nsearch
      let ten0 = tm
    else
      let ten1 = tm
    end
  end

* events a run does not use come after its end
  if ten0 > 0.5
    let ten0 = tstop + 1e-9
  end
  if ten2 > 0.5
    let ten2 = tstop + 2e-9
  end
  if tp > 0.5
    let tp = tstop + 3e-9
    let tr = tstop + 4e-9
  end
  alterparam ten1 = $&ten1
  alterparam ten0 = $&ten0
  alterparam ten2 = $&ten2
  alterparam tpark = $&tp
  alterparam trestart = $&tr
  reset
  tran 1p $&tstop 0 10p
  set name = "$&run"
  write glitch_{$name}.raw v(gck) v(y)

* GCK's rises through VDD/2 and 0.2 VDD, counted on the samples
  let np = length(time)
  let np1 = np - 1
  let np2 = np - 2
  let g50 = v(gck) gt vth
  let g20 = v(gck) gt 0.2*vh
  let d50 = g50[1,$&np1] - g50[0,$&np2]
  let d20 = g20[1,$&np1] - g20[0,$&np2]
  let rises = mean(d50 gt 0)*length(d50)

* parks: GCK above 0.2 VDD from the restart until EN rises again; the clear's delay after CK
* fell; CK falling edges from EN's rise to the gate's first pulse
  if run >= 24
    if run < 28
      let w = (time gt tr)*(time lt ten2)
      let escapes = escapes + mean(w[1,$&np1]*(d20 gt 0))*length(d20)
      let tq = tp - per/2
      meas tran tckd when v(ck)=$&vth fall=1 from=$&tq > /dev/null
      meas tran tpkb when v(xg.pkb)=$&vth fall=1 from=$&tp > /dev/null
      if tpkb - tckd > tclr
        let tclr = tpkb - tckd
      end
      meas tran topen when v(gck)=$&vth rise=1 from=$&ten2 > /dev/null
      let oc = floor((topen - t0 - per/2)/per) - floor((ten2 - t0 - per/2)/per)
      if oc > opened
        let opened = oc
      end
    end
  end

* searches: the pulse count decides the half
  if run >= 28
    if js = 0
      let nlo = rises
    end
    if js = 1
      if rises = nlo
        echo "error: EN's edge moved over a whole period moved no pulse"
      end
    end
    if js > 1
      if rises = nlo
        let lo = tm
      else
        let hi = tm
      end
    end
    if j = nsearch - 1
      meas tran tcr when v(ck)=$&vth rise=1 from=$&hi > /dev/null
      let en_fall_critical_ps = (tcr - hi)*1e12
      echo "en_fall_critical_ps = $&en_fall_critical_ps"
    end
    if j = 2*nsearch - 1
      meas tran tcf when v(ck)=$&vth fall=1 from=$&hi > /dev/null
      let en_rise_critical_ps = (tcf - hi)*1e12
      echo "en_rise_critical_ps = $&en_rise_critical_ps"
    end
  end
  destroy all
  let run = run + 1
end

let park_clear_ns = tclr*1e9
echo "parked_escape = $&escapes"
echo "park_clear_ns = $&park_clear_ns"
echo "open_cycles = $&opened"
.endc
.end
