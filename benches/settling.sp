Joivane MDAC residue settling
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
* Two settling periods at mid-scale, then +FS, -FS and 10 mV either side of each stage-1 threshold.
* Each level is applied 4 ns after CLK rise and sampled at the following CLK fall.
.param fs=0.4961 side=0.01
.param d1=0 d2=0 d3={fs} d4={-fs} d5={-0.3125-side} d6={-0.3125+side} d7={-0.1875-side} d8={-0.1875+side}
+ d9={-0.0625-side} d10={-0.0625+side} d11={0.0625-side} d12={0.0625+side} d13={0.1875-side}
+ d14={0.1875+side} d15={0.3125-side} d16={0.3125+side}
vsrc_inp src_inp 0 pwl(0 {vcm+d1/2}
+ 68n {vcm+d1/2} 69n {vcm+d2/2} 132n {vcm+d2/2} 133n {vcm+d3/2} 196n {vcm+d3/2} 197n {vcm+d4/2}
+ 260n {vcm+d4/2} 261n {vcm+d5/2} 324n {vcm+d5/2} 325n {vcm+d6/2} 388n {vcm+d6/2} 389n {vcm+d7/2}
+ 452n {vcm+d7/2} 453n {vcm+d8/2} 516n {vcm+d8/2} 517n {vcm+d9/2} 580n {vcm+d9/2} 581n {vcm+d10/2}
+ 644n {vcm+d10/2} 645n {vcm+d11/2} 708n {vcm+d11/2} 709n {vcm+d12/2} 772n {vcm+d12/2} 773n {vcm+d13/2}
+ 836n {vcm+d13/2} 837n {vcm+d14/2} 900n {vcm+d14/2} 901n {vcm+d15/2} 964n {vcm+d15/2} 965n {vcm+d16/2})
vsrc_inn src_inn 0 pwl(0 {vcm-d1/2}
+ 68n {vcm-d1/2} 69n {vcm-d2/2} 132n {vcm-d2/2} 133n {vcm-d3/2} 196n {vcm-d3/2} 197n {vcm-d4/2}
+ 260n {vcm-d4/2} 261n {vcm-d5/2} 324n {vcm-d5/2} 325n {vcm-d6/2} 388n {vcm-d6/2} 389n {vcm-d7/2}
+ 452n {vcm-d7/2} 453n {vcm-d8/2} 516n {vcm-d8/2} 517n {vcm-d9/2} 580n {vcm-d9/2} 581n {vcm-d10/2}
+ 644n {vcm-d10/2} 645n {vcm-d11/2} 708n {vcm-d11/2} 709n {vcm-d12/2} 772n {vcm-d12/2} 773n {vcm-d13/2}
+ 836n {vcm-d13/2} 837n {vcm-d14/2} 900n {vcm-d14/2} 901n {vcm-d15/2} 964n {vcm-d15/2} 965n {vcm-d16/2})

.tran 0.5n 1030n 0 2n
.control
set num_threads=1
set wr_singlescale
save v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
run
wrdata residue.txt v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end
