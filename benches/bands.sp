bands: ring frequency per band over the integral pump's compliance window, transistor bias and vi
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nbias vref bok bias

* band code: the binary digits of V(band)
Vband band 0 pwl(0 0 1n 0)
Bb0 b0 0 V = V(vdd)*(floor(V(band) + 0.5) - 2*floor(V(band)/2 + 0.25))
Bb1 b1 0 V = V(vdd)*(floor(V(band)/2 + 0.25) - 2*floor(V(band)/4 + 0.125))
Bb2 b2 0 V = V(vdd)*(floor(V(band)/4 + 0.125) - 2*floor(V(band)/8 + 0.0625))
Bb3 b3 0 V = V(vdd)*floor(V(band)/8 + 0.0625)
* STBY_N and div2's reset rise together, as the logic raises them
Vst sts 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rst sts stbyn 200
Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc

* CK's loads as in lock: div2, div16 off and the output gate open
* div16 and divm by their input stages: the whole cells make the run 45 % longer and move no
* band by 0.1 %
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

* VC = VREF + offset
Evc vcr 0 vref 0 1
Vdv vc vcr pwl(0 0 1n 0)
Vvi visum isum 0
Xvi vdd 0 vc vref nbias visum vi

* compliance window: cp_int with UP on and with DN on, each into a copy of a slow ramp
Ven en 0 pwl(0 0 1n 0)
Vw w 0 pwl(0 0.55 1n 0.55)
Vwu w wu 0
Vwd w wd 0
Xcpu vdd 0 vdd 0 en nctl wu cp_int
Xcpd vdd 0 0 vdd en nctl wd cp_int

* I_SUM at DC: a master unit on NCTL, its drain at V(ISUM)
Erep nrep 0 isum 0 1
Vrep nrep drep 0
Xrep drep nctl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
* the bias unit's current
Vdu du 0 0.9
Xunit du nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

.control
set num_threads=1
setplot const
let flo = vector(16)*0
let fref = vector(16)*0
let fhi = vector(16)*0
let ilo = vector(16)*0
let iref = vector(16)*0
let ihi = vector(16)*0
let vd = 0
let vr = 0
let th = 0
let bias_ua = 0
let wlo = 0
let whi = 10
let dvs = vector(3)*0
let fest = vector(3)*0 + 1e9
let fseg = vector(3)*0
let iseg = vector(3)*0
let nrise = vector(3)*0
let isum0 = 0
let bsel = 0
let dv = 0
let settle = 2e-9
let ncyc = 3
let least = 16
let ok = 0
let tries = 0
let tstep = 0
op
let vd = v(vdd)
let th = vd/2
let vr = v(vref)
let bias_ua = -i(vdu)*1e6
destroy all

* window: UP and DN within 10 % of their value at VREF, at bands 0 and 15, the narrower kept
* The pump's output is ramped in a transient with the ring parked, one run a band: a DC sweep of
* this deck needs gmin stepping at every point, and NCTL takes 0.3 us to follow a band change.
let w0 = vr - 0.6
let w1 = vr + 0.6
alter @vst[pwl] = [ 0 0 1n 0 ]
alter @ven[pwl] = [ 0 $&vd 1n $&vd ]
alter @vw[pwl] = [ 0 $&w0 0.1u $&w0 1.1u $&w1 ]
foreach bn 0 15
  alter @vband[pwl] = [ 0 $bn 1n $bn ]
  tran 1n 1.1u 0 5n
  meas tran iu0 find i(vwu) when v(w)=$&vr cross=1
  meas tran id0 find i(vwd) when v(w)=$&vr cross=1
  let bad = ((abs(i(vwu)/iu0 - 1) gt 0.1) + (abs(i(vwd)/id0 - 1) gt 0.1)) gt 0
  let bad = bad*(time gt 0.1e-6)
  let blo = vecmax(w0 + (v(w) - w0)*bad*(v(w) lt vr))
  let bhi = vecmin(v(w) + 10*(1 - bad*(v(w) gt vr)))
  if blo gt wlo
    let wlo = blo
  end
  if bhi lt whi
    let whi = bhi
  end
  destroy all
end
alter @vst[pwl] = [ 0 0 0.5n 0 0.55n $&vd ]
alter @ven[pwl] = [ 0 0 1n 0 ]
alter @vw[pwl] = [ 0 $&vr 1n $&vr ]
if whi gt w1
  let whi = w1
end
let window_lo_v = wlo
let window_hi_v = whi
echo "window_lo_v = $&wlo"
echo "window_hi_v = $&whi"
echo "vref_v = $&vr"
echo "bias_ua = $&bias_ua"
let dvs[0] = wlo - vr
let dvs[2] = whi - vr

