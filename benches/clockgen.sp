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

.control
run
let half = v(vdd)[0] / 2

* EDGES IN THE THIRD PERIOD
meas tran clk_fall when v(clk)=$&half fall=3
meas tran phi1e_fall when v(phi1e)=$&half fall=3
meas tran cmp1_rise when v(cmp1)=$&half rise=3
meas tran cmp1_fall when v(cmp1)=$&half fall=3
meas tran phi1_fall when v(phi1)=$&half fall=3
meas tran phi2_rise when v(phi2)=$&half rise=3
meas tran phi2_fall when v(phi2)=$&half fall=4
meas tran phi1_rise when v(phi1)=$&half rise=4
meas tran phi1e_rise when v(phi1e)=$&half rise=4
meas tran cmp2_rise when v(cmp2)=$&half rise=4
meas tran cmp2_fall when v(cmp2)=$&half fall=4
meas tran cmp2_fall_early when v(cmp2)=$&half fall=3

* FIGURES
let phi2_width_ns = (phi2_fall - phi2_rise) * 1e9
let gap_21_ns = (phi1_rise - phi2_fall) * 1e9
let gap_12_ns = (phi2_rise - phi1_fall) * 1e9
let phi1e_lead_ns = (phi1_fall - phi1e_fall) * 1e9
let cmp1_lag_ns = (cmp1_rise - phi1e_fall) * 1e9
let decide_ns = (phi2_rise - cmp1_rise) * 1e9
let cmp1_width_ns = (cmp1_fall - cmp1_rise) * 1e9
let flash_window_ns = (phi2_fall - cmp2_rise) * 1e9
let cmp2_lead_ns = (phi1e_fall - cmp2_fall_early) * 1e9
let cmp2_width_ns = (cmp2_fall - cmp2_rise) * 1e9
echo "phi2_width_ns = $&phi2_width_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "cmp1_lag_ns = $&cmp1_lag_ns"
echo "decide_ns = $&decide_ns"
echo "cmp1_width_ns = $&cmp1_width_ns"
echo "flash_window_ns = $&flash_window_ns"
echo "cmp2_lead_ns = $&cmp2_lead_ns"
echo "cmp2_width_ns = $&cmp2_width_ns"

* SUPPLY CURRENT
meas tran idd avg i(Vdd) from=128n to=256n
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"

write stress.raw
.endc
.end
