.subckt flash resp resn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vss

* SLICES
* Slice i compares the residue with tap i minus tap 32 - i; each slice is an input stage and its latch.
xs1 resp resn tap1 tap31 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d1 vdd vss flash_slice
xs2 resp resn tap2 tap30 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d2 vdd vss flash_slice
xs3 resp resn tap3 tap29 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d3 vdd vss flash_slice
xs4 resp resn tap4 tap28 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d4 vdd vss flash_slice
xs5 resp resn tap5 tap27 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d5 vdd vss flash_slice
xs6 resp resn tap6 tap26 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d6 vdd vss flash_slice
xs7 resp resn tap7 tap25 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d7 vdd vss flash_slice
xs8 resp resn tap8 tap24 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d8 vdd vss flash_slice
xs9 resp resn tap9 tap23 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d9 vdd vss flash_slice
xs10 resp resn tap10 tap22 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d10 vdd vss flash_slice
xs11 resp resn tap11 tap21 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d11 vdd vss flash_slice
xs12 resp resn tap12 tap20 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d12 vdd vss flash_slice
xs13 resp resn tap13 tap19 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d13 vdd vss flash_slice
xs14 resp resn tap14 tap18 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d14 vdd vss flash_slice
xs15 resp resn tap15 tap17 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d15 vdd vss flash_slice
xs16 resp resn tap16 tap16 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d16 vdd vss flash_slice
xs17 resp resn tap17 tap15 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d17 vdd vss flash_slice
xs18 resp resn tap18 tap14 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d18 vdd vss flash_slice
xs19 resp resn tap19 tap13 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d19 vdd vss flash_slice
xs20 resp resn tap20 tap12 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d20 vdd vss flash_slice
xs21 resp resn tap21 tap11 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d21 vdd vss flash_slice
xs22 resp resn tap22 tap10 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d22 vdd vss flash_slice
xs23 resp resn tap23 tap9 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d23 vdd vss flash_slice
xs24 resp resn tap24 tap8 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d24 vdd vss flash_slice
xs25 resp resn tap25 tap7 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d25 vdd vss flash_slice
xs26 resp resn tap26 tap6 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d26 vdd vss flash_slice
xs27 resp resn tap27 tap5 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d27 vdd vss flash_slice
xs28 resp resn tap28 tap4 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d28 vdd vss flash_slice
xs29 resp resn tap29 tap3 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d29 vdd vss flash_slice
xs30 resp resn tap30 tap2 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d30 vdd vss flash_slice
xs31 resp resn tap31 tap1 phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d31 vdd vss flash_slice

* WIRE LOADS
* Estimated before layout: 2 fF per slice on each shared line and 5 fF for each long run.
cw_resp resp vss 67f
cw_resn resn vss 67f
cw_phi1 phi1 vss 67f
cw_phi1b phi1b vss 67f
cw_phi1e phi1e vss 67f
cw_phi1eb phi1eb vss 67f
cw_phi2 phi2 vss 67f
cw_phi2b phi2b vss 67f
cw_cmp2 cmp2 vss 67f
cw_vcm vcm vss 67f
cw_ibias ibias vss 67f
cw_tap1 tap1 vss 9f
cw_tap2 tap2 vss 9f
cw_tap3 tap3 vss 9f
cw_tap4 tap4 vss 9f
cw_tap5 tap5 vss 9f
cw_tap6 tap6 vss 9f
cw_tap7 tap7 vss 9f
cw_tap8 tap8 vss 9f
cw_tap9 tap9 vss 9f
cw_tap10 tap10 vss 9f
cw_tap11 tap11 vss 9f
cw_tap12 tap12 vss 9f
cw_tap13 tap13 vss 9f
cw_tap14 tap14 vss 9f
cw_tap15 tap15 vss 9f
cw_tap16 tap16 vss 9f
cw_tap17 tap17 vss 9f
cw_tap18 tap18 vss 9f
cw_tap19 tap19 vss 9f
cw_tap20 tap20 vss 9f
cw_tap21 tap21 vss 9f
cw_tap22 tap22 vss 9f
cw_tap23 tap23 vss 9f
cw_tap24 tap24 vss 9f
cw_tap25 tap25 vss 9f
cw_tap26 tap26 vss 9f
cw_tap27 tap27 vss 9f
cw_tap28 tap28 vss 9f
cw_tap29 tap29 vss 9f
cw_tap30 tap30 vss 9f
cw_tap31 tap31 vss 9f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_d3 d3 vss 5f
cw_d4 d4 vss 5f
cw_d5 d5 vss 5f
cw_d6 d6 vss 5f
cw_d7 d7 vss 5f
cw_d8 d8 vss 5f
cw_d9 d9 vss 5f
cw_d10 d10 vss 5f
cw_d11 d11 vss 5f
cw_d12 d12 vss 5f
cw_d13 d13 vss 5f
cw_d14 d14 vss 5f
cw_d15 d15 vss 5f
cw_d16 d16 vss 5f
cw_d17 d17 vss 5f
cw_d18 d18 vss 5f
cw_d19 d19 vss 5f
cw_d20 d20 vss 5f
cw_d21 d21 vss 5f
cw_d22 d22 vss 5f
cw_d23 d23 vss 5f
cw_d24 d24 vss 5f
cw_d25 d25 vss 5f
cw_d26 d26 vss 5f
cw_d27 d27 vss 5f
cw_d28 d28 vss 5f
cw_d29 d29 vss 5f
cw_d30 d30 vss 5f
cw_d31 d31 vss 5f

.ends flash
