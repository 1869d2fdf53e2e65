cp_prop_iv: proportional pump, UP and DN currents into ISUM, tri-state leakage and turn-on time
Vdd vdd 0 {vdd}
* master replica at I_SUM = 400 uA
Iset vdd nctl 400u
Xm nctl nctl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=25
* UP and DN on, ISUM swept
Vs isum 0 0.75
Vsz isz 0 0.75
Vst ist 0 0.75
Vup isu isum 0
Vdn isd isum 0
Xup vdd 0 vdd 0 vdd nctl isu cp_prop
Xdn vdd 0 0 vdd vdd nctl isd cp_prop
* tri-stated, four UP and DN states
Vz00 iz00 isz 0
Vz10 iz10 isz 0
Vz01 iz01 isz 0
Vz11 iz11 isz 0
Xz00 vdd 0 0 0 0 nctl iz00 cp_prop
Xz10 vdd 0 vdd 0 0 nctl iz10 cp_prop
Xz01 vdd 0 0 vdd 0 nctl iz01 cp_prop
Xz11 vdd 0 vdd vdd 0 nctl iz11 cp_prop
* 5 ns UP and DN pulses for the turn-on time, each through 200 ohm
Vpu pus 0 pulse(0 {vdd} 2n 50p 50p 5n 20n)
Rpu pus pu 200
Vpd pds 0 pulse(0 {vdd} 2n 50p 50p 5n 20n)
Rpd pds pd 200
Vtu itu ist 0
Vtd itd ist 0
Xtu vdd 0 pu 0 vdd nctl itu cp_prop
Xtd vdd 0 0 pd vdd nctl itd cp_prop
* UP and DN together, as in lock, away from the other pulses
Vpb pbs 0 pulse(0 {vdd} 12n 50p 50p 200p 20n)
Rpbu pbs pbu 200
Rpbd pbs pbd 200
Vtb itb ist 0
Xtb vdd 0 pbu pbd vdd nctl itb cp_prop
.control
dc vs 0.6 0.9 0.005
* current out of a pump flows into its V source's plus node
let iu = i(vup)
let idn = -i(vdn)
meas dc iu0 find iu at=0.75
meas dc id0 find idn at=0.75
meas dc iu9 find iu at=0.9
meas dc id6 find idn at=0.6
* tri-state leakage
let lka = (abs(i(vz00)) + abs(i(vz10)) + abs(abs(i(vz00)) - abs(i(vz10))))/2
let lkb = (abs(i(vz01)) + abs(i(vz11)) + abs(abs(i(vz01)) - abs(i(vz11))))/2
let lkab = (lka + lkb + abs(lka - lkb))/2
meas dc leak find lkab at=0.75
let i_up_ua = 1e6*iu0
let i_dn_ua = 1e6*id0
let mismatch_pct = 100*(iu0 - id0)/((iu0 + id0)/2)
let leak_na = 1e9*leak
let i_up_0p9_ua = 1e6*iu9
let i_dn_0p6_ua = 1e6*id6
print i_up_ua i_dn_ua mismatch_pct leak_na i_up_0p9_ua i_dn_0p6_ua
* turn-on and charge per pulse
tran 1p 41n
let itu = i(vtu)
let itd = -i(vtd)
let vh = v(vdd)/2
meas tran vhalf find vh at=1n
meas tran iuf avg itu from=26.5n to=26.9n
meas tran idf avg itd from=26.5n to=26.9n
let thu = 0.9*iuf
let thd = 0.9*idf
meas tran ton_u trig v(pu) val=$&vhalf rise=2 targ itu val=$&thu rise=1 td=21n
meas tran ton_d trig v(pd) val=$&vhalf rise=2 targ itd val=$&thd rise=1 td=21n
let t_on_ps = 1e12*ton_u
let t_on_dn_ps = 1e12*ton_d
meas tran qnet integ i(vtb) from=21n to=41n
meas tran qup integ itu from=21n to=41n
meas tran qdn integ itd from=21n to=41n
let q_net_fc = 1e15*qnet
let q_up_fc = 1e15*qup
let q_dn_fc = 1e15*qdn
print t_on_ps t_on_dn_ps q_net_fc q_up_fc q_dn_fc
.endc
.end
