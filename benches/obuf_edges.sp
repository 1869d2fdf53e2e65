obuf_edges: obuf from an ideal 1 GHz square wave (50 ps edges) into 100 fF (CLKOUT's load)
* Figures: 10-90 % rise and fall of Y, Y's high phase as a share of the period (duty), the delay
* from A rising to Y rising (both at VDD/2), and the cell's own supply power at 1 GHz into 100 fF.
* Measured over the sixth to tenth periods, after start-up.
Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Xdut vdd 0 a y obuf
Cl y 0 100f
.tran 1p 11n
.meas tran tr10 when v(y)='0.1*vdd' rise=6
.meas tran tr90 when v(y)='0.9*vdd' rise=6
.meas tran tf90 when v(y)='0.9*vdd' fall=6
.meas tran tf10 when v(y)='0.1*vdd' fall=6
.meas tran t_rise_ps param='(tr90-tr10)*1e12'
.meas tran t_fall_ps param='(tf10-tf90)*1e12'
.meas tran yr6 when v(y)='0.5*vdd' rise=6
.meas tran yf6 when v(y)='0.5*vdd' fall=6
.meas tran yr7 when v(y)='0.5*vdd' rise=7
.meas tran duty_pct param='100*(yf6-yr6)/(yr7-yr6)'
.meas tran ar6 when v(a)='0.5*vdd' rise=6
.meas tran delay_ps param='(yr6-ar6)*1e12'
.meas tran idd avg i(vdd) from=5.2n to=10.2n
.meas tran power_mw param='-idd*vdd*1e3'
.end
