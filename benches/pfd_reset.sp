pfd_reset: pfd at 50 MHz with FB lagging and leading REF by 0, 0.2, 1 and 5 ns, and with FB or REF absent
* One pfd instance a case, each output loaded by 15 fF (cp_int, cp_prop and the logic's bridges).
* REF and FB: 50 MHz, 50 % duty, 50 ps edges. Widths are at VDD/2, on the third reference cycle
* (edges at 50 ns; every pulse measured starts after 44.5 ns), after the power-up state has cleared.
* t_reset_ps, t_reset_dn_ps: UP and DN width at zero phase error (the reset delay).
* up_Xns_ps: UP width with REF leading by X ns (about X + the reset delay); dn_w_up1ns_ps: DN width then.
* dn_Xns_ps: DN width with FB leading by X ns; up_w_dn1ns_ps: UP width then.
* up_stuck_v: UP at 95 ns with FB absent (held low), after five REF edges: it must stay high.
* dn_stuck_v: likewise DN with REF absent.
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Vf0 fb0 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Vfl02 fbl02 0 pulse(0 {vdd} 10.2n 50p 50p 9.95n 20n)
Vfl1 fbl1 0 pulse(0 {vdd} 11n 50p 50p 9.95n 20n)
Vfl5 fbl5 0 pulse(0 {vdd} 15n 50p 50p 9.95n 20n)
Vfe02 fbe02 0 pulse(0 {vdd} 9.8n 50p 50p 9.95n 20n)
Vfe1 fbe1 0 pulse(0 {vdd} 9n 50p 50p 9.95n 20n)
Vfe5 fbe5 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
X0 vdd 0 ref fb0 up0 dn0 pfd
Xl02 vdd 0 ref fbl02 upl02 dnl02 pfd
Xl1 vdd 0 ref fbl1 upl1 dnl1 pfd
Xl5 vdd 0 ref fbl5 upl5 dnl5 pfd
Xe02 vdd 0 ref fbe02 upe02 dne02 pfd
Xe1 vdd 0 ref fbe1 upe1 dne1 pfd
Xe5 vdd 0 ref fbe5 upe5 dne5 pfd
Xnofb vdd 0 ref 0 upnofb dnnofb pfd
Xnoref vdd 0 0 fb0 upnoref dnnoref pfd
Cu0 up0 0 15f
Cd0 dn0 0 15f
Cul02 upl02 0 15f
Cdl02 dnl02 0 15f
Cul1 upl1 0 15f
Cdl1 dnl1 0 15f
Cul5 upl5 0 15f
Cdl5 dnl5 0 15f
Cue02 upe02 0 15f
Cde02 dne02 0 15f
Cue1 upe1 0 15f
Cde1 dne1 0 15f
Cue5 upe5 0 15f
Cde5 dne5 0 15f
Cunofb upnofb 0 15f
Cdnofb dnnofb 0 15f
Cunoref upnoref 0 15f
Cdnoref dnnoref 0 15f
.tran 5p 100n
.control
run
let vth = 0.5*v(vdd)[0]
meas tran m_u0 trig v(up0) val=$&vth rise=1 td=44.5n targ v(up0) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_d0 trig v(dn0) val=$&vth rise=1 td=44.5n targ v(dn0) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_ul02 trig v(upl02) val=$&vth rise=1 td=44.5n targ v(upl02) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_ul1 trig v(upl1) val=$&vth rise=1 td=44.5n targ v(upl1) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_ul5 trig v(upl5) val=$&vth rise=1 td=44.5n targ v(upl5) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_dl1 trig v(dnl1) val=$&vth rise=1 td=44.5n targ v(dnl1) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_de02 trig v(dne02) val=$&vth rise=1 td=44.5n targ v(dne02) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_de1 trig v(dne1) val=$&vth rise=1 td=44.5n targ v(dne1) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_de5 trig v(dne5) val=$&vth rise=1 td=44.5n targ v(dne5) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_ue1 trig v(upe1) val=$&vth rise=1 td=44.5n targ v(upe1) val=$&vth fall=1 td=44.5n > /dev/null
meas tran m_us find v(upnofb) at=95n > /dev/null
meas tran m_ds find v(dnnoref) at=95n > /dev/null
let t_reset_ps = m_u0*1e12
let t_reset_dn_ps = m_d0*1e12
let up_0p2ns_ps = m_ul02*1e12
let up_1ns_ps = m_ul1*1e12
let up_5ns_ps = m_ul5*1e12
let dn_w_up1ns_ps = m_dl1*1e12
let dn_0p2ns_ps = m_de02*1e12
let dn_1ns_ps = m_de1*1e12
let dn_5ns_ps = m_de5*1e12
let up_w_dn1ns_ps = m_ue1*1e12
echo "t_reset_ps = $&t_reset_ps"
echo "t_reset_dn_ps = $&t_reset_dn_ps"
echo "up_0p2ns_ps = $&up_0p2ns_ps"
echo "up_1ns_ps = $&up_1ns_ps"
echo "up_5ns_ps = $&up_5ns_ps"
echo "dn_w_up1ns_ps = $&dn_w_up1ns_ps"
echo "dn_0p2ns_ps = $&dn_0p2ns_ps"
echo "dn_1ns_ps = $&dn_1ns_ps"
echo "dn_5ns_ps = $&dn_5ns_ps"
echo "up_w_dn1ns_ps = $&up_w_dn1ns_ps"
echo "up_stuck_v = $&m_us"
echo "dn_stuck_v = $&m_ds"
.endc
.end
