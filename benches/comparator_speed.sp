decision time for 1 mV overdrive, flash slice and stage-1 comparators

.param flashthr = {-15/16*(vrefp - vrefn)}
.param outerthr = {-5/8*(vrefp - vrefn)}
.param innerthr = {-1/8*(vrefp - vrefn)}
.param flashfirst = 0 flashoffs = 0
.param outerfirst = 0 outeroffs = 0
.param innerfirst = 0 inneroffs = 0
.option klu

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

* CLOCKS
vck clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 31.5n 64n)
rck clk_src clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 cmp2 vdd vss clockgen
cw_cmp2 cmp2 vss 0.4p
cw_cmp1 cmp1 vss 0.1p
cw_phi1 phi1 vss 0.4p
cw_phi1b phi1b vss 0.45p
cw_phi2 phi2 vss 0.4p
cw_phi2b phi2b vss 0.45p
cw_phi1e phi1e vss 0.2p
cw_phi1eb phi1eb vss 0.1p

* FLASH SLICE, WIRED AS FLASH COMPARATOR 1
* The residue sits at vcm in track and steps 1.5 ns into each amplify phase, from the OTA's closed-loop
* output (2 kOhm, 0.5 pF). The decisions at 66 ns and 130 ns are the prepared and the timed one.
vrp_res resp_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm + (flashthr + flashfirst)/2} 68n {vcm + (flashthr + flashfirst)/2}
+ 69n {vcm} 101n {vcm} 102n {vcm + (flashthr + flashoffs)/2})
vrn_res resn_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm - (flashthr + flashfirst)/2} 68n {vcm - (flashthr + flashfirst)/2}
+ 69n {vcm} 101n {vcm} 102n {vcm - (flashthr + flashoffs)/2})
rrp_res resp_src resp 2k
rrn_res resn_src resn 2k
cw_resp resp vss 0.5p
cw_resn resn vss 0.5p
xin resp resn tap1 tap31 prep pren phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xflash prep pren pren prep cmp2 outfp outfn vdd vss comparator

* STAGE-1 COMPARATORS, WIRED AS T0 AND T2
* The held input is prepared for the decision at 35 ns and moves to its timed level for the one at 99 ns.
vop outerp_src 0 pwl(0 {vcm + (outerthr + outerfirst)/2} 40n {vcm + (outerthr + outerfirst)/2} 41n {vcm + (outerthr + outeroffs)/2})
von outern_src 0 pwl(0 {vcm - (outerthr + outerfirst)/2} 40n {vcm - (outerthr + outerfirst)/2} 41n {vcm - (outerthr + outeroffs)/2})
vip innerp_src 0 pwl(0 {vcm + (innerthr + innerfirst)/2} 40n {vcm + (innerthr + innerfirst)/2} 41n {vcm + (innerthr + inneroffs)/2})
vin innern_src 0 pwl(0 {vcm - (innerthr + innerfirst)/2} 40n {vcm - (innerthr + innerfirst)/2} 41n {vcm - (innerthr + inneroffs)/2})
rop outerp_src outerp 100
ron outern_src outern 100
rip innerp_src innerp 100
rin innern_src innern 100
xouter outerp outern tap6 tap26 cmp1 outop outon vdd vss comparator
xinner innerp innern tap14 tap18 cmp1 outip outin vdd vss comparator

xlfp outfp vdd vss logic_load
xlfn outfn vdd vss logic_load
xlop outop vdd vss logic_load
xlon outon vdd vss logic_load
xlip outip vdd vss logic_load
xlin outin vdd vss logic_load

* One minimum inverter of the standard-cell library, with 5 fF of routing
.subckt logic_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw in vss 5f
.ends logic_load

.control
save v(cmp1) v(cmp2) v(outfp) v(outfn) v(outop) v(outon) v(outip) v(outin) v(vdd)

