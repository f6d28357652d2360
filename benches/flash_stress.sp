flash slice under full-scale residues: preamplifier headroom and device voltages through the latch reset
.include ../spice/flash_slice.spice

.param fullscale = {vrefp - vrefn}
.option klu
* Resolve figures within a few millivolts of a rail, which reltol=1e-3 (about 2 mV at 2 V) can't.
.options reltol=1e-4

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 10
iib 0 ibias 10u
rib ibias 0 10meg
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAPS 1 AND 31
* Each tap is held at its ladder level through 10 ohm, with the ladder's own 5 x 5 um decoupling.
vtap1 tap1_src 0 {vrefn + fullscale/32}
vtap31 tap31_src 0 {vrefn + 31*fullscale/32}
rtap1 tap1_src tap1 10
rtap31 tap31_src tap31 10
xctap1 tap1 vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1
xctap31 tap31 vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1

* CLOCKS
vck clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 31.5n 64n)
rck clk_src clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 cmp2 vdd vss clockgen
cw_phi1 phi1 vss 400f
cw_phi1b phi1b vss 450f
cw_phi1e phi1e vss 202f
cw_phi1eb phi1eb vss 104f
cw_phi2 phi2 vss 400f
cw_phi2b phi2b vss 450f
cw_cmp1 cmp1 vss 100f
cw_cmp2 cmp2 vss 400f

* RESIDUE
* Mid-scale in track, as the reset OTA leaves it, and in amplify +full scale, -full scale, mid-scale and +full
* scale again, 2.5 ns after CLK falls. 2 kOhm and 0.5 pF stand for the OTA's closed-loop output and its load.
vresp resp_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm + fullscale/2} 67n {vcm + fullscale/2} 68n {vcm}
+ 101n {vcm} 102n {vcm - fullscale/2} 131n {vcm - fullscale/2} 132n {vcm}
+ 229n {vcm} 230n {vcm + fullscale/2} 259n {vcm + fullscale/2} 260n {vcm})
vresn resn_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm - fullscale/2} 67n {vcm - fullscale/2} 68n {vcm}
+ 101n {vcm} 102n {vcm + fullscale/2} 131n {vcm + fullscale/2} 132n {vcm}
+ 229n {vcm} 230n {vcm - fullscale/2} 259n {vcm - fullscale/2} 260n {vcm})
rresp resp_src resp 2k
rresn resn_src resn 2k
cw_resp resp vss 0.5p
cw_resn resn vss 0.5p

* SLICE UNDER TEST, FLASH COMPARATOR 1
xdut resp resn tap1 tap31 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d vdd vss flash_slice
xload d vdd vss logic_load

* One minimum inverter of the standard-cell library, with 5 fF of routing
.subckt logic_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw in vss 5f
.ends logic_load

.control
tran 20p 262n

* HEADROOM AFTER THE FIRST PERIOD
meas tran prep_max max v(xdut.prep) from=64n
meas tran pren_max max v(xdut.pren) from=64n
let highest = (prep_max gt pren_max) * prep_max + (prep_max le pren_max) * pren_max
let headroom = 1000 * (v(vdd)[0] - highest)
echo "headroom_mv = $&headroom"

write stress.raw
.endc

.end
