flash load on each residue line in track, amplify and decision
.include ../spice/flash_slice.spice
.include ../spice/flash.spice

.option klu
* The line current is a few tens of nA against a 2 mV sine, so read it with reltol well below the default.
.options reltol=1e-5
* Keep the output on the 100 ps grid, so a period is 1000 points from a fixed index.
.options interp

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
vcms vcm_src 0 {vcm}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10
rcm vcm_src vcm 10
iib 0 ibias 10u
rib ibias 0 10meg
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xlad vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder

* PHASES
* Track (CLK high) until 125 ns, then the clock generator's order into amplify: phi1eb leads phi1e by one
* inverter, phi1 follows phi1e by 0.3 ns and phi2 rises 2.2 ns after phi1 (its tt spacing). cmp2 is low in
* track and amplify, as the clock generator leaves it after its pulse, and rises at 335 ns for the decision.
* The decision state is then held with phi2 high, far longer than the clock's 2 ns, so it can be read at 10 MHz.
vphi1 phi1_src 0 pwl(0 {vdd} 125.3n {vdd} 125.5n 0)
vphi1b phi1b_src 0 pwl(0 0 125.3n 0 125.5n {vdd})
vphi1e phi1e_src 0 pwl(0 {vdd} 125n {vdd} 125.2n 0)
vphi1eb phi1eb_src 0 pwl(0 0 124.9n 0 125.1n {vdd})
vphi2 phi2_src 0 pwl(0 0 127.7n 0 127.9n {vdd})
vphi2b phi2b_src 0 pwl(0 {vdd} 127.7n {vdd} 127.9n 0)
vcmp2 cmp2_src 0 pwl(0 0 335n 0 335.2n {vdd})
rphi1 phi1_src phi1 50
rphi1b phi1b_src phi1b 50
rphi1e phi1e_src phi1e 50
rphi1eb phi1eb_src phi1eb 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50
rcmp2 cmp2_src cmp2 50

* RESIDUE AT MID-SCALE
* A 2 mV sine at 10 MHz from t = 0, so no state begins with a step
vresp resp_src 0 dc {vcm} sin({vcm} 2m 10meg 0)
vresn resn_src 0 {vcm}
rresp resp_src resp 100
rresn resn_src resn 100

xflash resp resn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vss flash
xload d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vdd vss logic_loads

* One minimum inverter of the standard-cell library per output, with 5 fF of routing
.subckt logic_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw in vss 5f
.ends logic_load
.subckt logic_loads d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vdd vss
x1 d1 vdd vss logic_load
x2 d2 vdd vss logic_load
x3 d3 vdd vss logic_load
x4 d4 vdd vss logic_load
x5 d5 vdd vss logic_load
x6 d6 vdd vss logic_load
x7 d7 vdd vss logic_load
x8 d8 vdd vss logic_load
x9 d9 vdd vss logic_load
x10 d10 vdd vss logic_load
x11 d11 vdd vss logic_load
x12 d12 vdd vss logic_load
x13 d13 vdd vss logic_load
x14 d14 vdd vss logic_load
x15 d15 vdd vss logic_load
x16 d16 vdd vss logic_load
x17 d17 vdd vss logic_load
x18 d18 vdd vss logic_load
x19 d19 vdd vss logic_load
x20 d20 vdd vss logic_load
x21 d21 vdd vss logic_load
x22 d22 vdd vss logic_load
x23 d23 vdd vss logic_load
x24 d24 vdd vss logic_load
x25 d25 vdd vss logic_load
x26 d26 vdd vss logic_load
x27 d27 vdd vss logic_load
x28 d28 vdd vss logic_load
x29 d29 vdd vss logic_load
x30 d30 vdd vss logic_load
x31 d31 vdd vss logic_load
.ends logic_loads

.control
tran 100p 540n 0 100p

* LOAD FROM THE 10 MHZ COMPONENTS
* Each state is read over one whole period. Amplify and the decision start their period about 100 ns after
* their last edge, because the preamplifier outputs settle for 40 to 80 ns at tt and a period read earlier
* takes their tail for load (445 and 648 fF instead of 590 and 589 fF). The capacitance is the imaginary
* part of the line's admittance, current over voltage, divided by omega.
let omega = 2 * pi * 10e6
let line = v(resp) - v(vcm_src)
let feed = -i(vresp)
let phase = omega * time
let load = vector(3)
let state = 0
foreach start 20e-9 230e-9 440e-9
  let first = $start / 100e-12
  let last = first + 999
  let c = cos(phase[$&first,$&last])
  let s = sin(phase[$&first,$&last])
  let vc = mean(line[$&first,$&last] * c)
  let vs = mean(line[$&first,$&last] * s)
  let ic = mean(feed[$&first,$&last] * c)
  let is = mean(feed[$&first,$&last] * s)
  let load[state] = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / omega
  let state = state + 1
end

let track_ff = load[0]
let amplify_ff = load[1]
let decide_ff = load[2]
let step_ff = abs(decide_ff - amplify_ff)
echo "load_amplify_ff = $&amplify_ff"
echo "load_decide_ff = $&decide_ff"
echo "load_track_ff = $&track_ff"
echo "load_step_ff = $&step_ff"
rusage time tranpoints traniter
.endc

.end