* TRIP POINTS
* Bisect all three at once, each on its second decision: the flash slice at 66 ns and the stage-1
* comparators at 99 ns, both still held by their SR latches at 101 ns.
set flo = -0.064
set fhi = 0.064
set olo = -0.064
set ohi = 0.064
set ilo = -0.064
set ihi = 0.064
repeat 11
  let fmid = ($flo + $fhi) / 2
  let omid = ($olo + $ohi) / 2
  let imid = ($ilo + $ihi) / 2
  set fmid = "$&fmid"
  set omid = "$&omid"
  set imid = "$&imid"
  alterparam flashfirst = $fmid
  alterparam outerfirst = $omid
  alterparam outeroffs = $omid
  alterparam innerfirst = $imid
  alterparam inneroffs = $imid
  reset
  tran 20p 101n
  let fdecision = v(outfp)[length(v(outfp)) - 1] - v(outfn)[length(v(outfn)) - 1]
  let odecision = v(outop)[length(v(outop)) - 1] - v(outon)[length(v(outon)) - 1]
  let idecision = v(outip)[length(v(outip)) - 1] - v(outin)[length(v(outin)) - 1]
  if fdecision gt 0
    set fhi = $fmid
  else
    set flo = $fmid
  end
  if odecision gt 0
    set ohi = $omid
  else
    set olo = $omid
  end
  if idecision gt 0
    set ihi = $imid
  else
    set ilo = $imid
  end
end
let ftrip = ($flo + $fhi) / 2
let otrip = ($olo + $ohi) / 2
let itrip = ($ilo + $ihi) / 2
set ftrip = "$&ftrip"
set otrip = "$&otrip"
set itrip = "$&itrip"
let half = v(vdd)[0] / 2
set half = "$&half"

* DECISIONS AT 1 MV, RISING OUTPUT
let fprep = $ftrip - 0.02
let fodd = $ftrip + 0.001
let oprep = $otrip - 0.02
let oodd = $otrip + 0.001
let iprep = $itrip - 0.02
let iodd = $itrip + 0.001
set fprep = "$&fprep"
set fodd = "$&fodd"
set oprep = "$&oprep"
set oodd = "$&oodd"
set iprep = "$&iprep"
set iodd = "$&iodd"
alterparam flashfirst = $fprep
alterparam flashoffs = $fodd
alterparam outerfirst = $oprep
alterparam outeroffs = $oodd
alterparam innerfirst = $iprep
alterparam inneroffs = $iodd
reset
tran 10p 133n
meas tran flash_up trig v(cmp2) val=$half rise=3 targ v(outfp) val=$half rise=1 td=128n
meas tran outer_up trig v(cmp1) val=$half rise=2 targ v(outop) val=$half rise=1 td=64n
meas tran inner_up trig v(cmp1) val=$half rise=2 targ v(outip) val=$half rise=1 td=64n
set flash_up = "$&flash_up"
set outer_up = "$&outer_up"
set inner_up = "$&inner_up"

* DECISIONS AT 1 MV, FALLING OUTPUT
let fprep = $ftrip + 0.02
let fodd = $ftrip - 0.001
let oprep = $otrip + 0.02
let oodd = $otrip - 0.001
let iprep = $itrip + 0.02
let iodd = $itrip - 0.001
set fprep = "$&fprep"
set fodd = "$&fodd"
set oprep = "$&oprep"
set oodd = "$&oodd"
set iprep = "$&iprep"
set iodd = "$&iodd"
alterparam flashfirst = $fprep
alterparam flashoffs = $fodd
alterparam outerfirst = $oprep
alterparam outeroffs = $oodd
alterparam innerfirst = $iprep
alterparam inneroffs = $iodd
reset
tran 10p 133n
meas tran flash_down trig v(cmp2) val=$half rise=3 targ v(outfn) val=$half rise=1 td=128n
meas tran outer_down trig v(cmp1) val=$half rise=2 targ v(outon) val=$half rise=1 td=64n
meas tran inner_down trig v(cmp1) val=$half rise=2 targ v(outin) val=$half rise=1 td=64n

let flash_ns = 1e9 * (($flash_up gt flash_down) * $flash_up + ($flash_up le flash_down) * flash_down)
let outer = ($outer_up gt outer_down) * $outer_up + ($outer_up le outer_down) * outer_down
let inner = ($inner_up gt inner_down) * $inner_up + ($inner_up le inner_down) * inner_down
let stage1_ns = 1e9 * ((outer gt inner) * outer + (outer le inner) * inner)
let worst = (flash_ns gt stage1_ns) * flash_ns + (flash_ns le stage1_ns) * stage1_ns
echo "t_flash_ns = $&flash_ns"
echo "t_stage1_ns = $&stage1_ns"
echo "t_decide_ns = $&worst"
.endc

.end
