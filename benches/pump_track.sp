pump_track: pump currents against the ring's own current, band 0 to 15
* The transistor bias, osc (parked: its band DAC and the master still carry I_SUM), and vi at
* VC = VREF set I_SUM band by band. A replica master unit on NCTL (nfet_01v8 W=4 L=0.5, drain held
* at 0.9 V) reads I_SUM/25. cp_int (UP on) drives a source at VREF; cp_prop (UP on, then DN on)
* drives a source at ISUM's own voltage, so neither disturbs I_SUM. Printed per band K:
*   alpha_bK = I_prop(UP) / I_SUM, alpha_dn_bK = I_prop(DN) / I_SUM, ba_bK = I_int(UP) / I_SUM,
*   isum_ua_bK; and over all bands the spread
*   (max/min - 1) of each ratio, alpha_spread_pct and ba_spread_pct.
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd nbias vref bok bias
* band bits: Vs0..Vs3 are 0 or 1, scaled to the supply
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Bb0 b0 0 V = V(vdd)*V(s0)
Bb1 b1 0 V = V(vdd)*V(s1)
Bb2 b2 0 V = V(vdd)*V(s2)
Bb3 b3 0 V = V(vdd)*V(s3)
Xosc vdd 0 isum b0 b1 b2 b3 0 nbias nctl ck osc
Xvi vdd 0 vc vref nbias isum vi
Evc vc 0 vref 0 1
Xrep rd nctl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
Vrep rd 0 0.9
* cp_int into VREF's copy
Evi vci 0 vref 0 1
Vint vci2 vci 0
Xcpi vdd 0 vdd 0 vdd nctl vci2 cp_int
* cp_prop into a copy of ISUM's voltage
Eis isc 0 isum 0 1
Vpu isu isc 0
Xcpu vdd 0 vdd 0 vdd nctl isu cp_prop
Vpd isd isc 0
Xcpd vdd 0 0 vdd vdd nctl isd cp_prop
.control
set num_threads=1
* vectors made before the first analysis live in the const plot and outlast each op
let al = 0*vector(16)
let ba = 0*vector(16)
let k = 0
while k < 16
  alter vs0 dc = k % 2
  alter vs1 dc = floor(k/2) % 2
  alter vs2 dc = floor(k/4) % 2
  alter vs3 dc = floor(k/8) % 2
  op
  let isum_a = -25*i(vrep)
  let al[k] = i(vpu)/isum_a
  let ba[k] = i(vint)/isum_a
  let alk = al[k]
  let bak = ba[k]
  let isk = 1e6*isum_a
  let dnk = -i(vpd)/isum_a
  echo "alpha_b$&k = $&alk"
  echo "alpha_dn_b$&k = $&dnk"
  echo "ba_b$&k = $&bak"
  echo "isum_ua_b$&k = $&isk"
  let k = k + 1
end
let alpha_spread_pct = 100*(vecmax(al)/vecmin(al) - 1)
let ba_spread_pct = 100*(vecmax(ba)/vecmin(ba) - 1)
echo "alpha_spread_pct = $&alpha_spread_pct"
echo "ba_spread_pct = $&ba_spread_pct"
.endc
.end
