obuf_edges: obuf from a 1 GHz square wave into 100 fF, CLKOUT's load
* A through 200 ohm with 50 ps edges; figures on the sixth period, after start-up
Vdd vdd 0 {vdd}
Va a0 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Ra a0 a 200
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

* 10-90 % edges, Y's high phase at VDD/2 (A's is 50 %), delay A to Y, the cell's own power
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
