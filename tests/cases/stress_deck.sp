stress scan: two levels of subcircuits over kit devices

.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.global vdd

.subckt leaf a b c
* one device of each kind
xn a b c 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd = '2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
xc a inner sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xr inner vdd 0 sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
c1 a b 1f ; a plain capacitor is a load, not a device
.ends leaf

.subckt pair p q
xone p q p leaf
xtwo q p gnd leaf
.ends

Vdd vdd 0 1.8
xdut top bottom pair
xload bottom top 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=1

.control
.include not_read.spice
run
.endc
.end
