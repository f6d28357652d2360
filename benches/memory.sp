Joivane MDAC inter-sample memory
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
* With train=1 full-scale samples of both signs alternate with mid-scale ones, with train=0 every sample is
* mid-scale. The two runs share one mismatch draw, so their mid-scale residues differ only by memory.
.param fs=0.4961 train=1
vsrc_inp src_inp 0 pwl(
+ 0 {vcm} 68n {vcm} 69n {vcm} 132n {vcm} 133n {vcm+train*fs/2}
+ 196n {vcm+train*fs/2} 197n {vcm} 260n {vcm} 261n {vcm-train*fs/2} 324n {vcm-train*fs/2} 325n {vcm}
+ 388n {vcm} 389n {vcm+train*fs/2} 452n {vcm+train*fs/2} 453n {vcm} 516n {vcm} 517n {vcm-train*fs/2}
+ 580n {vcm-train*fs/2} 581n {vcm} 644n {vcm} 645n {vcm+train*fs/2} 708n {vcm+train*fs/2} 709n {vcm})
vsrc_inn src_inn 0 pwl(
+ 0 {vcm} 68n {vcm} 69n {vcm} 132n {vcm} 133n {vcm-train*fs/2}
+ 196n {vcm-train*fs/2} 197n {vcm} 260n {vcm} 261n {vcm+train*fs/2} 324n {vcm+train*fs/2} 325n {vcm}
+ 388n {vcm} 389n {vcm-train*fs/2} 452n {vcm-train*fs/2} 453n {vcm} 516n {vcm} 517n {vcm+train*fs/2}
+ 580n {vcm+train*fs/2} 581n {vcm} 644n {vcm} 645n {vcm-train*fs/2} 708n {vcm-train*fs/2} 709n {vcm})

* The constant train stops after 4 periods: its residue has settled by then, and its last one stands for every
* later mid-scale period of the alternating train.
.control
set num_threads=1
set wr_singlescale
save v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 0.5n 780n 0 2n
wrdata alternating.txt v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
rusage tranpoints traniter
alterparam train=0
reset
save v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 0.5n 268n 0 2n
wrdata constant.txt v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
rusage tranpoints traniter
.endc
.end
