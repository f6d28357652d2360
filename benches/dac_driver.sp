dac_driver: decode over the thermometer codes, a bubble and mid-rail inputs

Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10

* COMPARATOR OUTPUTS
* Codes N1 = 0 to 6, the bubble 1,0,1,0,0,0, every t at vdd/2, then codes 6, 3 and 0, one state per 40 ns.
* The falling codes at the end switch every t down while phi2 is low, as the stage-1 bits do between periods.
Vt0 t0_source 0 pwl(0 0 40n 0 40.5n {vdd} 80n {vdd} 80.5n {vdd} 120n {vdd} 120.5n {vdd} 160n {vdd} 160.5n {vdd} 200n {vdd} 200.5n {vdd} 240n {vdd} 240.5n {vdd} 280n {vdd} 280.5n {vdd} 320n {vdd} 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n {vdd} 440n {vdd} 440.5n 0)
Rt0 t0_source t0 50
Vt1 t1_source 0 pwl(0 0 40n 0 40.5n 0 80n 0 80.5n {vdd} 120n {vdd} 120.5n {vdd} 160n {vdd} 160.5n {vdd} 200n {vdd} 200.5n {vdd} 240n {vdd} 240.5n {vdd} 280n {vdd} 280.5n 0 320n 0 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n {vdd} 440n {vdd} 440.5n 0)
Rt1 t1_source t1 50
Vt2 t2_source 0 pwl(0 0 40n 0 40.5n 0 80n 0 80.5n 0 120n 0 120.5n {vdd} 160n {vdd} 160.5n {vdd} 200n {vdd} 200.5n {vdd} 240n {vdd} 240.5n {vdd} 280n {vdd} 280.5n {vdd} 320n {vdd} 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n {vdd} 440n {vdd} 440.5n 0)
Rt2 t2_source t2 50
Vt3 t3_source 0 pwl(0 0 40n 0 40.5n 0 80n 0 80.5n 0 120n 0 120.5n 0 160n 0 160.5n {vdd} 200n {vdd} 200.5n {vdd} 240n {vdd} 240.5n {vdd} 280n {vdd} 280.5n 0 320n 0 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n 0 440n 0 440.5n 0)
Rt3 t3_source t3 50
Vt4 t4_source 0 pwl(0 0 40n 0 40.5n 0 80n 0 80.5n 0 120n 0 120.5n 0 160n 0 160.5n 0 200n 0 200.5n {vdd} 240n {vdd} 240.5n {vdd} 280n {vdd} 280.5n 0 320n 0 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n 0 440n 0 440.5n 0)
Rt4 t4_source t4 50
Vt5 t5_source 0 pwl(0 0 40n 0 40.5n 0 80n 0 80.5n 0 120n 0 120.5n 0 160n 0 160.5n 0 200n 0 200.5n 0 240n 0 240.5n {vdd} 280n {vdd} 280.5n 0 320n 0 320.5n {vdd/2} 360n {vdd/2} 360.5n {vdd} 400n {vdd} 400.5n 0 440n 0 440.5n 0)
Rt5 t5_source t5 50

* AMPLIFY PHASE
Vphi2 phi2_source 0 pulse(0 {vdd} 17n 0.5n 0.5n 20n 40n)
Rphi2 phi2_source phi2 50

xdut t0 t1 t2 t3 t4 t5 phi2 up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 vdd 0 dac_driver

* REFERENCE SWITCH GATES
* Each output sees one nmos reference switch of the MDAC, about 30 fF with its wiring.
xload_up0 vcm up0 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_up1 vcm up1 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_up2 vcm up2 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_down0 vcm down0 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_down1 vcm down1 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_down2 vcm down2 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_mid0 vcm mid0 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_mid1 vcm mid1 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xload_mid2 vcm mid2 vcm 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

.option klu
.tran 0.1n 480n

.control
run
write stress.raw
linearize

* LOGIC LEVELS
let threshold = v(vdd) / 2
let up_count = (v(up0) gt threshold) + (v(up1) gt threshold) + (v(up2) gt threshold)
let down_count = (v(down0) gt threshold) + (v(down1) gt threshold) + (v(down2) gt threshold)
let mid_count = (v(mid0) gt threshold) + (v(mid1) gt threshold) + (v(mid2) gt threshold)
let unit0 = (v(up0) gt threshold) + (v(down0) gt threshold) + (v(mid0) gt threshold)
let unit1 = (v(up1) gt threshold) + (v(down1) gt threshold) + (v(mid1) gt threshold)
let unit2 = (v(up2) gt threshold) + (v(down2) gt threshold) + (v(mid2) gt threshold)
let level = up_count - down_count
let active = up_count + down_count + mid_count

* CHECKS PER STATE
* Samples are taken 14 ns (phi2 low) and 35 ns (phi2 high) into each state.
let errors = 0
let checked = 0
let state = 0
dowhile state lt 12
  let idle = floor((state * 40 + 14) / 0.1 + 0.5)
  let amplify = floor((state * 40 + 35) / 0.1 + 0.5)
  let errors = errors + (active[idle] gt 0)
  let errors = errors + (unit0[amplify] gt 1) + (unit1[amplify] gt 1) + (unit2[amplify] gt 1)
  let checked = checked + 4
  let code = state
  if state gt 8
    let code = 33 - 3 * state
  end
  if state ne 7
    if state ne 8
      let errors = errors + (abs(level[amplify] - code + 3) gt 0.5)
      let checked = checked + 1
    end
  end
  let state = state + 1
end
echo "errors = $&errors"
echo "checked = $&checked"
.endc
.end
