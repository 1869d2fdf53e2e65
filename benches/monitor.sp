monitor: div16 through the ring's CK buffer at each locked output frequency, N = 12 to 20, MON's period and its ratio to CK
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0.2n 50p 50p 783p 1.667n)
Rck cks ckin 200
Ven ens 0 pwl(0 0 1n 0 1.05n {vdd})
Ren ens en 200

* copy of the osc's CK buffer
Xbn1 ckb ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp1 ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn2 ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* MON loaded by the logic
Xdut vdd 0 ck en mon div16
Cmon mon 0 10f

* the rest of CK's loads: the dividers at M = N/2, the output gate open
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 {vdd}
Vm3 m3 0 0
Xdiv2 vdd 0 ck vdd ck2 div2
Xdivm vdd 0 ck2 vdd m0 m1 m2 m3 fb divm
Xcg vdd 0 ck vdd gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
* the logic's bridge on FB
Cfb fb 0 5f

* edges are judged against whole CK periods, so a looser relative tolerance costs nothing here
.option reltol=5e-3
.control
let vh = 0.5*vd
let nmon = 3
let nn = 12
while nn le 20
  let tp = 1/(nn*50e6)
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 0.2n 50p 50p $&pw $&tp ]
  let mm = nn/2
  let b0 = vd*(mm - 2*floor(mm/2))
  let b1 = vd*(floor(mm/2) - 2*floor(mm/4))
  let b2 = vd*(floor(mm/4) - 2*floor(mm/8))
  let b3 = vd*floor(mm/8)
  alter vm0 dc = $&b0
  alter vm1 dc = $&b1
  alter vm2 dc = $&b2
  alter vm3 dc = $&b3

  * MON first rises as EN rises at 1 ns, then every 16 CK periods
  let tstop = 1.5n + (16*nmon + 1.5)*tp
  let tst = tp/10
  tran $&tst $&tstop

  * MON's rises at mid supply after the first
  let tm = vector(nmon)
  let k = 0
  while k lt nmon
    let kk = k + 2
    meas tran tk when v(mon)=$&vh rise=$&kk > /dev/null
    let tm[k] = tk
    let k = k + 1
  end

  * each MON period a whole number of CK periods
  let ratio_sum = 0
  let dev = 0
  let k = 1
  while k lt nmon
    let pk = (tm[k] - tm[k-1])/tp
    let ratio_sum = ratio_sum + nint(pk)
    if abs(pk - nint(pk)) gt dev
      let dev = abs(pk - nint(pk))
    end
    let k = k + 1
  end

  * no runt: as many rises at 20 % and 80 % of the supply as at mid supply
  let n = length(time)
  let x = v(mon)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
  let t1 = time[1,n-1]
  let win = (t1 gt (tm[0] - tp)) * (t1 lt (tm[nmon-1] + tp))
  let runts = 0
  foreach lev 0.2 0.5 0.8
    let nr = nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) gt 0.5)*win)*(n-1))
    let runts = runts + abs(nr - nmon)
  end

  let period_ns = (tm[nmon-1] - tm[0])/(nmon - 1)*1e9
  let ratio = ratio_sum/(nmon - 1)
  echo "mon_period_ns_n$&nn = $&period_ns"
  echo "mon_ratio_n$&nn = $&ratio"
  echo "mon_runts_n$&nn = $&runts"
  echo "mon_phase_dev_n$&nn = $&dev"
  destroy all
  let nn = nn + 2
end
.endc
.end
