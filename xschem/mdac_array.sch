v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=bp1p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=bp2p}
C {iopin.sym} -400 80 0 0 {name=p3 lab=bp3p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=bp4p}
C {iopin.sym} -400 160 0 0 {name=p5 lab=bp1n}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bp2n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=bp3n}
C {iopin.sym} -400 280 0 0 {name=p8 lab=bp4n}
C {iopin.sym} -400 320 0 0 {name=p9 lab=sump}
C {iopin.sym} -400 360 0 0 {name=p10 lab=sumn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=outp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=outn}
C {iopin.sym} -400 480 0 0 {name=p13 lab=cmfb}
C {iopin.sym} -400 520 0 0 {name=p14 lab=cmref}
C {ipin.sym} -400 560 0 0 {name=p15 lab=up0}
C {ipin.sym} -400 600 0 0 {name=p16 lab=up1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=up2}
C {ipin.sym} -400 680 0 0 {name=p18 lab=down0}
C {ipin.sym} -400 720 0 0 {name=p19 lab=down1}
C {ipin.sym} -400 760 0 0 {name=p20 lab=down2}
C {ipin.sym} -400 800 0 0 {name=p21 lab=mid0}
C {ipin.sym} -400 840 0 0 {name=p22 lab=mid1}
C {ipin.sym} -400 880 0 0 {name=p23 lab=mid2}
C {ipin.sym} -400 920 0 0 {name=p24 lab=phi1}
C {ipin.sym} -400 960 0 0 {name=p25 lab=phi1b}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=phi1e}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=phi1eb}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=phi2}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=phi2b}
C {iopin.sym} -400 1160 0 0 {name=p30 lab=vrefp}
C {iopin.sym} -400 1200 0 0 {name=p31 lab=vrefn}
C {iopin.sym} -400 1240 0 0 {name=p32 lab=vcm}
C {iopin.sym} -400 1280 0 0 {name=p33 lab=vdd}
C {iopin.sym} -400 1320 0 0 {name=p34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l3 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 150 0 0 {name=l4 sig_type=std_logic lab=bp2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C3P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l5 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 270 0 0 {name=l6 sig_type=std_logic lab=bp3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C4P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l7 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 390 0 0 {name=l8 sig_type=std_logic lab=bp4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C1N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l9 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 510 0 0 {name=l10 sig_type=std_logic lab=bp1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l11 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 630 0 0 {name=l12 sig_type=std_logic lab=bp2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=C3N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l13 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 750 0 0 {name=l14 sig_type=std_logic lab=bp3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C4N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l15 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 870 0 0 {name=l16 sig_type=std_logic lab=bp4n}
T {50 fF units, 4 per side, 3 DAC and 1 feedback, top plates on the summing nodes} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNTOPP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 920 30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=MPTOPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 120 0 0 {name=l22 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 920 150 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 920 120 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=MNTOPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l25 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 880 240 0 0 {name=l26 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 920 270 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 360 0 0 {name=MPTOPN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 360 0 0 {name=l30 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 920 390 0 0 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 920 360 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {top plates to vcm in phi1e, 2/0.15 and 4/0.35 um. The drawn wiring adds 56 fF to each summing node, and with 1/0.15 and 2/0.35 um an input step 20 ns before phi1e fell still left 1.3 mV between the nodes at ss_cold, 9.4 mV at the residue. This pair leaves under 0.03 mV, and its charge lands at vcm on both sides alike, so it is common mode. Every switch here is an LVT gate because standard-Vt gates pass almost nothing at 0.8 to 0.9 V at ss_cold and 1.62 V} 980 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNRSTP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 120 0 0 {name=MPRSTP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 120 0 0 {name=l38 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1820 150 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 120 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 240 0 0 {name=MNRSTN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 240 0 0 {name=l42 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1820 270 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 360 0 0 {name=MPRSTN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 360 0 0 {name=l46 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1820 390 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {OTA outputs reset to vcm in phi1, Ron times 0.6 pF about 1 ns} 1880 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MNFBP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l49 sig_type=std_logic lab=bp4p}
C {lab_pin.sym} 2680 0 0 0 {name=l50 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2720 30 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2720 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 120 0 0 {name=MPFBP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2680 120 0 0 {name=l54 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2720 150 0 0 {name=l55 sig_type=std_logic lab=bp4p}
C {lab_pin.sym} 2720 120 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 240 0 0 {name=MNFBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 210 0 0 {name=l57 sig_type=std_logic lab=bp4n}
C {lab_pin.sym} 2680 240 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2720 270 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2720 240 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 360 0 0 {name=MPFBN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2680 360 0 0 {name=l62 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2720 390 0 0 {name=l63 sig_type=std_logic lab=bp4n}
C {lab_pin.sym} 2720 360 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {flip-around in phi2, Ron in series with Cf stays far above the loop bandwidth} 2780 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MNUP0P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l65 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3580 0 0 0 {name=l66 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3620 30 0 0 {name=l67 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3620 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 120 0 0 {name=MPUP0P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 90 0 0 {name=l69 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3580 120 0 0 {name=l70 sig_type=std_logic lab=up0b}
C {lab_pin.sym} 3620 150 0 0 {name=l71 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3620 120 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 240 0 0 {name=MNUP0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l73 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3580 240 0 0 {name=l74 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3620 270 0 0 {name=l75 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3620 240 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 360 0 0 {name=MPUP0N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 330 0 0 {name=l77 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3580 360 0 0 {name=l78 sig_type=std_logic lab=up0b}
C {lab_pin.sym} 3620 390 0 0 {name=l79 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3620 360 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 480 0 0 {name=MNDN0P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l81 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3580 480 0 0 {name=l82 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3620 510 0 0 {name=l83 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3620 480 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=MPDN0P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l85 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3580 600 0 0 {name=l86 sig_type=std_logic lab=down0b}
C {lab_pin.sym} 3620 630 0 0 {name=l87 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3620 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 720 0 0 {name=MNDN0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l89 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3580 720 0 0 {name=l90 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3620 750 0 0 {name=l91 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3620 720 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 840 0 0 {name=MPDN0N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 810 0 0 {name=l93 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3580 840 0 0 {name=l94 sig_type=std_logic lab=down0b}
C {lab_pin.sym} 3620 870 0 0 {name=l95 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3620 840 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 960 0 0 {name=MNMID0P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l97 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3580 960 0 0 {name=l98 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 3620 990 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3620 960 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1080 0 0 {name=MPMID0P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1050 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3580 1080 0 0 {name=l102 sig_type=std_logic lab=mid0b}
C {lab_pin.sym} 3620 1110 0 0 {name=l103 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 3620 1080 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1200 0 0 {name=MNMID0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l105 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3580 1200 0 0 {name=l106 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 3620 1230 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3620 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1320 0 0 {name=MPMID0N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 0 {name=l109 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3580 1320 0 0 {name=l110 sig_type=std_logic lab=mid0b}
C {lab_pin.sym} 3620 1350 0 0 {name=l111 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 3620 1320 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {DAC unit 1, gates for up, down and mid, 50 fF charges in well under 1 ns} 3680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=MNUP1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l113 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4480 0 0 0 {name=l114 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4520 30 0 0 {name=l115 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4520 0 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 120 0 0 {name=MPUP1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 90 0 0 {name=l117 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4480 120 0 0 {name=l118 sig_type=std_logic lab=up1b}
C {lab_pin.sym} 4520 150 0 0 {name=l119 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4520 120 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 240 0 0 {name=MNUP1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 210 0 0 {name=l121 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4480 240 0 0 {name=l122 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4520 270 0 0 {name=l123 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4520 240 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 360 0 0 {name=MPUP1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 330 0 0 {name=l125 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4480 360 0 0 {name=l126 sig_type=std_logic lab=up1b}
C {lab_pin.sym} 4520 390 0 0 {name=l127 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4520 360 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 480 0 0 {name=MNDN1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 450 0 0 {name=l129 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4480 480 0 0 {name=l130 sig_type=std_logic lab=down1}
C {lab_pin.sym} 4520 510 0 0 {name=l131 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4520 480 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 600 0 0 {name=MPDN1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l133 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4480 600 0 0 {name=l134 sig_type=std_logic lab=down1b}
C {lab_pin.sym} 4520 630 0 0 {name=l135 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4520 600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 720 0 0 {name=MNDN1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 690 0 0 {name=l137 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4480 720 0 0 {name=l138 sig_type=std_logic lab=down1}
C {lab_pin.sym} 4520 750 0 0 {name=l139 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4520 720 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 840 0 0 {name=MPDN1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 810 0 0 {name=l141 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4480 840 0 0 {name=l142 sig_type=std_logic lab=down1b}
C {lab_pin.sym} 4520 870 0 0 {name=l143 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4520 840 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 960 0 0 {name=MNMID1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 930 0 0 {name=l145 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4480 960 0 0 {name=l146 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4520 990 0 0 {name=l147 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4520 960 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 1080 0 0 {name=MPMID1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 1050 0 0 {name=l149 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4480 1080 0 0 {name=l150 sig_type=std_logic lab=mid1b}
C {lab_pin.sym} 4520 1110 0 0 {name=l151 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 4520 1080 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1200 0 0 {name=MNMID1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l153 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4480 1200 0 0 {name=l154 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4520 1230 0 0 {name=l155 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4520 1200 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 1320 0 0 {name=MPMID1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 1290 0 0 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4480 1320 0 0 {name=l158 sig_type=std_logic lab=mid1b}
C {lab_pin.sym} 4520 1350 0 0 {name=l159 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 4520 1320 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {DAC unit 2, gates for up, down and mid, 50 fF charges in well under 1 ns} 4580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 0 0 0 {name=MNUP2P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 0 {name=l161 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5380 0 0 0 {name=l162 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5420 30 0 0 {name=l163 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 5420 0 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 120 0 0 {name=MPUP2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 90 0 0 {name=l165 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 5380 120 0 0 {name=l166 sig_type=std_logic lab=up2b}
C {lab_pin.sym} 5420 150 0 0 {name=l167 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5420 120 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 240 0 0 {name=MNUP2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 210 0 0 {name=l169 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5380 240 0 0 {name=l170 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5420 270 0 0 {name=l171 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5420 240 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 360 0 0 {name=MPUP2N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 330 0 0 {name=l173 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5380 360 0 0 {name=l174 sig_type=std_logic lab=up2b}
C {lab_pin.sym} 5420 390 0 0 {name=l175 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5420 360 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 480 0 0 {name=MNDN2P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 450 0 0 {name=l177 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5380 480 0 0 {name=l178 sig_type=std_logic lab=down2}
C {lab_pin.sym} 5420 510 0 0 {name=l179 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5420 480 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 600 0 0 {name=MPDN2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 570 0 0 {name=l181 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5380 600 0 0 {name=l182 sig_type=std_logic lab=down2b}
C {lab_pin.sym} 5420 630 0 0 {name=l183 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5420 600 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 720 0 0 {name=MNDN2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 690 0 0 {name=l185 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5380 720 0 0 {name=l186 sig_type=std_logic lab=down2}
C {lab_pin.sym} 5420 750 0 0 {name=l187 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 5420 720 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 840 0 0 {name=MPDN2N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 810 0 0 {name=l189 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 5380 840 0 0 {name=l190 sig_type=std_logic lab=down2b}
C {lab_pin.sym} 5420 870 0 0 {name=l191 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5420 840 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 960 0 0 {name=MNMID2P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 930 0 0 {name=l193 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5380 960 0 0 {name=l194 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5420 990 0 0 {name=l195 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5420 960 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1080 0 0 {name=MPMID2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1050 0 0 {name=l197 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5380 1080 0 0 {name=l198 sig_type=std_logic lab=mid2b}
C {lab_pin.sym} 5420 1110 0 0 {name=l199 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 5420 1080 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 1200 0 0 {name=MNMID2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 0 {name=l201 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5380 1200 0 0 {name=l202 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5420 1230 0 0 {name=l203 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5420 1200 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1320 0 0 {name=MPMID2N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1290 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5380 1320 0 0 {name=l206 sig_type=std_logic lab=mid2b}
C {lab_pin.sym} 5420 1350 0 0 {name=l207 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 5420 1320 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {DAC unit 3, gates for up, down and mid, 50 fF charges in well under 1 ns} 5480 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=MNIUP0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 0 {name=l209 sig_type=std_logic lab=up0b}
C {lab_pin.sym} 6280 0 0 0 {name=l210 sig_type=std_logic lab=up0}
C {lab_pin.sym} 6320 30 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 0 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 120 0 0 {name=MPIUP0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 90 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 120 0 0 {name=l214 sig_type=std_logic lab=up0}
C {lab_pin.sym} 6320 150 0 0 {name=l215 sig_type=std_logic lab=up0b}
C {lab_pin.sym} 6320 120 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 240 0 0 {name=MNIDOWN0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 210 0 0 {name=l217 sig_type=std_logic lab=down0b}
C {lab_pin.sym} 6280 240 0 0 {name=l218 sig_type=std_logic lab=down0}
C {lab_pin.sym} 6320 270 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 240 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 360 0 0 {name=MPIDOWN0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 330 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 360 0 0 {name=l222 sig_type=std_logic lab=down0}
C {lab_pin.sym} 6320 390 0 0 {name=l223 sig_type=std_logic lab=down0b}
C {lab_pin.sym} 6320 360 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 480 0 0 {name=MNIMID0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 450 0 0 {name=l225 sig_type=std_logic lab=mid0b}
C {lab_pin.sym} 6280 480 0 0 {name=l226 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 6320 510 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 480 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 600 0 0 {name=MPIMID0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 570 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 600 0 0 {name=l230 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 6320 630 0 0 {name=l231 sig_type=std_logic lab=mid0b}
C {lab_pin.sym} 6320 600 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 720 0 0 {name=MNIUP1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 690 0 0 {name=l233 sig_type=std_logic lab=up1b}
C {lab_pin.sym} 6280 720 0 0 {name=l234 sig_type=std_logic lab=up1}
C {lab_pin.sym} 6320 750 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 720 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 840 0 0 {name=MPIUP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 810 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 840 0 0 {name=l238 sig_type=std_logic lab=up1}
C {lab_pin.sym} 6320 870 0 0 {name=l239 sig_type=std_logic lab=up1b}
C {lab_pin.sym} 6320 840 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 960 0 0 {name=MNIDOWN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 930 0 0 {name=l241 sig_type=std_logic lab=down1b}
C {lab_pin.sym} 6280 960 0 0 {name=l242 sig_type=std_logic lab=down1}
C {lab_pin.sym} 6320 990 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 960 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1080 0 0 {name=MPIDOWN1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1050 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 1080 0 0 {name=l246 sig_type=std_logic lab=down1}
C {lab_pin.sym} 6320 1110 0 0 {name=l247 sig_type=std_logic lab=down1b}
C {lab_pin.sym} 6320 1080 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1200 0 0 {name=MNIMID1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1170 0 0 {name=l249 sig_type=std_logic lab=mid1b}
C {lab_pin.sym} 6280 1200 0 0 {name=l250 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 6320 1230 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 1200 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1320 0 0 {name=MPIMID1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1290 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 1320 0 0 {name=l254 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 6320 1350 0 0 {name=l255 sig_type=std_logic lab=mid1b}
C {lab_pin.sym} 6320 1320 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1440 0 0 {name=MNIUP2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1410 0 0 {name=l257 sig_type=std_logic lab=up2b}
C {lab_pin.sym} 6280 1440 0 0 {name=l258 sig_type=std_logic lab=up2}
C {lab_pin.sym} 6320 1470 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 1440 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1560 0 0 {name=MPIUP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1530 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 1560 0 0 {name=l262 sig_type=std_logic lab=up2}
C {lab_pin.sym} 6320 1590 0 0 {name=l263 sig_type=std_logic lab=up2b}
C {lab_pin.sym} 6320 1560 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1680 0 0 {name=MNIDOWN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1650 0 0 {name=l265 sig_type=std_logic lab=down2b}
C {lab_pin.sym} 6280 1680 0 0 {name=l266 sig_type=std_logic lab=down2}
C {lab_pin.sym} 6320 1710 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 1680 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1800 0 0 {name=MPIDOWN2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1770 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 1800 0 0 {name=l270 sig_type=std_logic lab=down2}
C {lab_pin.sym} 6320 1830 0 0 {name=l271 sig_type=std_logic lab=down2b}
C {lab_pin.sym} 6320 1800 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1920 0 0 {name=MNIMID2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1890 0 0 {name=l273 sig_type=std_logic lab=mid2b}
C {lab_pin.sym} 6280 1920 0 0 {name=l274 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 6320 1950 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 1920 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2040 0 0 {name=MPIMID2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 2010 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 2040 0 0 {name=l278 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 6320 2070 0 0 {name=l279 sig_type=std_logic lab=mid2b}
C {lab_pin.sym} 6320 2040 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {complements of the DAC selects, one inverter each, 2/4 um so each holds its line against the wiring coupling to the other selects and the phases} 6380 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2460 0 0 {name=CCMP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2430 0 0 {name=l281 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 2490 0 0 {name=l282 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2580 0 0 {name=CCMN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2550 0 0 {name=l283 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 2610 0 0 {name=l284 sig_type=std_logic lab=outn}
T {SC CMFB, one unit from each output, about the gate load of the cmfb devices} 80 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2460 0 0 {name=MNREF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l285 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 880 2460 0 0 {name=l286 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 2490 0 0 {name=l287 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 920 2460 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2580 0 0 {name=MPREF L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2550 0 0 {name=l289 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 880 2580 0 0 {name=l290 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 920 2610 0 0 {name=l291 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 2580 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {cmfb refreshed to cmref in phi1 while the outputs sit at vcm} 980 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2460 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2430 0 0 {name=l293 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1800 2490 0 0 {name=l294 sig_type=std_logic lab=vss}
T {about 0.2 pF on cmref to take the refresh charge} 1880 2420 0 0 0.2 0.2 {}
