Joivane start-up after a supply ramp
.include flash_slice_unlatched.spice
.include joivane_fixture.spice
.option klu method=gear

* RAMPED SOURCES
* Supplies, references, input and bias all rise together over 250 ns, with the clock running from the start.
* The input settles at 0.1 V differential, since a zero input would leave the differential residue at zero
* by symmetry whatever the common-mode loop did.
vvdda vdda 0 pwl(0 0 250n {vdd})
vsrc_vrefp src_vrefp 0 pwl(0 0 250n {vrefp})
vsrc_vrefn src_vrefn 0 pwl(0 0 250n {vrefn})
vsrc_vcm src_vcm 0 pwl(0 0 250n {vcm})
iibias 0 ibias pwl(0 0 250n 10u)
ribias ibias 0 10meg
vclk src_clk 0 pulse(0 {vdd} 0 0.5n 0.5n 31.5n 64n)
vsrc_inp src_inp 0 pwl(0 0 250n {vcm+0.05})
vsrc_inn src_inn 0 pwl(0 0 250n {vcm-0.05})

* CMFB CHARGE
* The CMFB node starts at the upper rail, the worst stored charge for its sink devices.
.ic v(xadc.xstage1.cmfb)={vdd}

* The run ends 20 cycles after the ramp, enough to place a start-up of up to 16 cycles and to average its final residue over 3
.tran 0.5n 1.55u 0 2n
.control
set num_threads=1
set wr_singlescale
save v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
run
rusage tranpoints traniter
wrdata residue.txt v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end
