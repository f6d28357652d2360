* Joivane interleaved: two instances at 31.25 MS/s on one input
.subckt joivane2x vinp vinn vrefp vrefn vcm ibiasa ibiasb clk2 rst_n code6 code5 code4 code3 code2 code1 code0
+ vdda vssa vddd vssd
xcore vinp vinn vrefp vrefn vcm ibiasa ibiasb clk2 rst_n clka clkb rsta_n rstb_n
+ ta0 ta1 ta2 ta3 ta4 ta5
+ da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 da16 da17 da18 da19 da20 da21 da22 da23 da24
+ da25 da26 da27 da28 da29 da30 da31
+ tb0 tb1 tb2 tb3 tb4 tb5
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24
+ db25 db26 db27 db28 db29 db30 db31
+ vdda vssa joivane2x_core

* LOGIC
* ngspice's Icarus bridge holds one simulation per process, so both correction logics and the stream logic run in
* one model, joivane2x_digital_cosim, which the bench supplies.
alogic_in [clk2 clka clkb rsta_n rstb_n ta5 ta4 ta3 ta2 ta1 ta0
+ da31 da30 da29 da28 da27 da26 da25 da24 da23 da22 da21 da20 da19 da18 da17 da16 da15 da14 da13 da12 da11 da10
+ da9 da8 da7 da6 da5 da4 da3 da2 da1
+ tb5 tb4 tb3 tb2 tb1 tb0
+ db31 db30 db29 db28 db27 db26 db25 db24 db23 db22 db21 db20 db19 db18 db17 db16 db15 db14 db13 db12 db11 db10
+ db9 db8 db7 db6 db5 db4 db3 db2 db1]
+ [dclk2 dclka dclkb drsta_n drstb_n dta5 dta4 dta3 dta2 dta1 dta0
+ fda31 fda30 fda29 fda28 fda27 fda26 fda25 fda24 fda23 fda22 fda21 fda20 fda19 fda18 fda17 fda16 fda15 fda14
+ fda13 fda12 fda11 fda10 fda9 fda8 fda7 fda6 fda5 fda4 fda3 fda2 fda1
+ dtb5 dtb4 dtb3 dtb2 dtb1 dtb0
+ fdb31 fdb30 fdb29 fdb28 fdb27 fdb26 fdb25 fdb24 fdb23 fdb22 fdb21 fdb20 fdb19 fdb18 fdb17 fdb16 fdb15 fdb14
+ fdb13 fdb12 fdb11 fdb10 fdb9 fdb8 fdb7 fdb6 fdb5 fdb4 fdb3 fdb2 fdb1] logic_in
alogic [dclk2 dclka dclkb drsta_n drstb_n dta5 dta4 dta3 dta2 dta1 dta0
+ fda31 fda30 fda29 fda28 fda27 fda26 fda25 fda24 fda23 fda22 fda21 fda20 fda19 fda18 fda17 fda16 fda15 fda14
+ fda13 fda12 fda11 fda10 fda9 fda8 fda7 fda6 fda5 fda4 fda3 fda2 fda1
+ dtb5 dtb4 dtb3 dtb2 dtb1 dtb0
+ fdb31 fdb30 fdb29 fdb28 fdb27 fdb26 fdb25 fdb24 fdb23 fdb22 fdb21 fdb20 fdb19 fdb18 fdb17 fdb16 fdb15 fdb14
+ fdb13 fdb12 fdb11 fdb10 fdb9 fdb8 fdb7 fdb6 fdb5 fdb4 fdb3 fdb2 fdb1]
+ [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] joivane2x_digital_cosim
alogic_out [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends joivane2x

* Two analog cores and the clock divider, as the residue decks drive them
.subckt joivane2x_core vinp vinn vrefp vrefn vcm ibiasa ibiasb clk2 rst_n clka clkb rsta_n rstb_n
+ ta0 ta1 ta2 ta3 ta4 ta5
+ da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 da16 da17 da18 da19 da20 da21 da22 da23 da24
+ da25 da26 da27 da28 da29 da30 da31
+ tb0 tb1 tb2 tb3 tb4 tb5
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24
+ db25 db26 db27 db28 db29 db30 db31
+ vdd vss

* CLOCK DIVIDER
xdiv clk2 rst_n clka clkb rsta_n rstb_n vdd vss clkdiv

* INSTANCES
* Each instance keeps its own bias pin: one pin shared by two OTA diodes would give each about half its 10 uA.
xa vinp vinn vrefp vrefn vcm ibiasa clka ta0 ta1 ta2 ta3 ta4 ta5
+ da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 da16 da17 da18 da19 da20 da21 da22 da23 da24
+ da25 da26 da27 da28 da29 da30 da31
+ vdd vss joivane_core
xb vinp vinn vrefp vrefn vcm ibiasb clkb tb0 tb1 tb2 tb3 tb4 tb5
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24
+ db25 db26 db27 db28 db29 db30 db31
+ vdd vss joivane_core

* WIRE LOADS
cw_clka clka vss 30f
cw_clkb clkb vss 30f
cw_rsta rsta_n vss 10f
cw_rstb rstb_n vss 10f
cw_ta0 ta0 vss 10f
cw_ta1 ta1 vss 10f
cw_ta2 ta2 vss 10f
cw_ta3 ta3 vss 10f
cw_ta4 ta4 vss 10f
cw_ta5 ta5 vss 10f
cw_da1 da1 vss 5f
cw_da2 da2 vss 5f
cw_da3 da3 vss 5f
cw_da4 da4 vss 5f
cw_da5 da5 vss 5f
cw_da6 da6 vss 5f
cw_da7 da7 vss 5f
cw_da8 da8 vss 5f
cw_da9 da9 vss 5f
cw_da10 da10 vss 5f
cw_da11 da11 vss 5f
cw_da12 da12 vss 5f
cw_da13 da13 vss 5f
cw_da14 da14 vss 5f
cw_da15 da15 vss 5f
cw_da16 da16 vss 5f
cw_da17 da17 vss 5f
cw_da18 da18 vss 5f
cw_da19 da19 vss 5f
cw_da20 da20 vss 5f
cw_da21 da21 vss 5f
cw_da22 da22 vss 5f
cw_da23 da23 vss 5f
cw_da24 da24 vss 5f
cw_da25 da25 vss 5f
cw_da26 da26 vss 5f
cw_da27 da27 vss 5f
cw_da28 da28 vss 5f
cw_da29 da29 vss 5f
cw_da30 da30 vss 5f
cw_da31 da31 vss 5f
cw_tb0 tb0 vss 10f
cw_tb1 tb1 vss 10f
cw_tb2 tb2 vss 10f
cw_tb3 tb3 vss 10f
cw_tb4 tb4 vss 10f
cw_tb5 tb5 vss 10f
cw_db1 db1 vss 5f
cw_db2 db2 vss 5f
cw_db3 db3 vss 5f
cw_db4 db4 vss 5f
cw_db5 db5 vss 5f
cw_db6 db6 vss 5f
cw_db7 db7 vss 5f
cw_db8 db8 vss 5f
cw_db9 db9 vss 5f
cw_db10 db10 vss 5f
cw_db11 db11 vss 5f
cw_db12 db12 vss 5f
cw_db13 db13 vss 5f
cw_db14 db14 vss 5f
cw_db15 db15 vss 5f
cw_db16 db16 vss 5f
cw_db17 db17 vss 5f
cw_db18 db18 vss 5f
cw_db19 db19 vss 5f
cw_db20 db20 vss 5f
cw_db21 db21 vss 5f
cw_db22 db22 vss 5f
cw_db23 db23 vss 5f
cw_db24 db24 vss 5f
cw_db25 db25 vss 5f
cw_db26 db26 vss 5f
cw_db27 db27 vss 5f
cw_db28 db28 vss 5f
cw_db29 db29 vss 5f
cw_db30 db30 vss 5f
cw_db31 db31 vss 5f
.ends joivane2x_core
