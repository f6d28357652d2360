v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=t0}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=t1}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=t2}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=t3}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=t5}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=phi2}
C {opin.sym} -400 -390 0 0 {name=p8 lab=up0}
C {opin.sym} -400 -360 0 0 {name=p9 lab=up1}
C {opin.sym} -400 -330 0 0 {name=p10 lab=up2}
C {opin.sym} -400 -300 0 0 {name=p11 lab=down0}
C {opin.sym} -400 -270 0 0 {name=p12 lab=down1}
C {opin.sym} -400 -240 0 0 {name=p13 lab=down2}
C {opin.sym} -400 -210 0 0 {name=p14 lab=mid0}
C {opin.sym} -400 -180 0 0 {name=p15 lab=mid1}
C {opin.sym} -400 -150 0 0 {name=p16 lab=mid2}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p18 lab=vss}
T {input inverters: threshold pulled low (Wn 2, Wp 0.42) so a t stuck near vdd/2 reads as a firm 1 in every gate} 0 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Msense0p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Msense0n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=Mrestore0p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -300 0 0 {name=l10 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 180 -270 0 0 {name=l11 sig_type=std_logic lab=t0_buf}
C {lab_pin.sym} 180 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=Mrestore0n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l13 sig_type=std_logic lab=t0_buf}
C {lab_pin.sym} 140 -200 0 0 {name=l14 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 180 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=Msense1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -300 0 0 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 -270 0 0 {name=l19 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 340 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=Msense1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l21 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 300 -200 0 0 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 -170 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=Mrestore1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -300 0 0 {name=l26 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 500 -270 0 0 {name=l27 sig_type=std_logic lab=t1_buf}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=Mrestore1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l29 sig_type=std_logic lab=t1_buf}
C {lab_pin.sym} 460 -200 0 0 {name=l30 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 500 -170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=Msense2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l34 sig_type=std_logic lab=t2}
C {lab_pin.sym} 660 -270 0 0 {name=l35 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 660 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=Msense2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l37 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 620 -200 0 0 {name=l38 sig_type=std_logic lab=t2}
C {lab_pin.sym} 660 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mrestore2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l42 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 820 -270 0 0 {name=l43 sig_type=std_logic lab=t2_buf}
C {lab_pin.sym} 820 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mrestore2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l45 sig_type=std_logic lab=t2_buf}
C {lab_pin.sym} 780 -200 0 0 {name=l46 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 820 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=Msense3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -300 0 0 {name=l50 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 -270 0 0 {name=l51 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 980 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=Msense3n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l53 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 940 -200 0 0 {name=l54 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 -170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -300 0 0 {name=Mrestore3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -300 0 0 {name=l58 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 1140 -270 0 0 {name=l59 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 1140 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 0 {name=Mrestore3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 0 {name=l61 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 1100 -200 0 0 {name=l62 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 1140 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=Msense4p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -300 0 0 {name=l66 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 -270 0 0 {name=l67 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 1300 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=Msense4n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l69 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 1260 -200 0 0 {name=l70 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 -170 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=Mrestore4p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l74 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 1460 -270 0 0 {name=l75 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 1460 -300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=Mrestore4n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l77 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 1420 -200 0 0 {name=l78 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 1460 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Msense5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1620 -270 0 0 {name=l83 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 1620 -300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Msense5n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l85 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 1580 -200 0 0 {name=l86 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1620 -170 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -300 0 0 {name=Mrestore5p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -300 0 0 {name=l90 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 1780 -270 0 0 {name=l91 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 1780 -300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=Mrestore5n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 0 {name=l93 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 1740 -200 0 0 {name=l94 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 1780 -170 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -300 0 0 {name=Menablep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -300 0 0 {name=l98 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1940 -270 0 0 {name=l99 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1940 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=Menablen L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 0 {name=l101 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1900 -200 0 0 {name=l102 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1940 -170 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {output gates drive about 30 fF of reference-switch gate each; series pmos at 2x to 3x} 2080 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -500 0 0 {name=Mup0p1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -530 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -500 0 0 {name=l106 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2100 -470 0 0 {name=l107 sig_type=std_logic lab=up0_stack1}
C {lab_pin.sym} 2100 -500 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=Mup0n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l109 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2060 -100 0 0 {name=l110 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2100 -70 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -400 0 0 {name=Mup0p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l113 sig_type=std_logic lab=up0_stack1}
C {lab_pin.sym} 2060 -400 0 0 {name=l114 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 2100 -370 0 0 {name=l115 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2100 -400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -100 0 0 {name=Mup0n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -130 0 0 {name=l117 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2220 -100 0 0 {name=l118 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} 2260 -70 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -100 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=Mdown0p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l122 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2420 -470 0 0 {name=l123 sig_type=std_logic lab=down0_stack1}
C {lab_pin.sym} 2420 -500 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=Mdown0n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l125 sig_type=std_logic lab=down0}
C {lab_pin.sym} 2380 -100 0 0 {name=l126 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2420 -70 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=Mdown0p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l129 sig_type=std_logic lab=down0_stack1}
C {lab_pin.sym} 2380 -400 0 0 {name=l130 sig_type=std_logic lab=t2_buf}
C {lab_pin.sym} 2420 -370 0 0 {name=l131 sig_type=std_logic lab=down0_stack2}
C {lab_pin.sym} 2420 -400 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -100 0 0 {name=Mdown0n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -130 0 0 {name=l133 sig_type=std_logic lab=down0}
C {lab_pin.sym} 2540 -100 0 0 {name=l134 sig_type=std_logic lab=t2_buf}
C {lab_pin.sym} 2580 -70 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -100 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=Mdown0p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l137 sig_type=std_logic lab=down0_stack2}
C {lab_pin.sym} 2380 -300 0 0 {name=l138 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 2420 -270 0 0 {name=l139 sig_type=std_logic lab=down0}
C {lab_pin.sym} 2420 -300 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -100 0 0 {name=Mdown0n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l141 sig_type=std_logic lab=down0}
C {lab_pin.sym} 2700 -100 0 0 {name=l142 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 2740 -70 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -100 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -500 0 0 {name=Mmid0p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -530 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -500 0 0 {name=l146 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2900 -470 0 0 {name=l147 sig_type=std_logic lab=mid0_stack1}
C {lab_pin.sym} 2900 -500 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -100 0 0 {name=Mmid0n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -130 0 0 {name=l149 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 2860 -100 0 0 {name=l150 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2900 -70 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -100 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -400 0 0 {name=Mmid0p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -430 0 0 {name=l153 sig_type=std_logic lab=mid0_stack1}
C {lab_pin.sym} 2860 -400 0 0 {name=l154 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 2900 -370 0 0 {name=l155 sig_type=std_logic lab=mid0_stack2}
C {lab_pin.sym} 2900 -400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -100 0 0 {name=Mmid0n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -130 0 0 {name=l157 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 3020 -100 0 0 {name=l158 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 3060 -70 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -100 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -300 0 0 {name=Mmid0p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -330 0 0 {name=l161 sig_type=std_logic lab=mid0_stack2}
C {lab_pin.sym} 2860 -300 0 0 {name=l162 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 2900 -270 0 0 {name=l163 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 2900 -300 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=Mmid0n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l165 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 3180 -100 0 0 {name=l166 sig_type=std_logic lab=t3_buf}
C {lab_pin.sym} 3220 -70 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -100 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -500 0 0 {name=Mup1p1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -530 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 -500 0 0 {name=l170 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3380 -470 0 0 {name=l171 sig_type=std_logic lab=up1_stack1}
C {lab_pin.sym} 3380 -500 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -100 0 0 {name=Mup1n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -130 0 0 {name=l173 sig_type=std_logic lab=up1}
C {lab_pin.sym} 3340 -100 0 0 {name=l174 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3380 -70 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -100 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -400 0 0 {name=Mup1p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -430 0 0 {name=l177 sig_type=std_logic lab=up1_stack1}
C {lab_pin.sym} 3340 -400 0 0 {name=l178 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 3380 -370 0 0 {name=l179 sig_type=std_logic lab=up1}
C {lab_pin.sym} 3380 -400 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -100 0 0 {name=Mup1n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 -130 0 0 {name=l181 sig_type=std_logic lab=up1}
C {lab_pin.sym} 3500 -100 0 0 {name=l182 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} 3540 -70 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 -100 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -500 0 0 {name=Mdown1p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -530 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 -500 0 0 {name=l186 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3700 -470 0 0 {name=l187 sig_type=std_logic lab=down1_stack1}
C {lab_pin.sym} 3700 -500 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -100 0 0 {name=Mdown1n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -130 0 0 {name=l189 sig_type=std_logic lab=down1}
C {lab_pin.sym} 3660 -100 0 0 {name=l190 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3700 -70 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 -100 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -400 0 0 {name=Mdown1p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -430 0 0 {name=l193 sig_type=std_logic lab=down1_stack1}
C {lab_pin.sym} 3660 -400 0 0 {name=l194 sig_type=std_logic lab=t1_buf}
C {lab_pin.sym} 3700 -370 0 0 {name=l195 sig_type=std_logic lab=down1_stack2}
C {lab_pin.sym} 3700 -400 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -100 0 0 {name=Mdown1n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -130 0 0 {name=l197 sig_type=std_logic lab=down1}
C {lab_pin.sym} 3820 -100 0 0 {name=l198 sig_type=std_logic lab=t1_buf}
C {lab_pin.sym} 3860 -70 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -100 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -300 0 0 {name=Mdown1p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 0 {name=l201 sig_type=std_logic lab=down1_stack2}
C {lab_pin.sym} 3660 -300 0 0 {name=l202 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 3700 -270 0 0 {name=l203 sig_type=std_logic lab=down1}
C {lab_pin.sym} 3700 -300 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=Mdown1n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 0 {name=l205 sig_type=std_logic lab=down1}
C {lab_pin.sym} 3980 -100 0 0 {name=l206 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 4020 -70 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -100 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -500 0 0 {name=Mmid1p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -530 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4140 -500 0 0 {name=l210 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4180 -470 0 0 {name=l211 sig_type=std_logic lab=mid1_stack1}
C {lab_pin.sym} 4180 -500 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -100 0 0 {name=Mmid1n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -130 0 0 {name=l213 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4140 -100 0 0 {name=l214 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4180 -70 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -100 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -400 0 0 {name=Mmid1p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -430 0 0 {name=l217 sig_type=std_logic lab=mid1_stack1}
C {lab_pin.sym} 4140 -400 0 0 {name=l218 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 4180 -370 0 0 {name=l219 sig_type=std_logic lab=mid1_stack2}
C {lab_pin.sym} 4180 -400 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -100 0 0 {name=Mmid1n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 -130 0 0 {name=l221 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4300 -100 0 0 {name=l222 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 4340 -70 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 -100 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -300 0 0 {name=Mmid1p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -330 0 0 {name=l225 sig_type=std_logic lab=mid1_stack2}
C {lab_pin.sym} 4140 -300 0 0 {name=l226 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 4180 -270 0 0 {name=l227 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4180 -300 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -100 0 0 {name=Mmid1n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -130 0 0 {name=l229 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 4460 -100 0 0 {name=l230 sig_type=std_logic lab=t4_buf}
C {lab_pin.sym} 4500 -70 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -100 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4640 -500 0 0 {name=Mup2p1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 -530 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -500 0 0 {name=l234 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4660 -470 0 0 {name=l235 sig_type=std_logic lab=up2_stack1}
C {lab_pin.sym} 4660 -500 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4640 -100 0 0 {name=Mup2n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 -130 0 0 {name=l237 sig_type=std_logic lab=up2}
C {lab_pin.sym} 4620 -100 0 0 {name=l238 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4660 -70 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 -100 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4640 -400 0 0 {name=Mup2p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 -430 0 0 {name=l241 sig_type=std_logic lab=up2_stack1}
C {lab_pin.sym} 4620 -400 0 0 {name=l242 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 4660 -370 0 0 {name=l243 sig_type=std_logic lab=up2}
C {lab_pin.sym} 4660 -400 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=Mup2n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 0 {name=l245 sig_type=std_logic lab=up2}
C {lab_pin.sym} 4780 -100 0 0 {name=l246 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} 4820 -70 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -100 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -500 0 0 {name=Mdown2p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -530 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 -500 0 0 {name=l250 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4980 -470 0 0 {name=l251 sig_type=std_logic lab=down2_stack1}
C {lab_pin.sym} 4980 -500 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4960 -100 0 0 {name=Mdown2n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -130 0 0 {name=l253 sig_type=std_logic lab=down2}
C {lab_pin.sym} 4940 -100 0 0 {name=l254 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4980 -70 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -100 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -400 0 0 {name=Mdown2p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -430 0 0 {name=l257 sig_type=std_logic lab=down2_stack1}
C {lab_pin.sym} 4940 -400 0 0 {name=l258 sig_type=std_logic lab=t0_buf}
C {lab_pin.sym} 4980 -370 0 0 {name=l259 sig_type=std_logic lab=down2_stack2}
C {lab_pin.sym} 4980 -400 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5120 -100 0 0 {name=Mdown2n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -130 0 0 {name=l261 sig_type=std_logic lab=down2}
C {lab_pin.sym} 5100 -100 0 0 {name=l262 sig_type=std_logic lab=t0_buf}
C {lab_pin.sym} 5140 -70 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 -100 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -300 0 0 {name=Mdown2p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -330 0 0 {name=l265 sig_type=std_logic lab=down2_stack2}
C {lab_pin.sym} 4940 -300 0 0 {name=l266 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 4980 -270 0 0 {name=l267 sig_type=std_logic lab=down2}
C {lab_pin.sym} 4980 -300 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -100 0 0 {name=Mdown2n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -130 0 0 {name=l269 sig_type=std_logic lab=down2}
C {lab_pin.sym} 5260 -100 0 0 {name=l270 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 5300 -70 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5300 -100 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5440 -500 0 0 {name=Mmid2p1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 -530 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -500 0 0 {name=l274 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 5460 -470 0 0 {name=l275 sig_type=std_logic lab=mid2_stack1}
C {lab_pin.sym} 5460 -500 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5440 -100 0 0 {name=Mmid2n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 -130 0 0 {name=l277 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5420 -100 0 0 {name=l278 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 5460 -70 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5460 -100 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5440 -400 0 0 {name=Mmid2p2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 -430 0 0 {name=l281 sig_type=std_logic lab=mid2_stack1}
C {lab_pin.sym} 5420 -400 0 0 {name=l282 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 5460 -370 0 0 {name=l283 sig_type=std_logic lab=mid2_stack2}
C {lab_pin.sym} 5460 -400 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -100 0 0 {name=Mmid2n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -130 0 0 {name=l285 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5580 -100 0 0 {name=l286 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 5620 -70 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 -100 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5440 -300 0 0 {name=Mmid2p3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 -330 0 0 {name=l289 sig_type=std_logic lab=mid2_stack2}
C {lab_pin.sym} 5420 -300 0 0 {name=l290 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 5460 -270 0 0 {name=l291 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5460 -300 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5760 -100 0 0 {name=Mmid2n3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 -130 0 0 {name=l293 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 5740 -100 0 0 {name=l294 sig_type=std_logic lab=t5_buf}
C {lab_pin.sym} 5780 -70 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 -100 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=Mup0c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l401 sig_type=std_logic lab=up0_stack1}
C {lab_pin.sym} 2060 100 0 0 {name=l402 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2100 130 0 0 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 100 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mdown0c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l405 sig_type=std_logic lab=down0_stack1}
C {lab_pin.sym} 2380 100 0 0 {name=l406 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2420 130 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mdown0c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l409 sig_type=std_logic lab=down0_stack2}
C {lab_pin.sym} 2380 200 0 0 {name=l410 sig_type=std_logic lab=t2_buf}
C {lab_pin.sym} 2420 230 0 0 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 100 0 0 {name=Mmid0c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 70 0 0 {name=l413 sig_type=std_logic lab=mid0_stack1}
C {lab_pin.sym} 2860 100 0 0 {name=l414 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2900 130 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 100 0 0 {name=l416 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 200 0 0 {name=Mmid0c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l417 sig_type=std_logic lab=mid0_stack2}
C {lab_pin.sym} 2860 200 0 0 {name=l418 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} 2900 230 0 0 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 200 0 0 {name=l420 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=Mdown0c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 170 0 0 {name=l421 sig_type=std_logic lab=down0_stack2}
C {lab_pin.sym} 2540 200 0 0 {name=l422 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2580 230 0 0 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l424 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 200 0 0 {name=Mmid0c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 170 0 0 {name=l425 sig_type=std_logic lab=mid0_stack2}
C {lab_pin.sym} 3020 200 0 0 {name=l426 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3060 230 0 0 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 200 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 100 0 0 {name=Mup1c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 70 0 0 {name=l429 sig_type=std_logic lab=up1_stack1}
C {lab_pin.sym} 3340 100 0 0 {name=l430 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3380 130 0 0 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 100 0 0 {name=l432 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 100 0 0 {name=Mdown1c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 70 0 0 {name=l433 sig_type=std_logic lab=down1_stack1}
C {lab_pin.sym} 3660 100 0 0 {name=l434 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3700 130 0 0 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 100 0 0 {name=l436 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=Mdown1c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 170 0 0 {name=l437 sig_type=std_logic lab=down1_stack2}
C {lab_pin.sym} 3660 200 0 0 {name=l438 sig_type=std_logic lab=t1_buf}
C {lab_pin.sym} 3700 230 0 0 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 200 0 0 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4160 100 0 0 {name=Mmid1c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 70 0 0 {name=l441 sig_type=std_logic lab=mid1_stack1}
C {lab_pin.sym} 4140 100 0 0 {name=l442 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4180 130 0 0 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 100 0 0 {name=l444 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4160 200 0 0 {name=Mmid1c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 170 0 0 {name=l445 sig_type=std_logic lab=mid1_stack2}
C {lab_pin.sym} 4140 200 0 0 {name=l446 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} 4180 230 0 0 {name=l447 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 200 0 0 {name=l448 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 200 0 0 {name=Mdown1c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 170 0 0 {name=l449 sig_type=std_logic lab=down1_stack2}
C {lab_pin.sym} 3820 200 0 0 {name=l450 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3860 230 0 0 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 200 0 0 {name=l452 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4320 200 0 0 {name=Mmid1c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 170 0 0 {name=l453 sig_type=std_logic lab=mid1_stack2}
C {lab_pin.sym} 4300 200 0 0 {name=l454 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4340 230 0 0 {name=l455 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 200 0 0 {name=l456 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4640 100 0 0 {name=Mup2c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 70 0 0 {name=l457 sig_type=std_logic lab=up2_stack1}
C {lab_pin.sym} 4620 100 0 0 {name=l458 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4660 130 0 0 {name=l459 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 100 0 0 {name=l460 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4960 100 0 0 {name=Mdown2c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 70 0 0 {name=l461 sig_type=std_logic lab=down2_stack1}
C {lab_pin.sym} 4940 100 0 0 {name=l462 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 4980 130 0 0 {name=l463 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 100 0 0 {name=l464 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4960 200 0 0 {name=Mdown2c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 170 0 0 {name=l465 sig_type=std_logic lab=down2_stack2}
C {lab_pin.sym} 4940 200 0 0 {name=l466 sig_type=std_logic lab=t0_buf}
C {lab_pin.sym} 4980 230 0 0 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 200 0 0 {name=l468 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5440 100 0 0 {name=Mmid2c1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 70 0 0 {name=l469 sig_type=std_logic lab=mid2_stack1}
C {lab_pin.sym} 5420 100 0 0 {name=l470 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 5460 130 0 0 {name=l471 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5460 100 0 0 {name=l472 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5440 200 0 0 {name=Mmid2c2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 170 0 0 {name=l473 sig_type=std_logic lab=mid2_stack2}
C {lab_pin.sym} 5420 200 0 0 {name=l474 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} 5460 230 0 0 {name=l475 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5460 200 0 0 {name=l476 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5120 200 0 0 {name=Mdown2c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 170 0 0 {name=l477 sig_type=std_logic lab=down2_stack2}
C {lab_pin.sym} 5100 200 0 0 {name=l478 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 5140 230 0 0 {name=l479 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 200 0 0 {name=l480 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=Mmid2c3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 170 0 0 {name=l481 sig_type=std_logic lab=mid2_stack2}
C {lab_pin.sym} 5580 200 0 0 {name=l482 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 5620 230 0 0 {name=l483 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 200 0 0 {name=l484 sig_type=std_logic lab=vss}
T {stack clears: one nmos on every node between series pmos, gated by every pmos above it, so each node is a NOR of those gates and is driven low whenever the path to vdd is off. Left floating, these nodes were pumped 0.2 to 0.28 V above vdd when phi2 fell and held there for the rest of the period (2.15 V held at ff_cold)} 2080 40 0 0 0.2 0.2 {}