* per band: VC at the window's low edge, VREF and the high edge
* Each point is a transient of its own, started from its operating point with the ring parked, so
* the count never waits on the ring's lag behind a step of VC. I_SUM at the low edge is read at
* the operating point (ring parked, NCTL = ISUM) and moved by vi's measured current at the other
* points. Counts are sized from the band below, band 0 from 2.5 MHz/uA, and rerun longer when
* they hold fewer than three rising edges.
* last run: the band nearest 1000 MHz at VREF, VC 30 mV either side of its 1000 MHz point
let b = 0
while b lt 17
  if b lt 16
    alter @vband[pwl] = [ 0 $&b 1n $&b ]
  else
    let bsel = 0
    let k = 1
    while k lt 16
      if abs(fref[k] - 1e9) lt abs(fref[bsel] - 1e9)
        let bsel = k
      end
      let k = k + 1
    end
    if fref[bsel] gt 1e9
      let dv = (wlo - vr)*(fref[bsel] - 1e9)/(fref[bsel] - flo[bsel])
    else
      let dv = (whi - vr)*(1e9 - fref[bsel])/(fhi[bsel] - fref[bsel])
    end
    let dvs[0] = dv - 0.03
    let dvs[2] = dv + 0.03
    let fest[0] = 0.9e9
    let fest[1] = 0.9e9
    let fest[2] = 0.9e9
    * the slope is a difference of about 2 %, so these counts start later and run longer
    let settle = 10e-9
    let ncyc = 12
    alter @vband[pwl] = [ 0 $&bsel 1n $&bsel ]
  end
  let stopped = 0
  let k = 0
  while k lt 3
    let dk = dvs[k]
    alter @vdv[pwl] = [ 0 $&dk 1n $&dk ]
    let ok = 0
    let tries = 0
    while ok eq 0
      let t0 = 0.5e-9 + settle
      let t1 = t0 + (ncyc + 1)/fest[k]
      if b eq 0
        let tstep = 40e-12
      else
        let tstep = 1/(40*fest[2])
      end
      if tstep gt 40e-12
        let tstep = 40e-12
      end
      if (b eq 0) and (k eq 0) and (tries eq 0)
        op
        let isum0 = 25e6*i(vrep)
        let fest[0] = 2.5e6*isum0
        let fest[1] = fest[0]
        let fest[2] = fest[0]
        destroy all
        let tries = 1
      else
        tran $&tstep $&t1 0 $&tstep
        if k eq 0
          let isum0 = 25e6*i(vrep)[0]
        end
        let n1 = length(time) - 1
        let n2 = n1 - 1
        let up = v(ck) gt th
        let rise = up[1,$&n1]*(1 - up[0,$&n2])
        let tr = time[1,$&n1]
        let nrise[k] = mean(rise*(tr gt t0)*(tr lt t1))*length(rise)
        if nrise[k] lt ncyc
          let fest[k] = (nrise[k] + 1)/(t1 - t0)/2
        else
          let ok = 1
          meas tran tfirst when v(ck)=$&th rise=1 from=$&t0 to=$&t1
          meas tran tlast when v(ck)=$&th rise=last from=$&t0 to=$&t1
          let nk = mean(rise*(tr ge tfirst)*(tr lt tlast + tstep))*length(rise)
          let fseg[k] = (nk - 1)/(tlast - tfirst)
          meas tran ivk avg i(vvi) from=$&tfirst to=$&tlast
          let iseg[k] = ivk*1e6
        end
        destroy all
        let tries = tries + 1
        if (ok eq 0) and (tries gt 3)
          let stopped = 1
          let ok = 1
        end
      end
    end
    let k = k + 1
  end
  if stopped eq 1
    let fseg = vector(3)*0
  end
  if b lt 16
    let flo[b] = fseg[0]
    let fref[b] = fseg[1]
    let fhi[b] = fseg[2]
    let ilo[b] = isum0
    let iref[b] = isum0 + iseg[1] - iseg[0]
    let ihi[b] = isum0 + iseg[2] - iseg[0]
    if fseg[0] gt 0
      let fest[0] = fseg[0]
      let fest[1] = fseg[1]
      let fest[2] = fseg[2]
    end
    let fl = flo[b]/1e6
    let fm = fref[b]/1e6
    let fh = fhi[b]/1e6
    let il = ilo[b]
    let im = iref[b]
    let ih = ihi[b]
    set bs = "$&b"
    echo "f_b{$bs}_lo_mhz = $&fl"
    echo "f_b{$bs}_mhz = $&fm"
    echo "f_b{$bs}_hi_mhz = $&fh"
    echo "isum_b{$bs}_lo_ua = $&il"
    echo "isum_b{$bs}_ua = $&im"
    echo "isum_b{$bs}_hi_ua = $&ih"
  else
    let i1 = isum0
    let i2 = isum0 + iseg[2] - iseg[0]
    let band_1ghz = bsel
    let slope_1ghz_mhz_per_v = (fseg[2] - fseg[0])/(dvs[2] - dvs[0])/1e6
    let kico_1ghz_mhz_per_ua = (fseg[2] - fseg[0])/(i2 - i1)/1e6
    let gamma_1ghz = ln(fseg[2]/fseg[0])/ln(i2/i1)
    echo "band_1ghz = $&band_1ghz"
    echo "slope_1ghz_mhz_per_v = $&slope_1ghz_mhz_per_v"
    echo "kico_1ghz_mhz_per_ua = $&kico_1ghz_mhz_per_ua"
    echo "gamma_1ghz = $&gamma_1ghz"
  end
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
let least_bands = least
echo "least_bands = $&least"

* slope near the top: band 15 over the window
let slope_top_mhz_per_v = (fhi[15] - flo[15])/(whi - wlo)/1e6
echo "slope_top_mhz_per_v = $&slope_top_mhz_per_v"
.endc
.end
