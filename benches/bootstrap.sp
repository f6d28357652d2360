bootstrap switch: on-resistance over the input range and device stress

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10

* INPUT STAIRCASE
* One warm-up period at 0.65 V, then 0.65 to 1.15 V in 0.1 V steps, changed mid-phi2.
Vin vin_source 0 pwl(0 0.65 109n 0.65 110n 0.75 173n 0.75 174n 0.85 237n 0.85 238n 0.95
+ 301n 0.95 302n 1.05 365n 1.05 366n 1.15)
Rin vin_source vin 100

* PHASES
Vphi1 phi1_source 0 pulse(0 {vdd} 1.5n 0.5n 0.5n 30.5n 64n)
Rphi1 phi1_source phi1 50
Vphi1b phi1b_source 0 pulse({vdd} 0 1.5n 0.5n 0.5n 30.5n 64n)
Rphi1b phi1b_source phi1b 50

xdut vin out1 out2 out3 out4 phi1 phi1b vdd 0 bootstrap

* MDAC UNIT LOADS
xc1 out1 vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xc2 out2 vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xc3 out3 vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xc4 out4 vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* TEST CURRENT
* 100 uA is pushed into out1 and pulled from out2 late in each phi1, so the
* difference of the two outputs reads the mean on-resistance of two switches.
Iprobe_in 0 out1 pulse(0 100u 15n 1n 1n 12n 64n)
Iprobe_out out2 0 pulse(0 100u 15n 1n 1n 12n 64n)

.option klu
.tran 0.1n 448n

.control
run

* ON-RESISTANCE PER INPUT STEP
let ron = (v(out1) - v(out2)) / 200u
meas tran ron_065 find ron at=91n
meas tran ron_075 find ron at=155n
meas tran ron_085 find ron at=219n
meas tran ron_095 find ron at=283n
meas tran ron_105 find ron at=347n
meas tran ron_115 find ron at=411n
compose rons values $&ron_065 $&ron_075 $&ron_085 $&ron_095 $&ron_105 $&ron_115
let ron_max = vecmax(rons)
echo "ron_max_ohm = $&ron_max"

* DEVICE STRESS AT VIN 1.15 V
* Cross-check of joivane.stress, which scans every terminal pair of the cell.
let window = time ge 380n
let gate = v(xdut.gate)
let top = v(xdut.top)
let bot = v(xdut.bot)
let pgate = v(xdut.pgate)
let guard = v(xdut.guard)
let hold = v(xdut.hold)
let clipon = v(xdut.on)
let clipdis = v(xdut.dis)
let vtop = v(xdut.vtop)
let input = v(vin)
let out = v(out1)
let supply = v(vdd)
let on = v(phi1)
let off = v(phi1b)

* switch and Minput
let s_switch = max(max(abs(gate - input), abs(gate - out)), max(abs(gate - bot), abs(out - input)))
let s_switch = max(s_switch, max(abs(out - bot), abs(input - bot)))
* boost cap and top-plate devices
let s_top = max(max(abs(top - bot), abs(vtop - gate)), max(abs(vtop - top), abs(gate - top)))
let s_top = max(s_top, max(abs(gate - pgate), abs(pgate - top)))
* pgate pull-down
let s_start = max(max(abs(pgate - clipon), abs(pgate - bot)), abs(clipon - bot))
* protection and gate discharge
let s_protect = max(max(abs(gate - guard), abs(vtop - guard)), max(abs(guard - clipdis), abs(clipdis)))
let s_protect = max(s_protect, abs(guard))
* bottom-plate ground and hold
let s_ground = max(max(abs(bot), abs(hold - bot)), max(abs(hold), abs(off - hold)))
let s_ground = max(s_ground, abs(hold - guard))
* clock clips and vtop
let s_clip = max(max(abs(on - vtop), abs(on - clipon)), max(abs(vtop - clipon), abs(off - vtop)))
let s_clip = max(s_clip, max(abs(off - clipdis), abs(vtop - clipdis)))
let s_clip = max(s_clip, max(abs(supply - vtop), abs(vtop)))

let s_all = max(max(s_switch, s_top), max(s_start, max(s_protect, max(s_ground, s_clip)))) * window
let stress = vecmax(s_all)
echo "stress_max_v = $&stress"

write stress.raw
.endc
.end
