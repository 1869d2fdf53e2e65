hold_preset: hold capacitor preset from 0 V to VREF, then left alone; leakage from VC's drift
Vdd vdd 0 {vdd}
Vref vref 0 0.55
* preset from 0 V, then hold
Vpre pres 0 pwl(0 0 0.1u 0 0.10005u {vdd} 1.1u {vdd} 1.10005u 0)
Rpre pres pre 200
Xh vdd 0 vc pre vref hold
.ic v(vc)=0
* capacitance from a 1 uA ramp
Xc vdd 0 vcc 0 vref hold
Ic 0 vcc pwl(0 0 0.2u 0 0.20001u 1u 1.2u 1u 1.20001u 0)
.ic v(vcc)=0.3
* DC leakage at VREF
Vvd vcd 0 0.55
Xd vdd 0 vcd 0 vref hold
.control
tran 1n 7u uic
let vh = v(vdd)/2
meas tran vhalf find vh at=50n
let err = abs(v(vc) - 0.55)
let errw = err*(time lt 1.09u)
meas tran t_in when errw=0.01 fall=LAST
meas tran t_pre when v(pre)=$&vhalf rise=1
meas tran v_end find v(vc) at=1.09u
meas tran v_2 find v(vc) at=2u
meas tran v_7 find v(vc) at=7u
meas tran vc_a find v(vcc) at=0.19u
meas tran vc_b find v(vcc) at=1.21u
meas tran ileak_dc avg i(vvd) from=6u to=7u
let c = 1e-6*1e-6/(vc_b - vc_a)
let t_settle_us = 1e6*(t_in - t_pre)
let err_mv = 1e3*(v_end - 0.55)
let step_mv = 1e3*(v_2 - v_end)
let c_pf = 1e12*c
let leak_na = 1e9*c*(v_2 - v_7)/5e-6
let leak_dc_na = 1e9*ileak_dc
print t_settle_us err_mv step_mv c_pf leak_na leak_dc_na
.endc
.end
