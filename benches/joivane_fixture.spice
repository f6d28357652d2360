* Joivane's analog core as the residue decks drive it: the core, its input resistors and the logic inputs as loads.
* Each deck includes the flash slice it needs: the whole slice, or its input stage alone where only the residue is read.

.include ../spice/stage1.spice
.include ../spice/flash.spice
.include ../spice/joivane.spice

rinp src_inp vinp 100
rinn src_inn vinn 100
rvrefp src_vrefp vrefp 10
rvrefn src_vrefn vrefn 10
rvcm src_vcm vcm 10
rclk src_clk clk 50

xadc vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 t5
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdda 0 joivane_core
cw_t0 t0 0 10f
cw_t1 t1 0 10f
cw_t2 t2 0 10f
cw_t3 t3 0 10f
cw_t4 t4 0 10f
cw_t5 t5 0 10f
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f
cw_d5 d5 0 5f
cw_d6 d6 0 5f
cw_d7 d7 0 5f
cw_d8 d8 0 5f
cw_d9 d9 0 5f
cw_d10 d10 0 5f
cw_d11 d11 0 5f
cw_d12 d12 0 5f
cw_d13 d13 0 5f
cw_d14 d14 0 5f
cw_d15 d15 0 5f
cw_d16 d16 0 5f
cw_d17 d17 0 5f
cw_d18 d18 0 5f
cw_d19 d19 0 5f
cw_d20 d20 0 5f
cw_d21 d21 0 5f
cw_d22 d22 0 5f
cw_d23 d23 0 5f
cw_d24 d24 0 5f
cw_d25 d25 0 5f
cw_d26 d26 0 5f
cw_d27 d27 0 5f
cw_d28 d28 0 5f
cw_d29 d29 0 5f
cw_d30 d30 0 5f
cw_d31 d31 0 5f
