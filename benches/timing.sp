Joivane input setup and hold around CLK fall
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
* Each sampled level arrives only the setup time before CLK falls and is replaced by a distant one the hold
* time after, so a late input switch or a stage-1 decision taken after the hold time shows in the residue or in D.
.param setup=20n hold=3n
vsrc_inp src_inp 0 pwl(
+ 0 {vcm} {32n-setup-1n} {vcm} {32n-setup} {vcm}
+ {32n+hold} {vcm} {32n+hold+1n} {vcm} {96n-setup-1n} {vcm} {96n-setup} {vcm}
+ {96n+hold} {vcm} {96n+hold+1n} {vcm} {160n-setup-1n} {vcm} {160n-setup} {vcm}
+ {160n+hold} {vcm} {160n+hold+1n} {vcm+0.225} {224n-setup-1n} {vcm+0.225} {224n-setup} {vcm}
+ {224n+hold} {vcm} {224n+hold+1n} {vcm-0.225} {288n-setup-1n} {vcm-0.225} {288n-setup} {vcm+0.225}
+ {288n+hold} {vcm+0.225} {288n+hold+1n} {vcm-0.225} {352n-setup-1n} {vcm-0.225} {352n-setup} {vcm-0.225}
+ {352n+hold} {vcm-0.225} {352n+hold+1n} {vcm+0.225} {416n-setup-1n} {vcm+0.225} {416n-setup} {vcm+0.125}
+ {416n+hold} {vcm+0.125} {416n+hold+1n} {vcm-0.125} {480n-setup-1n} {vcm-0.125} {480n-setup} {vcm-0.125}
+ {480n+hold} {vcm-0.125} {480n+hold+1n} {vcm+0.125} {544n-setup-1n} {vcm+0.125} {544n-setup} {vcm+0.0625}
+ {544n+hold} {vcm+0.0625} {544n+hold+1n} {vcm-0.225} {608n-setup-1n} {vcm-0.225} {608n-setup} {vcm-0.0625}
+ {608n+hold} {vcm-0.0625} {608n+hold+1n} {vcm+0.225})
vsrc_inn src_inn 0 pwl(
+ 0 {vcm} {32n-setup-1n} {vcm} {32n-setup} {vcm}
+ {32n+hold} {vcm} {32n+hold+1n} {vcm} {96n-setup-1n} {vcm} {96n-setup} {vcm}
+ {96n+hold} {vcm} {96n+hold+1n} {vcm} {160n-setup-1n} {vcm} {160n-setup} {vcm}
+ {160n+hold} {vcm} {160n+hold+1n} {vcm-0.225} {224n-setup-1n} {vcm-0.225} {224n-setup} {vcm}
+ {224n+hold} {vcm} {224n+hold+1n} {vcm+0.225} {288n-setup-1n} {vcm+0.225} {288n-setup} {vcm-0.225}
+ {288n+hold} {vcm-0.225} {288n+hold+1n} {vcm+0.225} {352n-setup-1n} {vcm+0.225} {352n-setup} {vcm+0.225}
+ {352n+hold} {vcm+0.225} {352n+hold+1n} {vcm-0.225} {416n-setup-1n} {vcm-0.225} {416n-setup} {vcm-0.125}
+ {416n+hold} {vcm-0.125} {416n+hold+1n} {vcm+0.125} {480n-setup-1n} {vcm+0.125} {480n-setup} {vcm+0.125}
+ {480n+hold} {vcm+0.125} {480n+hold+1n} {vcm-0.125} {544n-setup-1n} {vcm-0.125} {544n-setup} {vcm-0.0625}
+ {544n+hold} {vcm-0.0625} {544n+hold+1n} {vcm+0.225} {608n-setup-1n} {vcm+0.225} {608n-setup} {vcm+0.0625}
+ {608n+hold} {vcm+0.0625} {608n+hold+1n} {vcm-0.225})

.tran 0.5n 642n 0 2n
.control
set num_threads=1
set wr_singlescale
save v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
run
wrdata residue.txt v(xadc.phi2) v(xadc.phi1e) v(xadc.outp) v(xadc.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end
