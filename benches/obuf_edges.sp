obuf_edges: obuf from an ideal 1 GHz square wave (50 ps edges) into 100 fF (CLKOUT's load)
* Figures, on the sixth period (after start-up):
*  t_rise_ps, t_fall_ps  10-90 % rise and fall of Y
*  duty_pct   Y's high phase as a share of the period, at VDD/2 (A: 50 %)
*  delay_ps   A rising to Y rising, both at VDD/2
*  power_mw   the cell's own supply, averaged over five periods, at 1 GHz into 100 fF
Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Xdut vdd 0 a y obuf
Cl y 0 100f
.tran 1p 11n
.control
run
let vh = v(vdd)[0]
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh
meas tran m_tr10 when v(y)=$&v10 rise=6 > /dev/null
meas tran m_tr90 when v(y)=$&v90 rise=6 > /dev/null
meas tran m_tf90 when v(y)=$&v90 fall=6 > /dev/null
meas tran m_tf10 when v(y)=$&v10 fall=6 > /dev/null
meas tran m_yr6 when v(y)=$&v50 rise=6 > /dev/null
meas tran m_yf6 when v(y)=$&v50 fall=6 > /dev/null
meas tran m_yr7 when v(y)=$&v50 rise=7 > /dev/null
meas tran m_ar6 when v(a)=$&v50 rise=6 > /dev/null
meas tran m_idd avg i(vdd) from=5.2n to=10.2n > /dev/null
let t_rise_ps = (m_tr90 - m_tr10)*1e12
let t_fall_ps = (m_tf10 - m_tf90)*1e12
let duty_pct = 100*(m_yf6 - m_yr6)/(m_yr7 - m_yr6)
let delay_ps = (m_yr6 - m_ar6)*1e12
let power_mw = -m_idd*vh*1e3
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
.endc
.end
