flash slice offset at the edge taps, referred to the residue

.param lowlevel = {-15/16*(vrefp - vrefn)}
.param highlevel = {15/16*(vrefp - vrefn)}
.param lowoffs = 0 highoffs = 0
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
cw_phi1 phi1 vss 0.4p
cw_phi1b phi1b vss 0.45p
cw_phi2 phi2 vss 0.4p
cw_phi2b phi2b vss 0.45p
cw_phi1e phi1e vss 0.2p
cw_phi1eb phi1eb vss 0.1p
cw_cmp1 cmp1 vss 0.1p

* RESIDUE
* The residue sits at vcm in track, as the reset OTA leaves it, and steps to its level 1.5 ns into amplify.
* 2 kOhm and 0.5 pF stand for the OTA's closed-loop output and the rest of its load.
vlp lowp_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm + (lowlevel + lowoffs)/2} 70n {vcm + (lowlevel + lowoffs)/2})
vln lown_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm - (lowlevel + lowoffs)/2} 70n {vcm - (lowlevel + lowoffs)/2})
vhp highp_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm + (highlevel + highoffs)/2} 70n {vcm + (highlevel + highoffs)/2})
vhn highn_src 0 pwl(0 {vcm} 37n {vcm} 38n {vcm - (highlevel + highoffs)/2} 70n {vcm - (highlevel + highoffs)/2})
rlp lowp_src lowp 2k
rln lown_src lown 2k
rhp highp_src highp 2k
rhn highn_src highn 2k
cw_lowp lowp vss 0.5p
cw_lown lown vss 0.5p
cw_highp highp vss 0.5p
cw_highn highn vss 0.5p
vlowlevel lowlevel 0 {lowlevel}
vhighlevel highlevel 0 {highlevel}

* DEVICES UNDER TEST, FLASH COMPARATORS 1 AND 31
xinlow lowp lown tap1 tap31 prelp preln phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xcmplow prelp preln preln prelp cmp2 outlp outln vdd vss comparator
xinhigh highp highn tap31 tap1 prehp prehn phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xcmphigh prehp prehn prehn prehp cmp2 outhp outhn vdd vss comparator
xllp outlp vdd vss logic_load
xlln outln vdd vss logic_load
xlhp outhp vdd vss logic_load
xlhn outhn vdd vss logic_load

* One minimum inverter of the standard-cell library, with 5 fF of routing
.subckt logic_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw in vss 5f
.ends logic_load

.control
save v(outlp) v(outln) v(outhp) v(outhn) v(tap1) v(tap31) v(vrefp) v(vrefn) v(lowlevel) v(highlevel)

* Bisect both residues within 32 mV of their thresholds, to 0.06 mV. The first decision at 2 ns sets the latches and
* the judged one is at the CLK rise at 66 ns, after one full track and amplify cycle.
set llo = -0.032
set lhi = 0.032
set hlo = -0.032
set hhi = 0.032
repeat 10
  let lmiddle = ($llo + $lhi) / 2
  let hmiddle = ($hlo + $hhi) / 2
  set lmiddle = "$&lmiddle"
  set hmiddle = "$&hmiddle"
  alterparam lowoffs = $lmiddle
  alterparam highoffs = $hmiddle
  reset
  tran 50p 70n
  let ldecision = v(outlp)[length(v(outlp)) - 1] - v(outln)[length(v(outln)) - 1]
  let hdecision = v(outhp)[length(v(outhp)) - 1] - v(outhn)[length(v(outhn)) - 1]
  if ldecision gt 0
    set lhi = $lmiddle
  else
    set llo = $lmiddle
  end
  if hdecision gt 0
    set hhi = $hmiddle
  else
    set hlo = $hmiddle
  end
end

* Thresholds from the ladder's operating point, before any decision
let lowthr = v(tap1)[0] - v(tap31)[0]
let highthr = v(tap31)[0] - v(tap1)[0]
let lowtrip = v(lowlevel)[0] + ($llo + $lhi) / 2
let hightrip = v(highlevel)[0] + ($hlo + $hhi) / 2

* A trip point at the edge of the window means the search failed, so nothing is printed.
let inside = ($llo gt -0.0315) * ($lhi lt 0.0315) * ($hlo gt -0.0315) * ($hhi lt 0.0315)
if inside gt 0
  let offset = 1000 * (lowtrip - lowthr)
  let high_offset = 1000 * (hightrip - highthr)
  let low_trip = 1000 * lowtrip
  let high_trip = 1000 * hightrip
  let gain = 100 * ((hightrip - lowtrip) / (highthr - lowthr) - 1)
  let vref = 1000 * (v(vrefp)[0] - v(vrefn)[0])
  echo "offset_mv = $&offset"
  echo "offset_high_mv = $&high_offset"
  echo "trip_low_mv = $&low_trip"
  echo "trip_high_mv = $&high_trip"
  echo "gain_error_pct = $&gain"
  echo "vref_mv = $&vref"
end
.endc

.end
