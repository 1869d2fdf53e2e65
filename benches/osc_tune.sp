* osc_tune: tuning curve per band, I_SUM, K_ico and power of the cell osc
*
* Stand-ins: NBIAS from an ideal 10 uA into one diode-connected bias unit; an ideal 68 uA into
* ISUM for vi at VC = VREF, plus an offset of -32, 0 or +32 uA for VREF -+0.25 V (gm 130 uA/V).
* The stand-ins are fed from VAUX and CK's loads from VLOAD, so the cell's
* own supply current is measured alone at its VDD. One transient a setting, trap, 16 ps steps
* (50 a cycle up to 1.25 GHz); each run starts parked and releases STBY_N at 1 ns.
* f_bK_mhz, f_bK_lo_mhz, f_bK_hi_mhz: CK frequency at band K = 0..15 with vi's 68, 36 and 100 uA,
*   over 10 cycles after the 5th rising edge.
* kico_mhz_per_ua: band 8, (f_b8_hi - f_b8_lo) / 64 uA, the mean over vi's window.
* isum_bK_ua (K = 0, 8, 15): I_SUM at DC with vi's 68 uA, read as 25 x the current of one master
*   unit on NCTL with its drain held at V(ISUM) (the way the pumps copy it).
* idd_ma, power_mw: the cell's mean supply current and power over the same 10 cycles, at the band
*   whose f_bK_mhz is nearest 1000 MHz (band_1ghz, f_band_1ghz_mhz).
* nctl_corner_mhz: -3 dB point of V(NCTL)/V(ISUM) (AC, ring parked).
.param bb0=0 bb1=0 bb2=0 bb3=0 ioff=0
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}
Inb vaux nbias 10u
Xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=1
Ivi vaux isum 68u
Ioff vaux isum {ioff}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
* STBY_N: low (parked) until 1 ns, then high
Vs1 stbys 0 pwl(0 0 1n 0 1.05n {vdd})
Rs stbys stbyn 200
Xdut vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc

* CK's loads as in lock: dividers at M = 10 reset with STBY_N, div16 off, the output gate open
Vload vload 0 {vdd}
Xdiv2 vload 0 ck stbyn ck2 div2
Xdivm vload 0 ck2 stbyn 0 vload 0 vload fb divm
Xdiv16 vload 0 ck 0 mon div16
Xcg vload 0 ck vload gck cgate
Xob vload 0 gck clkout obuf
Cout clkout 0 100f
* the logic's bridges on FB and MON
Cfb fb 0 5f
Cmon mon 0 5f
* I_SUM read at DC: one master unit on NCTL with its drain held at V(ISUM) carries I_SUM/25
Erep nrep 0 isum 0 1
Vrep nrep drep 0
Xrep drep nctl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
* small-signal source for the NCTL low-pass corner (0 A at DC and in the transients)
Iac 0 isum dc 0 ac 1u

.control
* figures kept across runs live in the constant plot
setplot const
let vd = 0
let th = 0
let fmid = vector(16)*0
let flo = vector(16)*0
let fhi = vector(16)*0
let iddb = vector(16)*0
* band 0 runs for 100 ns: 16 rising edges down to 170 MHz
let tlast = 100e-9
let kico_mhz_per_ua = 0
let bsel = 0
op
let vd = v(vdd)
let th = vd/2
setplot const
* NCTL low-pass: -3 dB point of V(NCTL)/V(ISUM), ring parked
ac dec 20 1e3 1e9
let hnctl = db(v(nctl)/v(isum))
meas ac nctl_corner_hz when hnctl=-3.0103
let nctl_corner_mhz = nctl_corner_hz/1e6
print nctl_corner_mhz
setplot const

foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bv = $b
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  alterparam bb0 = $&x0
  alterparam bb1 = $&x1
  alterparam bb2 = $&x2
  alterparam bb3 = $&x3
  foreach io -32u 0 32u
    alterparam ioff = $io
    reset
    tran 16p $&tlast 0 16p
*   frequency over 10 cycles of CK after 5 cycles of settling
    meas tran ta when v(ck)=th rise=6
    meas tran tb when v(ck)=th rise=16
    let fr = 10/(tb-ta)/1e6
    if $io = 0
      let fmid[bv] = fr
      meas tran idd avg i(vdd) from=ta to=tb
      let iddb[bv] = -idd
    end
    if $io = -32u
      let flo[bv] = fr
*     the lowest frequency of the band sets the length of the next runs
      let tlast = 2e-9 + 18/(fr*1e6)
    end
    if $io = 32u
      let fhi[bv] = fr
    end
    destroy all
  end
  let fm = fmid[bv]
  let fl = flo[bv]
  let fh = fhi[bv]
  echo f_b{$b}_mhz = $&fm
  echo f_b{$b}_lo_mhz = $&fl
  echo f_b{$b}_hi_mhz = $&fh
end

* K_ico at band 8: frequency change across vi's window over its 64 uA
let kico_mhz_per_ua = (fhi[8]-flo[8])/64
print kico_mhz_per_ua

* I_SUM at bands 0, 8 and 15 with vi's 68 uA (DC, ring parked: the ring draws nothing from ISUM)
alterparam ioff = 0
foreach b 0 8 15
  let bv = $b
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  alterparam bb0 = $&x0
  alterparam bb1 = $&x1
  alterparam bb2 = $&x2
  alterparam bb3 = $&x3
  reset
  op
  let iu = 25*i(vrep)*1e6
  echo isum_b{$b}_ua = $&iu
  destroy all
end

* power at the band nearest 1000 MHz
let dbest = 1e9
let k = 0
while k < 16
  let dk = abs(fmid[k]-1000)
  if dk < dbest
    let dbest = dk
    let bsel = k
  end
  let k = k + 1
end
let idd_ma = iddb[bsel]*1e3
let power_mw = idd_ma*vd
let fsel = fmid[bsel]
echo band_1ghz = $&bsel
echo f_band_1ghz_mhz = $&fsel
print idd_ma power_mw
.endc
.end
