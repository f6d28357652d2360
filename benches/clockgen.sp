clockgen: phase widths, gaps and idle current

Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 31.5n 64n)
Rclk clk_source clk 50

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 cmp2 vdd 0 clockgen

* LOAD ESTIMATES
* Plain capacitors stand for the switch gates and comparator clock inputs on each phase.
cw_phi1 phi1 0 400f
cw_phi1b phi1b 0 450f
cw_phi1e phi1e 0 202f
cw_phi1eb phi1eb 0 104f
cw_phi2 phi2 0 400f
cw_phi2b phi2b 0 450f
cw_cmp1 cmp1 0 100f
cw_cmp2 cmp2 0 400f

.option klu
.tran 0.02n 256n

* EDGES IN THE THIRD PERIOD
.meas tran clk_fall when v(clk)='vdd/2' fall=3
.meas tran phi1e_fall when v(phi1e)='vdd/2' fall=3
.meas tran cmp1_rise when v(cmp1)='vdd/2' rise=3
.meas tran cmp1_fall when v(cmp1)='vdd/2' fall=3
.meas tran phi1_fall when v(phi1)='vdd/2' fall=3
.meas tran phi2_rise when v(phi2)='vdd/2' rise=3
.meas tran phi2_fall when v(phi2)='vdd/2' fall=4
.meas tran phi1_rise when v(phi1)='vdd/2' rise=4
.meas tran phi1e_rise when v(phi1e)='vdd/2' rise=4
.meas tran cmp2_rise when v(cmp2)='vdd/2' rise=4

.meas tran phi2_width_ns param='(phi2_fall - phi2_rise) * 1e9'
.meas tran gap_21_ns param='(phi1_rise - phi2_fall) * 1e9'
.meas tran gap_12_ns param='(phi2_rise - phi1_fall) * 1e9'
.meas tran phi1e_lead_ns param='(phi1_fall - phi1e_fall) * 1e9'
.meas tran cmp1_lag_ns param='(cmp1_rise - phi1e_fall) * 1e9'
.meas tran decide_ns param='(phi2_rise - cmp1_rise) * 1e9'
.meas tran cmp1_width_ns param='(cmp1_fall - cmp1_rise) * 1e9'
.meas tran flash_window_ns param='(phi2_fall - cmp2_rise) * 1e9'

* SUPPLY CURRENT
.meas tran idd_ua avg par('-1e6 * i(Vdd)') from=128n to=256n
.end
