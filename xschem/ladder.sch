v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1800 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -1760 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -400 -1720 0 0 {name=p3 lab=tap1}
C {devices/iopin.sym} -400 -1680 0 0 {name=p4 lab=tap2}
C {devices/iopin.sym} -400 -1640 0 0 {name=p5 lab=tap3}
C {devices/iopin.sym} -400 -1600 0 0 {name=p6 lab=tap4}
C {devices/iopin.sym} -400 -1560 0 0 {name=p7 lab=tap5}
C {devices/iopin.sym} -400 -1520 0 0 {name=p8 lab=tap6}
C {devices/iopin.sym} -400 -1480 0 0 {name=p9 lab=tap7}
C {devices/iopin.sym} -400 -1440 0 0 {name=p10 lab=tap8}
C {devices/iopin.sym} -400 -1400 0 0 {name=p11 lab=tap9}
C {devices/iopin.sym} -400 -1360 0 0 {name=p12 lab=tap10}
C {devices/iopin.sym} -400 -1320 0 0 {name=p13 lab=tap11}
C {devices/iopin.sym} -400 -1280 0 0 {name=p14 lab=tap12}
C {devices/iopin.sym} -400 -1240 0 0 {name=p15 lab=tap13}
C {devices/iopin.sym} -400 -1200 0 0 {name=p16 lab=tap14}
C {devices/iopin.sym} -400 -1160 0 0 {name=p17 lab=tap15}
C {devices/iopin.sym} -400 -1120 0 0 {name=p18 lab=tap16}
C {devices/iopin.sym} -400 -1080 0 0 {name=p19 lab=tap17}
C {devices/iopin.sym} -400 -1040 0 0 {name=p20 lab=tap18}
C {devices/iopin.sym} -400 -1000 0 0 {name=p21 lab=tap19}
C {devices/iopin.sym} -400 -960 0 0 {name=p22 lab=tap20}
C {devices/iopin.sym} -400 -920 0 0 {name=p23 lab=tap21}
C {devices/iopin.sym} -400 -880 0 0 {name=p24 lab=tap22}
C {devices/iopin.sym} -400 -840 0 0 {name=p25 lab=tap23}
C {devices/iopin.sym} -400 -800 0 0 {name=p26 lab=tap24}
C {devices/iopin.sym} -400 -760 0 0 {name=p27 lab=tap25}
C {devices/iopin.sym} -400 -720 0 0 {name=p28 lab=tap26}
C {devices/iopin.sym} -400 -680 0 0 {name=p29 lab=tap27}
C {devices/iopin.sym} -400 -640 0 0 {name=p30 lab=tap28}
C {devices/iopin.sym} -400 -600 0 0 {name=p31 lab=tap29}
C {devices/iopin.sym} -400 -560 0 0 {name=p32 lab=tap30}
C {devices/iopin.sym} -400 -520 0 0 {name=p33 lab=tap31}
C {devices/iopin.sym} -400 -480 0 0 {name=p34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDUMB
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l35 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 0 30 0 1 {name=l36 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R1
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l38 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l39 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R2
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l41 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l42 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R3
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l44 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l45 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R4
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l47 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l48 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R5
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l50 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l51 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R6
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l53 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l54 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R7
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l56 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l57 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=R8
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l59 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 0 -610 0 1 {name=l60 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -720 0 0 {name=R9
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l62 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 0 -690 0 1 {name=l63 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R10
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l65 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l66 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -880 0 0 {name=R11
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -910 0 1 {name=l68 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 0 -850 0 1 {name=l69 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -960 0 0 {name=R12
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -990 0 1 {name=l71 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l72 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1040 0 0 {name=R13
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1070 0 1 {name=l74 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 0 -1010 0 1 {name=l75 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1120 0 0 {name=R14
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1150 0 1 {name=l77 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 0 -1090 0 1 {name=l78 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} -20 -1120 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=R15
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1230 0 1 {name=l80 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 0 -1170 0 1 {name=l81 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1280 0 0 {name=R16
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1310 0 1 {name=l83 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 0 -1250 0 1 {name=l84 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} -20 -1280 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1360 0 0 {name=R17
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1390 0 1 {name=l86 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 0 -1330 0 1 {name=l87 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} -20 -1360 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1440 0 0 {name=R18
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1470 0 1 {name=l89 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 0 -1410 0 1 {name=l90 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} -20 -1440 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1520 0 0 {name=R19
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1550 0 1 {name=l92 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 0 -1490 0 1 {name=l93 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} -20 -1520 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1600 0 0 {name=R20
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1630 0 1 {name=l95 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 0 -1570 0 1 {name=l96 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1680 0 0 {name=R21
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1710 0 1 {name=l98 sig_type=std_logic lab=tap21}
C {devices/lab_pin.sym} 0 -1650 0 1 {name=l99 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} -20 -1680 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1760 0 0 {name=R22
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1790 0 1 {name=l101 sig_type=std_logic lab=tap22}
C {devices/lab_pin.sym} 0 -1730 0 1 {name=l102 sig_type=std_logic lab=tap21}
C {devices/lab_pin.sym} -20 -1760 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1840 0 0 {name=R23
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1870 0 1 {name=l104 sig_type=std_logic lab=tap23}
C {devices/lab_pin.sym} 0 -1810 0 1 {name=l105 sig_type=std_logic lab=tap22}
C {devices/lab_pin.sym} -20 -1840 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -1920 0 0 {name=R24
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -1950 0 1 {name=l107 sig_type=std_logic lab=tap24}
C {devices/lab_pin.sym} 0 -1890 0 1 {name=l108 sig_type=std_logic lab=tap23}
C {devices/lab_pin.sym} -20 -1920 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2000 0 0 {name=R25
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2030 0 1 {name=l110 sig_type=std_logic lab=tap25}
C {devices/lab_pin.sym} 0 -1970 0 1 {name=l111 sig_type=std_logic lab=tap24}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2080 0 0 {name=R26
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2110 0 1 {name=l113 sig_type=std_logic lab=tap26}
C {devices/lab_pin.sym} 0 -2050 0 1 {name=l114 sig_type=std_logic lab=tap25}
C {devices/lab_pin.sym} -20 -2080 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2160 0 0 {name=R27
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2190 0 1 {name=l116 sig_type=std_logic lab=tap27}
C {devices/lab_pin.sym} 0 -2130 0 1 {name=l117 sig_type=std_logic lab=tap26}
C {devices/lab_pin.sym} -20 -2160 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2240 0 0 {name=R28
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2270 0 1 {name=l119 sig_type=std_logic lab=tap28}
C {devices/lab_pin.sym} 0 -2210 0 1 {name=l120 sig_type=std_logic lab=tap27}
C {devices/lab_pin.sym} -20 -2240 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2320 0 0 {name=R29
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2350 0 1 {name=l122 sig_type=std_logic lab=tap29}
C {devices/lab_pin.sym} 0 -2290 0 1 {name=l123 sig_type=std_logic lab=tap28}
C {devices/lab_pin.sym} -20 -2320 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2400 0 0 {name=R30
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2430 0 1 {name=l125 sig_type=std_logic lab=tap30}
C {devices/lab_pin.sym} 0 -2370 0 1 {name=l126 sig_type=std_logic lab=tap29}
C {devices/lab_pin.sym} -20 -2400 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2480 0 0 {name=R31
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2510 0 1 {name=l128 sig_type=std_logic lab=tap31}
C {devices/lab_pin.sym} 0 -2450 0 1 {name=l129 sig_type=std_logic lab=tap30}
C {devices/lab_pin.sym} -20 -2480 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2560 0 0 {name=R32
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -2590 0 1 {name=l131 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 -2530 0 1 {name=l132 sig_type=std_logic lab=tap31}
C {devices/lab_pin.sym} -20 -2560 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -2640 0 0 {name=RDUMT
W=2.85
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -2670 0 1 {name=l134 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 -2610 0 1 {name=l135 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 -2640 0 0 {name=l136 sig_type=std_logic lab=vss}
T {dummies at both ends, shorted to the end reference, one strip each: the outer strip of the array needs only one neighbour} 60 -2680 0 0 0.2 0.2 {}
T {segments: four 2.85 x 5.8 um strips in parallel (mult=4), 6.4 kOhm in all at tt and 5.5 to 7.5 kOhm over the corners. A quarter of the former 25 kOhm, so the flash kick at phi1 rise dies within track with 0.46 pF on each tap, and the ladder still draws under 0.05 mW at ff_cold (45 uW). Three strips (8.6 kOhm) left 0.47 to 0.49 mV at ss_hot, too close to the 0.5 mV row. Parallel strips keep the 2-square unit, since a single strip of half a square would be mostly head resistance, and the fourfold area matches each segment to about 0.45 %} 60 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -80 0 0 {name=C1
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l137 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=C2
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l139 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=C3
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l141 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -320 0 0 {name=C4
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l143 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 300 -290 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C5
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l145 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -480 0 0 {name=C6
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -510 0 1 {name=l147 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -560 0 0 {name=C7
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -590 0 1 {name=l149 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -640 0 0 {name=C8
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l151 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 300 -610 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -720 0 0 {name=C9
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -750 0 1 {name=l153 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 300 -690 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -800 0 0 {name=C10
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -830 0 1 {name=l155 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 300 -770 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -880 0 0 {name=C11
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -910 0 1 {name=l157 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 300 -850 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -960 0 0 {name=C12
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -990 0 1 {name=l159 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 300 -930 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1040 0 0 {name=C13
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1070 0 1 {name=l161 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 300 -1010 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1120 0 0 {name=C14
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1150 0 1 {name=l163 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 300 -1090 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1200 0 0 {name=C15
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1230 0 1 {name=l165 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 300 -1170 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1280 0 0 {name=C16
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1310 0 1 {name=l167 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 300 -1250 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1360 0 0 {name=C17
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1390 0 1 {name=l169 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 300 -1330 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1440 0 0 {name=C18
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1470 0 1 {name=l171 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 300 -1410 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1520 0 0 {name=C19
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1550 0 1 {name=l173 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 300 -1490 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1600 0 0 {name=C20
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1630 0 1 {name=l175 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 300 -1570 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1680 0 0 {name=C21
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1710 0 1 {name=l177 sig_type=std_logic lab=tap21}
C {devices/lab_pin.sym} 300 -1650 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1760 0 0 {name=C22
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1790 0 1 {name=l179 sig_type=std_logic lab=tap22}
C {devices/lab_pin.sym} 300 -1730 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1840 0 0 {name=C23
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1870 0 1 {name=l181 sig_type=std_logic lab=tap23}
C {devices/lab_pin.sym} 300 -1810 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1920 0 0 {name=C24
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -1950 0 1 {name=l183 sig_type=std_logic lab=tap24}
C {devices/lab_pin.sym} 300 -1890 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2000 0 0 {name=C25
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2030 0 1 {name=l185 sig_type=std_logic lab=tap25}
C {devices/lab_pin.sym} 300 -1970 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2080 0 0 {name=C26
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2110 0 1 {name=l187 sig_type=std_logic lab=tap26}
C {devices/lab_pin.sym} 300 -2050 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2160 0 0 {name=C27
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2190 0 1 {name=l189 sig_type=std_logic lab=tap27}
C {devices/lab_pin.sym} 300 -2130 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2240 0 0 {name=C28
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2270 0 1 {name=l191 sig_type=std_logic lab=tap28}
C {devices/lab_pin.sym} 300 -2210 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2320 0 0 {name=C29
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2350 0 1 {name=l193 sig_type=std_logic lab=tap29}
C {devices/lab_pin.sym} 300 -2290 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2400 0 0 {name=C30
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2430 0 1 {name=l195 sig_type=std_logic lab=tap30}
C {devices/lab_pin.sym} 300 -2370 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -2480 0 0 {name=C31
model=cap_mim_m3_1
W=15.0
L=15.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -2510 0 1 {name=l197 sig_type=std_logic lab=tap31}
C {devices/lab_pin.sym} 300 -2450 0 1 {name=l198 sig_type=std_logic lab=vss}
T {tap decoupling: 15 x 15 um, 0.46 pF. As phi1eb rises ahead of phi1e, the flash input stages put a common-mode step on every tap within 0.2 ns, which no ladder within its power line can remove, so only the tap capacitance holds it down (ladder_taps at ss_hot with an 8.6 kOhm ladder: 2.03 mV at 5 x 5 um, 0.81 mV at 10 x 10 um, 0.47 mV at 15 x 15 um). The kick at phi1 rise is antisymmetric about tap 16 and dies with the second mode of the ladder} 360 -2520 0 0 0.2 0.2 {}
