stage-1 comparator offset at the differential input, six comparators as stage 1 wires them

.param thr0 = {-5/8*(vrefp - vrefn)} thr2 = {-1/8*(vrefp - vrefn)} thr4 = {3/8*(vrefp - vrefn)}
.param off0 = 0 off2 = 0 off4 = 0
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
xcdec_vrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcdec_vrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

xlad vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder

* CLOCKS
* CLK falls at 2 ns and again at 66 ns, so the comparators decide once and then, after a whole track phase,
* make the judged decision.
vck clk_src 0 pulse({vdd} 0 2n 0.5n 0.5n 31.5n 64n)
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

* HELD INPUTS
* t0, t2 and t4 are searched, each on its own input at its threshold plus its offset, through 100 ohm per side.
* Each shares its two taps with one of t5, t3 and t1, whose kick on those taps depends on how it decides, so
* these hold the input that the searched one would share with them in stage 1: t5 and t3 decide low, t1 high.
vp0 in0p_src 0 {vcm + (thr0 + off0)/2}
vn0 in0n_src 0 {vcm - (thr0 + off0)/2}
vp2 in2p_src 0 {vcm + (thr2 + off2)/2}
vn2 in2n_src 0 {vcm - (thr2 + off2)/2}
vp4 in4p_src 0 {vcm + (thr4 + off4)/2}
vn4 in4n_src 0 {vcm - (thr4 + off4)/2}
vp1 in1p_src 0 {vcm + thr4/2}
vn1 in1n_src 0 {vcm - thr4/2}
vp3 in3p_src 0 {vcm + thr2/2}
vn3 in3n_src 0 {vcm - thr2/2}
vp5 in5p_src 0 {vcm + thr0/2}
vn5 in5n_src 0 {vcm - thr0/2}
rp0 in0p_src in0p 100
rn0 in0n_src in0n 100
rp1 in1p_src in1p 100
rn1 in1n_src in1n 100
rp2 in2p_src in2p 100
rn2 in2n_src in2n 100
rp3 in3p_src in3p 100
rn3 in3n_src in3n 100
rp4 in4p_src in4p 100
rn4 in4n_src in4n 100
rp5 in5p_src in5p 100
rn5 in5n_src in5n 100

* DEVICES UNDER TEST, WIRED AS IN STAGE 1
xcmp0 in0p in0n tap6 tap26 cmp1 t0 tb0 vdd vss comparator
xcmp1 in1p in1n tap10 tap22 cmp1 t1 tb1 vdd vss comparator
xcmp2 in2p in2n tap14 tap18 cmp1 t2 tb2 vdd vss comparator
xcmp3 in3p in3n tap18 tap14 cmp1 t3 tb3 vdd vss comparator
xcmp4 in4p in4n tap22 tap10 cmp1 t4 tb4 vdd vss comparator
xcmp5 in5p in5n tap26 tap6 cmp1 t5 tb5 vdd vss comparator

* OUTPUT LOADS
* The DAC driver and the wiring of stage 1 and the top level
xdac t0 t1 t2 t3 t4 t5 phi2 up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 vdd vss dac_driver
cw_t0 t0 vss 15f
cw_t1 t1 vss 15f
cw_t2 t2 vss 15f
cw_t3 t3 vss 15f
cw_t4 t4 vss 15f
cw_t5 t5 vss 15f
cw_up0 up0 vss 5f
cw_up1 up1 vss 5f
cw_up2 up2 vss 5f
cw_down0 down0 vss 5f
cw_down1 down1 vss 5f
cw_down2 down2 vss 5f
cw_mid0 mid0 vss 5f
cw_mid1 mid1 vss 5f
cw_mid2 mid2 vss 5f

.control
save v(t0) v(tb0) v(t2) v(tb2) v(t4) v(tb4) v(vrefp_src) v(vrefn_src)
+ v(tap6) v(tap10) v(tap14) v(tap18) v(tap22) v(tap26)

* Bisect the three searched inputs within 64 mV of their thresholds, to 0.125 mV, all at once
set lo0 = -0.064
set hi0 = 0.064
set lo2 = -0.064
set hi2 = 0.064
set lo4 = -0.064
set hi4 = 0.064
repeat 10
  let middle = ($lo0 + $hi0) / 2
  set mid0 = "$&middle"
  alterparam off0 = $mid0
  let middle = ($lo2 + $hi2) / 2
  set mid2 = "$&middle"
  alterparam off2 = $mid2
  let middle = ($lo4 + $hi4) / 2
  set mid4 = "$&middle"
  alterparam off4 = $mid4
  reset
  tran 0.1n 72n
  let decision = v(t0)[length(v(t0)) - 1] - v(tb0)[length(v(tb0)) - 1]
  if decision gt 0
    set hi0 = $mid0
  else
    set lo0 = $mid0
  end
  let decision = v(t2)[length(v(t2)) - 1] - v(tb2)[length(v(tb2)) - 1]
  if decision gt 0
    set hi2 = $mid2
  else
    set lo2 = $mid2
  end
  let decision = v(t4)[length(v(t4)) - 1] - v(tb4)[length(v(tb4)) - 1]
  if decision gt 0
    set hi4 = $mid4
  else
    set lo4 = $mid4
  end
end

* Thresholds as the sources set them, and the tap differences from the ladder's operating point, before any
* decision
let vref = v(vrefp_src)[0] - v(vrefn_src)[0]

* A trip point at the edge of its window means the search failed, so that comparator prints nothing.
* offset_mv is comparator t0's, on the outer threshold; t2 and t4 print under their own names.
let offset = 1000 * (-5/8 * vref + ($lo0 + $hi0) / 2 - v(tap6)[0] + v(tap26)[0])
if ($lo0 gt -0.0635) * ($hi0 lt 0.0635)
  echo "offset_mv = $&offset"
end
let offset = 1000 * (-1/8 * vref + ($lo2 + $hi2) / 2 - v(tap14)[0] + v(tap18)[0])
if ($lo2 gt -0.0635) * ($hi2 lt 0.0635)
  echo "offset_t2_mv = $&offset"
end
let offset = 1000 * (3/8 * vref + ($lo4 + $hi4) / 2 - v(tap22)[0] + v(tap10)[0])
if ($lo4 gt -0.0635) * ($hi4 lt 0.0635)
  echo "offset_t4_mv = $&offset"
end
.endc

.end
