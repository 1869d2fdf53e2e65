osc_bands: the oscillator's bands over vi's current window, bench bias unit and current source
Vdd vdd 0 {vdd}

* bias unit at 10 uA
Ibias vdd nbias 10u
Xunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* band code, set per band
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* STBY_N and div2's reset rise together, as the logic raises them
Vst sts 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rst sts stbyn 200

* vi's output current: the window's low end, then its high end, set per band
Ivi vdd isum pwl(0 0 1n 0)
Bwinlo win_lo 0 V = temper < 50 ? ({vdd} < 1.75 ? 2.8 : ({vdd} > 1.85 ? 13.1 : 3.5)) : ({vdd} < 1.75 ? 10.2 : ({vdd} > 1.85 ? 20.3 : 13.7))
Bwinhi win_hi 0 V = temper < 50 ? ({vdd} < 1.75 ? 63.4 : ({vdd} > 1.85 ? 106.8 : 87.4)) : ({vdd} < 1.75 ? 73.6 : ({vdd} > 1.85 ? 105.3 : 88.6))
Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
* the operating point starts parked, as the chip is once STBY_N has been low: with ideal bench
* sources the solver can otherwise settle the park latch and the ring at their midpoints
.ic v(xosc.e)=0 v(xosc.pr)={vdd} v(xosc.x2)=0
.nodeset v(xosc.enb)={vdd}

* CK's loads as in lock: div2, div16 off and the output gate open
Xdiv2 vdd 0 ck stbyn ck2 div2
Xcg vdd 0 ck vdd gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
* div16's clock input: with EN low it holds the rest of the cell still
Xd16a enb16 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd16b enb16 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd16c nn16 enb16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd16d c16 ck nn16 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd16e c16 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xd16f c16 enb16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* divm's clock gates on CK2, each channel on its own rail
Xdmp1 vdd ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=7
Xdmp2 vdd ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=4
Xdmn1 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
Xdmn2 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=4
Xdmn3 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=5

.control
set num_threads=1
setplot const

* vi's current into ISUM at the VC window's edges, in uA: the span inside the window of every
* band at the corner and temperature, in the bands bench with the transistor bias, vi and
* cp_int (run osc-window); the supply tells the corners apart
let ivi_lo = 0
let ivi_hi = 0
op
let ivi_lo = v(win_lo)*1e-6
let ivi_hi = v(win_hi)*1e-6
print v(win_lo) v(win_hi)
destroy all

let flo = vector(16)*0
let fhi = vector(16)*0
let fest = vector(2)*0 + 0.15e9
let fseg = vector(2)*0
let nrise = vector(2)*0
let settle = 2e-9
let ncyc = 3
let least = 16
let ok = 0
let steady = 1
let vd = 0
let th = 0
op
let vd = v(vdd)
let th = vd/2
destroy all

* per band: the low end then the high end
* Each end is a transient of its own, started from its operating point with the ring parked, so
* the count never waits on the ring's lag behind a step of current. Counts are sized from the
* band below, band 0 from 150 MHz, and rerun longer (down to 50 MHz) when they hold fewer than
* three rising edges. A band whose ring stops before the end of either count reaches no output,
* so a ring that loses its swing is never counted.
let b = 0
while b lt 16
  let bit0 = vd*(b - 2*floor(b/2))
  let bit1 = vd*(floor(b/2) - 2*floor(b/4))
  let bit2 = vd*(floor(b/4) - 2*floor(b/8))
  let bit3 = vd*floor(b/8)
  alter vb0 $&bit0
  alter vb1 $&bit1
  alter vb2 $&bit2
  alter vb3 $&bit3
  let steady = 1
  let k = 0
  while k lt 2
    if k eq 0
      let ivk = ivi_lo
    else
      let ivk = ivi_hi
    end
    alter @ivi[pwl] = [ 0 $&ivk 1n $&ivk ]
    let ok = 0
    let tries = 0
    while ok eq 0
      let t0 = 0.5e-9 + settle
      let t1 = t0 + (ncyc + 1)/fest[k]
      let tstep = 1e-12*floor(1e12/(40*fest[1]))
      if tstep gt 40e-12
        let tstep = 40e-12
      end
      * the run stops on a whole step: a stop time between steps can end it in "timestep too small"
      let tc = tstep*ceil(t1/tstep)
      tran $&tstep $&tc 0 $&tstep
      let n1 = length(time) - 1
      let n2 = n1 - 1
      let up = v(ck) gt th
      let rise = up[1,$&n1]*(1 - up[0,$&n2])
      let tr = time[1,$&n1]
      let nrise[k] = mean(rise*(tr gt t0)*(tr lt t1))*length(rise)
      if nrise[k] lt ncyc
        let fest[k] = (nrise[k] + 1)/(t1 - t0)/2
        if fest[k] lt 50e6
          let fest[k] = 50e6
        end
      else
        let ok = 1
        meas tran tfirst when v(ck)=$&th rise=1 from=$&t0 to=$&t1
        meas tran tlast when v(ck)=$&th rise=last from=$&t0 to=$&t1
        let nk = mean(rise*(tr ge tfirst)*(tr lt tlast + tstep))*length(rise)
        let period = (tlast - tfirst)/(nk - 1)
        let fseg[k] = 1/period
        if (t1 - tlast) gt 1.5*period
          let steady = 0
        end
      end
      destroy all
      let tries = tries + 1
      if (ok eq 0) and (tries gt 3)
        let steady = 0
        let ok = 1
      end
    end
    let k = k + 1
  end
  if steady eq 0
    let fseg = vector(2)*0
  end
  let flo[b] = fseg[0]
  let fhi[b] = fseg[1]
  if fseg[0] gt 0
    let fest[0] = fseg[0]
    let fest[1] = fseg[1]
  end
  let fl = flo[b]/1e6
  let fh = fhi[b]/1e6
  set bs = "$&b"
  echo "f_b{$bs}_lo_mhz = $&fl"
  echo "f_b{$bs}_hi_mhz = $&fh"
  let b = b + 1
end

* least_bands: the longest run of adjacent bands reaching each output, least over the outputs
foreach fo 600 700 800 900 1000
  let ft = $fo*1e6
  let run = 0
  let best = 0
  let b = 0
  while b lt 16
    if (flo[b] le ft) and (fhi[b] ge ft)
      let run = run + 1
    else
      let run = 0
    end
    if run gt best
      let best = run
    end
    let b = b + 1
  end
  echo "bands_{$fo}mhz = $&best"
  if best lt least
    let least = best
  end
end
echo "least_bands = $&least"
.endc
.end
