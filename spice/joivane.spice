* Joivane top level: the analog core and the correction logic
.subckt joivane vinp vinn vrefp vrefn vcm ibias clk rst_n code6 code5 code4 code3 code2 code1 code0
+ vdda vssa vddd vssd
xcore vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 t5
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdda vssa joivane_core

* CORRECTION LOGIC
* The RTL runs in the simulator through the bridges; the bench supplies the model joivane_logic_cosim.
alogic_in [clk rst_n t5 t4 t3 t2 t1 t0
+ d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1]
+ [dclk drst_n dt5 dt4 dt3 dt2 dt1 dt0
+ fd31 fd30 fd29 fd28 fd27 fd26 fd25 fd24 fd23 fd22 fd21 fd20 fd19 fd18 fd17 fd16 fd15 fd14 fd13 fd12 fd11 fd10 fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1] logic_in
alogic [dclk drst_n dt5 dt4 dt3 dt2 dt1 dt0
+ fd31 fd30 fd29 fd28 fd27 fd26 fd25 fd24 fd23 fd22 fd21 fd20 fd19 fd18 fd17 fd16 fd15 fd14 fd13 fd12 fd11 fd10 fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1]
+ [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] joivane_logic_cosim
alogic_out [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* WIRE LOADS
cw_t0 t0 vssa 10f
cw_t1 t1 vssa 10f
cw_t2 t2 vssa 10f
cw_t3 t3 vssa 10f
cw_t4 t4 vssa 10f
cw_t5 t5 vssa 10f
cw_d1 d1 vssa 5f
cw_d2 d2 vssa 5f
cw_d3 d3 vssa 5f
cw_d4 d4 vssa 5f
cw_d5 d5 vssa 5f
cw_d6 d6 vssa 5f
cw_d7 d7 vssa 5f
cw_d8 d8 vssa 5f
cw_d9 d9 vssa 5f
cw_d10 d10 vssa 5f
cw_d11 d11 vssa 5f
cw_d12 d12 vssa 5f
cw_d13 d13 vssa 5f
cw_d14 d14 vssa 5f
cw_d15 d15 vssa 5f
cw_d16 d16 vssa 5f
cw_d17 d17 vssa 5f
cw_d18 d18 vssa 5f
cw_d19 d19 vssa 5f
cw_d20 d20 vssa 5f
cw_d21 d21 vssa 5f
cw_d22 d22 vssa 5f
cw_d23 d23 vssa 5f
cw_d24 d24 vssa 5f
cw_d25 d25 vssa 5f
cw_d26 d26 vssa 5f
cw_d27 d27 vssa 5f
cw_d28 d28 vssa 5f
cw_d29 d29 vssa 5f
cw_d30 d30 vssa 5f
cw_d31 d31 vssa 5f
.ends joivane

* Joivane analog core: everything but the correction logic, as the residue decks drive it
.subckt joivane_core vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 t5
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdda vssa

* CLOCKS
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 cmp2 vdda vssa clockgen

* LADDER
xladder vrefp vrefn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vssa ladder

* STAGE 1
xstage1 vinp vinn vrefp vrefn vcm ibias tap6 tap10 tap14 tap18 tap22 tap26
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 outp outn t0 t1 t2 t3 t4 t5 vdda vssa stage1

* BACK-END FLASH
xflash outp outn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdda vssa flash

* DECOUPLING
* Each reference gets 10.8 pF of MIM at the pins, which holds the kickback of 37 comparators and the DAC charge.
xcdec_vrefp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcdec_vrefn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcdec_vcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcdec_vdda vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* WIRE LOADS
cw_outp outp vssa 20f
cw_outn outn vssa 20f
cw_cmp2 cmp2 vssa 40f
cw_cmp1 cmp1 vssa 15f
.ends joivane_core
