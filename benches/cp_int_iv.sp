cp_int_iv: integral pump, UP and DN currents against VC, and the tri-state leakage
Vdd vdd 0 {vdd}
* master replica at I_SUM = 400 uA
Iset vdd nctl 400u
Xm nctl nctl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=25
* UP and DN on, VC swept
Vc vc 0 0.55
Vcz vcz 0 0.55
Vup vcu vc 0
Vdn vcd vc 0
Xup vdd 0 vdd 0 vdd nctl vcu cp_int
Xdn vdd 0 0 vdd vdd nctl vcd cp_int
* tri-stated, four UP and DN states
Vz00 vz00 vcz 0
Vz10 vz10 vcz 0
Vz01 vz01 vcz 0
Vz11 vz11 vcz 0
Xz00 vdd 0 0 0 0 nctl vz00 cp_int
Xz10 vdd 0 vdd 0 0 nctl vz10 cp_int
Xz01 vdd 0 0 vdd 0 nctl vz01 cp_int
Xz11 vdd 0 vdd vdd 0 nctl vz11 cp_int
.control
dc vc 0.2 0.9 0.001
* current out of a pump flows into its V source's plus node
let iu = i(vup)
let idn = -i(vdn)
let vcv = v(vc)
meas dc iu0 find iu at=0.55
meas dc id0 find idn at=0.55
let eu = abs(iu/iu0 - 1)
let ed = abs(idn/id0 - 1)
let err = (eu + ed + abs(eu - ed))/2
let bad = err gt 0.1
let below = vcv lt 0.55
let above = vcv gt 0.55
let lo_bad = vecmax(bad*below*vcv)
let hi_bad = vecmin(bad*above*vcv + (1 - bad*above)*10)
let window_lo_v = 0.2
if lo_bad > 0
  let window_lo_v = lo_bad + 0.001
end
let window_hi_v = 0.9
if hi_bad < 10
  let window_hi_v = hi_bad - 0.001
end
* tri-state leakage
let lka = (abs(i(vz00)) + abs(i(vz10)) + abs(abs(i(vz00)) - abs(i(vz10))))/2
let lkb = (abs(i(vz01)) + abs(i(vz11)) + abs(abs(i(vz01)) - abs(i(vz11))))/2
let lkab = (lka + lkb + abs(lka - lkb))/2
meas dc leak find lkab at=0.55
let i_up_ua = 1e6*iu0
let i_dn_ua = 1e6*id0
let mismatch_pct = 100*(iu0 - id0)/((iu0 + id0)/2)
let leak_na = 1e9*leak
print i_up_ua i_dn_ua mismatch_pct window_lo_v window_hi_v leak_na
.endc
.end
