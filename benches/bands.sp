bands: ring frequency per band over the integral pump's compliance window, transistor bias and vi
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nbias vref bok bias
* band code: the binary digits of V(band)
Vband band 0 0
Bb0 b0 0 V = V(vdd)*(floor(V(band) + 0.5) - 2*floor(V(band)/2 + 0.25))
Bb1 b1 0 V = V(vdd)*(floor(V(band)/2 + 0.25) - 2*floor(V(band)/4 + 0.125))
Bb2 b2 0 V = V(vdd)*(floor(V(band)/4 + 0.125) - 2*floor(V(band)/8 + 0.0625))
Bb3 b3 0 V = V(vdd)*floor(V(band)/8 + 0.0625)
Vst stbyn 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
* div2, div16 and cgate on CK
Cck ck 0 30f

* VC = VREF + offset: vdc swept at DC, vdv stepped in the transients
Evc vcr 0 vref 0 1
Vdc vcs vcr 0
Vdv vc vcs pwl(0 0 1n 0)
Vvi visum isum 0
Xvi vdd 0 vc vref nbias visum vi

* compliance window: cp_int with UP on, then DN on, into a swept source
Vup up 0 0
Vdn dn 0 0
Ven en 0 0
Vw w 0 0.55
Xcp vdd 0 up dn en nctl w cp_int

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
let w0 = 0
let w1 = 0
let iup = vector(2)*0
let dvs = vector(3)*0
let fest = vector(3)*0
let tseg = vector(4)*0
let fseg = vector(3)*0
let nrise = vector(3)*0
let iseg = vector(3)*0
let bsel = 0
let dv = 0
let settle = 2.5e-9
let ncyc = 4
let least = 16
let ok = 0
let tries = 0
let tstep = 0
op
let vd = v(vdd)
let th = vd/2
let vr = v(vref)
let bias_ua = -i(vdu)*1e6
let w0 = vr - 0.6
let w1 = vr + 0.6
destroy all

* window: UP and DN within 10 % of their value at VREF. The pump's current grows with the band,
* so bands 0 and 15 bound it, and the narrower is kept.
alter ven dc = $&vd
foreach bn 0 15
  alter vband dc = $bn
  alter vup dc = $&vd
  alter vdn dc = 0
  dc vw $&w0 $&w1 0.01
  let iup = i(vw)
  alter vup dc = 0
  alter vdn dc = $&vd
  dc vw $&w0 $&w1 0.01
  let vv = v(w)
  meas dc iu0 find iup at=$&vr
  meas dc id0 find i(vw) at=$&vr
  let bad = ((abs(iup/iu0 - 1) gt 0.1) + (abs(i(vw)/id0 - 1) gt 0.1)) gt 0
  let blo = vecmax(w0 - 0.01 + (vv - w0 + 0.01)*bad*(vv lt vr))
  let bhi = vecmin(vv + 10*(1 - bad*(vv gt vr)))
  if blo + 0.01 gt wlo
    let wlo = blo + 0.01
  end
  if bhi - 0.01 lt whi
    let whi = bhi - 0.01
  end
  destroy all
end
alter vup dc = 0
alter vdn dc = 0
alter ven dc = 0
let window_lo_v = wlo
let window_hi_v = whi
echo "window_lo_v = $&wlo"
echo "window_hi_v = $&whi"
echo "vref_v = $&vr"
echo "bias_ua = $&bias_ua"
let dvs[0] = wlo - vr
let dvs[2] = whi - vr

* I_SUM at the window's edges and at VREF, every band, before any transient
let d0 = dvs[0]
let d2 = dvs[2]
let m0 = -d0
dc vdc $&d0 0 $&m0 vband 0 15 1
let isv = 25e6*i(vrep)
let k = 0
while k lt 16
  let ilo[k] = isv[2*k]
  let iref[k] = isv[2*k + 1]
  let k = k + 1
end
destroy all
dc vdc 0 $&d2 $&d2 vband 0 15 1
let isv = 25e6*i(vrep)
let k = 0
while k lt 16
  let ihi[k] = isv[2*k + 1]
  let k = k + 1
