reference ladder: tap error from the straight line and ladder current

* SUPPLY AND REFERENCES THROUGH 10 OHM
vss vss 0 0
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

xlad vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder

.control
op

* Each tap against k/32 of the reference that reaches the ladder ends
let span = v(vrefp) - v(vrefn)
let worst = 0
let k = 1
while k <= 31
  set node = "tap$&k"
  let error = abs(v({$node}) - v(vrefn) - k / 32 * span)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_mv = worst * 1e3
let ladder_ua = -i(vrp) * 1e6
let ladder_kohm = span / -i(vrp) / 1e3
let reference_mv = span * 1e3
echo "tap_error_mv = $&tap_error_mv"
echo "ladder_ua = $&ladder_ua"
echo "ladder_kohm = $&ladder_kohm"
echo "reference_mv = $&reference_mv"
.endc
.end
