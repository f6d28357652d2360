ladder tap recovery before the top plates open
.include flash_slice_unlatched.spice
.include joivane_fixture.spice
.option klu method=gear

* SOURCES
vvdda vdda 0 {vdd}
vsrc_vrefp src_vrefp 0 {vrefp}
vsrc_vrefn src_vrefn 0 {vrefn}
vsrc_vcm src_vcm 0 {vcm}
iibias 0 ibias 10u
ribias ibias 0 10meg
vclk src_clk 0 pulse(0 {vdd} 0 0.5n 0.5n 31.5n 64n)

* HELD INPUT
* Mid-scale, then full scale of alternating sign, so that the residue, the stage-1 decisions and the
* flash decisions all swing as far as they can from one sample to the next.
.param fs=0.4961
vsrc_inp src_inp 0 pwl(0 {vcm} 68n {vcm} 69n {vcm+fs/2} 132n {vcm+fs/2} 133n {vcm-fs/2} 196n {vcm-fs/2}
+ 197n {vcm+fs/2} 260n {vcm+fs/2} 261n {vcm-fs/2} 324n {vcm-fs/2} 325n {vcm+fs/2} 388n {vcm+fs/2}
+ 389n {vcm-fs/2} 452n {vcm-fs/2} 453n {vcm+fs/2} 516n {vcm+fs/2} 517n {vcm-fs/2} 580n {vcm-fs/2})
vsrc_inn src_inn 0 pwl(0 {vcm} 68n {vcm} 69n {vcm-fs/2} 132n {vcm-fs/2} 133n {vcm+fs/2} 196n {vcm+fs/2}
+ 197n {vcm-fs/2} 260n {vcm-fs/2} 261n {vcm+fs/2} 324n {vcm+fs/2} 325n {vcm-fs/2} 388n {vcm-fs/2}
+ 389n {vcm+fs/2} 452n {vcm+fs/2} 453n {vcm-fs/2} 516n {vcm-fs/2} 517n {vcm+fs/2} 580n {vcm+fs/2})

.control
set num_threads=1
save v(vdda) v(xadc.phi1e) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7)
+ v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
+ v(xadc.tap16) v(xadc.tap17) v(xadc.tap18) v(xadc.tap19) v(xadc.tap20) v(xadc.tap21) v(xadc.tap22) v(xadc.tap23)
+ v(xadc.tap24) v(xadc.tap25) v(xadc.tap26) v(xadc.tap27) v(xadc.tap28) v(xadc.tap29) v(xadc.tap30) v(xadc.tap31)
tran 0.2n 560n 0 0.5n
rusage tranpoints traniter

* The operating point at time zero, with every switch and comparator idle, is the DC value of each tap.
* Taps are judged just before phi1e falls in the fifth to eighth periods, once the start from the
* operating point has died out.
let worst = 0
let worst_tap = 0
let half = v(vdda)[0] / 2
set half = "$&half"
foreach fall 5 6 7 8
  meas tran phi1e_fall when v(xadc.phi1e)=$half fall=$fall
  let judge = phi1e_fall - 100p
  set judge = "$&judge"
  let tap = 1
  while tap < 32
    set name = "xadc.tap$&tap"
    meas tran tap_level find v($name) at=$judge
    let error = abs(tap_level - v($name)[0])
    if error gt worst
      let worst = error
      let worst_tap = tap
    end
    let tap = tap + 1
  end
end
let error_mv = 1000 * worst
echo "error_mv = $&error_mv"
echo "worst_tap = $&worst_tap"
.endc
.end