end
destroy all

* per band, one transient with VC at the low edge, VREF and the high edge. Each segment is sized
* from the band below (band 0 from 2.5 MHz/uA of I_SUM) and run again, longer, if it holds fewer
* than four rising edges after settling. A last run takes the band whose frequency at VREF lies
* nearest 1000 MHz, with VC 30 mV either side of its 1000 MHz point; vi's current in each segment
* gives the change of I_SUM there.
let fest[0] = 2.5e6*ilo[0]
let fest[1] = 2.5e6*iref[0]
let fest[2] = 2.5e6*ihi[0]
let b = 0
while b lt 17
  if b lt 16
    alter vband dc = $&b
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
    alter vband dc = $&bsel
  end
  let ok = 0
  let tries = 0
  while ok eq 0
    let tseg[0] = 0.5e-9
    let tseg[1] = tseg[0] + settle + (ncyc + 1)/fest[0]
    let tseg[2] = tseg[1] + settle + (ncyc + 1)/fest[1]
    let tseg[3] = tseg[2] + settle + (ncyc + 1)/fest[2]
    let ta = tseg[1]
    let ta1 = ta + 0.1e-9
    let tb = tseg[2]
    let tb1 = tb + 0.1e-9
    let tc = tseg[3]
    let da = dvs[0]
    let db = dvs[2]
    alter @vdv[pwl] = [ 0 $&da $&ta $&da $&ta1 0 $&tb 0 $&tb1 $&db ]
    let tstep = 1/(40*fest[2])
    if tstep gt 40e-12
      let tstep = 40e-12
    end
    tran $&tstep $&tc 0 $&tstep
    let n1 = length(time) - 1
    let n2 = n1 - 1
    let up = v(ck) gt th
    let rise = up[1,$&n1]*(1 - up[0,$&n2])
    let tr = time[1,$&n1]
    let ok = 1
    let k = 0
    while k lt 3
      let t0 = tseg[k] + settle
      let t1 = tseg[k+1]
      let nrise[k] = mean(rise*(tr gt t0)*(tr lt t1))*length(rise)
      if nrise[k] lt ncyc
        let ok = 0
        let fest[k] = (nrise[k] + 1)/(t1 - t0)/2
      end
      let k = k + 1
    end
    if ok eq 1
      let k = 0
      while k lt 3
        let t0 = tseg[k] + settle
        let t1 = tseg[k+1]
        meas tran tfirst when v(ck)=$&th rise=1 from=$&t0 to=$&t1
        meas tran tlast when v(ck)=$&th rise=last from=$&t0 to=$&t1
        let nk = mean(rise*(tr ge tfirst)*(tr lt tlast + tstep))*length(rise)
        let fseg[k] = (nk - 1)/(tlast - tfirst)
        meas tran ivk avg i(vvi) from=$&tfirst to=$&tlast
        let iseg[k] = ivk*1e6
        let k = k + 1
      end
    end
    destroy all
    let tries = tries + 1
    if (ok eq 0) and (tries gt 2)
      let fseg = vector(3)*0
      let ok = 1
    end
  end
  if b lt 16
    let flo[b] = fseg[0]
    let fref[b] = fseg[1]
    let fhi[b] = fseg[2]
    let fest[0] = fseg[0]
    let fest[1] = fseg[1]
    let fest[2] = fseg[2]
    let fl = flo[b]/1e6
    let fm = fref[b]/1e6
    let fh = fhi[b]/1e6
    let il = ilo[b]
    let im = iref[b]
    let ih = ihi[b]
    echo "f_b$&b""_lo_mhz = $&fl"
    echo "f_b$&b""_mhz = $&fm"
    echo "f_b$&b""_hi_mhz = $&fh"
    echo "isum_b$&b""_lo_ua = $&il"
    echo "isum_b$&b""_ua = $&im"
    echo "isum_b$&b""_hi_ua = $&ih"
  else
    let i1 = iref[bsel] + iseg[0] - iseg[1]
    let i2 = iref[bsel] + iseg[2] - iseg[1]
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

* least_bands: for each output, the longest run of adjacent bands that reach it inside the window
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
