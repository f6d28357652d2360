v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -570 0 0 {name=p2 lab=phi1}
C {opin.sym} -400 -540 0 0 {name=p3 lab=phi1b}
C {opin.sym} -400 -510 0 0 {name=p4 lab=phi1e}
C {opin.sym} -400 -480 0 0 {name=p5 lab=phi1eb}
C {opin.sym} -400 -450 0 0 {name=p6 lab=phi2}
C {opin.sym} -400 -420 0 0 {name=p7 lab=phi2b}
C {opin.sym} -400 -390 0 0 {name=p8 lab=cmp1}
C {opin.sym} -400 -360 0 0 {name=p9 lab=cmp2}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
T {clock input and cmp2 driver: 8/16 um for 0.4 pF of flash clocks. cmp2_n is a NAND of clk_buf and clk_late_n, so cmp2 is a pulse from CLK rise to the end of the flash hold chain (1.9 ns at ff_cold, 3.7 ns at ss) and falls about 28 ns before phi1e. The pmos on cmp2_stack drives that node while clk_late_n is low} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mclkinp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mclkinn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=Mclkbufp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -300 0 0 {name=l10 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 180 -270 0 0 {name=l11 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 180 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=Mclkbufn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l13 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 140 -200 0 0 {name=l14 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 180 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=Mcmp2prep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -300 0 0 {name=l18 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 340 -270 0 0 {name=l19 sig_type=std_logic lab=cmp2_n}
C {lab_pin.sym} 340 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=Mcmp2pren L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l21 sig_type=std_logic lab=cmp2_n}
C {lab_pin.sym} 300 -200 0 0 {name=l22 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 340 -170 0 0 {name=l23 sig_type=std_logic lab=cmp2_stack}
C {lab_pin.sym} 340 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=Mcmp2drvp L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -300 0 0 {name=l26 sig_type=std_logic lab=cmp2_n}
C {lab_pin.sym} 500 -270 0 0 {name=l27 sig_type=std_logic lab=cmp2}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=Mcmp2drvn L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l29 sig_type=std_logic lab=cmp2}
C {lab_pin.sym} 460 -200 0 0 {name=l30 sig_type=std_logic lab=cmp2_n}
C {lab_pin.sym} 500 -170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {phi1e and phi1eb drivers 3/6 um for 0.1 pF. phi1eb leads phi1e by one small inverter} 640 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=Mtrackp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l34 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 660 -270 0 0 {name=l35 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 660 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=Mtrackn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l37 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 620 -200 0 0 {name=l38 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 660 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mphi1edrvp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l42 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 820 -270 0 0 {name=l43 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 820 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mphi1edrvn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l45 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 780 -200 0 0 {name=l46 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 820 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=Mphi1ebdrvp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -300 0 0 {name=l50 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 980 -270 0 0 {name=l51 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 980 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=Mphi1ebdrvn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l53 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 940 -200 0 0 {name=l54 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 980 -170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {lag pair: minimum-length inverters, each node on 2.5/2.5 um mos capacitors to vdd and vss, sets the phi1e to phi1 lead (0.23 ns ff_cold, 0.32 ns tt)} 1120 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -300 0 0 {name=Mlag1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -300 0 0 {name=l58 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1140 -270 0 0 {name=l59 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1140 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 0 {name=Mlag1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 0 {name=l61 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1100 -200 0 0 {name=l62 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1140 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=Mlag2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -300 0 0 {name=l66 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1300 -270 0 0 {name=l67 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1300 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=Mlag2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l69 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1260 -200 0 0 {name=l70 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1300 -170 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {phi1, phi1b, phi2, phi2b drivers 6/12 um for 0.3 pF each} 1440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=Mphi1prep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l74 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1460 -270 0 0 {name=l75 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1460 -300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=Mphi1pren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l77 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1420 -200 0 0 {name=l78 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1460 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mphi1drvp L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1620 -270 0 0 {name=l83 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1620 -300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mphi1drvn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l85 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1580 -200 0 0 {name=l86 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1620 -170 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -300 0 0 {name=Mphi1bprep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -300 0 0 {name=l90 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1780 -270 0 0 {name=l91 sig_type=std_logic lab=phi1b_p}
C {lab_pin.sym} 1780 -300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=Mphi1bpren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 0 {name=l93 sig_type=std_logic lab=phi1b_p}
C {lab_pin.sym} 1740 -200 0 0 {name=l94 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1780 -170 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -300 0 0 {name=Mphi1bdrvp L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -300 0 0 {name=l98 sig_type=std_logic lab=phi1b_p}
C {lab_pin.sym} 1940 -270 0 0 {name=l99 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1940 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=Mphi1bdrvn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 0 {name=l101 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1900 -200 0 0 {name=l102 sig_type=std_logic lab=phi1b_p}
C {lab_pin.sym} 1940 -170 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wait chain: 0.42/0.84 um inverters on 1.5/1.5 um mos capacitors, so phi2 rises 3.3 ns after cmp1 at ss_cold, above the 1.5 ns decision and decode} 2080 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -300 0 0 {name=Mwait1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -300 0 0 {name=l106 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2100 -270 0 0 {name=l107 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2100 -300 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -200 0 0 {name=Mwait1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l109 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2060 -200 0 0 {name=l110 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2100 -170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 0 {name=Mwait2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -330 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -300 0 0 {name=l114 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2260 -270 0 0 {name=l115 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2260 -300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -200 0 0 {name=Mwait2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 0 {name=l117 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2220 -200 0 0 {name=l118 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2260 -170 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=Mwait3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l122 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2420 -270 0 0 {name=l123 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2420 -300 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=Mwait3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l125 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2380 -200 0 0 {name=l126 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2420 -170 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -200 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -300 0 0 {name=Mwait4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -300 0 0 {name=l130 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2580 -270 0 0 {name=l131 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 2580 -300 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -200 0 0 {name=Mwait4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -230 0 0 {name=l133 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 2540 -200 0 0 {name=l134 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2580 -170 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -300 0 0 {name=Mampp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -330 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -300 0 0 {name=l138 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 2740 -270 0 0 {name=l139 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 2740 -300 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -200 0 0 {name=Mampn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -230 0 0 {name=l141 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 2700 -200 0 0 {name=l142 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 2740 -170 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -300 0 0 {name=Mampprep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -330 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -300 0 0 {name=l146 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 2900 -270 0 0 {name=l147 sig_type=std_logic lab=phi2_p}
C {lab_pin.sym} 2900 -300 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -200 0 0 {name=Mamppren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l149 sig_type=std_logic lab=phi2_p}
C {lab_pin.sym} 2860 -200 0 0 {name=l150 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 2900 -170 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -300 0 0 {name=Mphi2drvp L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -330 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -300 0 0 {name=l154 sig_type=std_logic lab=phi2_p}
C {lab_pin.sym} 3060 -270 0 0 {name=l155 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3060 -300 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -200 0 0 {name=Mphi2drvn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -230 0 0 {name=l157 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3020 -200 0 0 {name=l158 sig_type=std_logic lab=phi2_p}
C {lab_pin.sym} 3060 -170 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=Mphi2bprep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l162 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 3220 -270 0 0 {name=l163 sig_type=std_logic lab=phi2b_p}
C {lab_pin.sym} 3220 -300 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=Mphi2bpren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l165 sig_type=std_logic lab=phi2b_p}
C {lab_pin.sym} 3180 -200 0 0 {name=l166 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 3220 -170 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -200 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=Mphi2bdrvp L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -330 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 -300 0 0 {name=l170 sig_type=std_logic lab=phi2b_p}
C {lab_pin.sym} 3380 -270 0 0 {name=l171 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 3380 -300 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -200 0 0 {name=Mphi2bdrvn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -230 0 0 {name=l173 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 3340 -200 0 0 {name=l174 sig_type=std_logic lab=phi2b_p}
C {lab_pin.sym} 3380 -170 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {cmp1 driver 3/6 um for six comparator clocks, 0.1 pF} 3520 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -300 0 0 {name=Mcmp1prep L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 -330 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -300 0 0 {name=l178 sig_type=std_logic lab=eval}
C {lab_pin.sym} 3540 -270 0 0 {name=l179 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 3540 -300 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -200 0 0 {name=Mcmp1pren L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 -230 0 0 {name=l181 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 3500 -200 0 0 {name=l182 sig_type=std_logic lab=eval}
C {lab_pin.sym} 3540 -170 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 -200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -300 0 0 {name=Mcmp1drvp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 -300 0 0 {name=l186 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 3700 -270 0 0 {name=l187 sig_type=std_logic lab=cmp1}
C {lab_pin.sym} 3700 -300 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -200 0 0 {name=Mcmp1drvn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -230 0 0 {name=l189 sig_type=std_logic lab=cmp1}
C {lab_pin.sym} 3660 -200 0 0 {name=l190 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 3700 -170 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 -200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {phase gates: phi2 feeds back to the track gate and delayed phi1 to the amplify gate, so the phases cannot overlap at any corner. cmp1 waits for phi1e itself. Every node between series pmos has an nmos clear for each pmos above it, so the node is driven at all times; left floating, these nodes were pumped past vdd and held there for nanoseconds} 3840 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -400 0 0 {name=Mtrackgatepa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -430 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -400 0 0 {name=l194 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 3860 -370 0 0 {name=l195 sig_type=std_logic lab=trackgate_mid}
C {lab_pin.sym} 3860 -400 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -300 0 0 {name=Mtrackgatepb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -330 0 0 {name=l197 sig_type=std_logic lab=trackgate_mid}
C {lab_pin.sym} 3820 -300 0 0 {name=l198 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3860 -270 0 0 {name=l199 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 3860 -300 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -200 0 0 {name=Mtrackgatena L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -230 0 0 {name=l201 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 3820 -200 0 0 {name=l202 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 3860 -170 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -200 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -200 0 0 {name=Mtrackgatenb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l205 sig_type=std_logic lab=track_set}
C {lab_pin.sym} 3980 -200 0 0 {name=l206 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 4020 -170 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -200 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -400 0 0 {name=Mampgatepa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -430 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4140 -400 0 0 {name=l210 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 4180 -370 0 0 {name=l211 sig_type=std_logic lab=ampgate_mid}
C {lab_pin.sym} 4180 -400 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -300 0 0 {name=Mampgatepb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -330 0 0 {name=l213 sig_type=std_logic lab=ampgate_mid}
C {lab_pin.sym} 4140 -300 0 0 {name=l214 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 4180 -270 0 0 {name=l215 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 4180 -300 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -200 0 0 {name=Mampgatena L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -230 0 0 {name=l217 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 4140 -200 0 0 {name=l218 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 4180 -170 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -200 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -200 0 0 {name=Mampgatenb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 -230 0 0 {name=l221 sig_type=std_logic lab=amp_set}
C {lab_pin.sym} 4300 -200 0 0 {name=l222 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 4340 -170 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 -200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -400 0 0 {name=Mevalgatepa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -430 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 -400 0 0 {name=l226 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4500 -370 0 0 {name=l227 sig_type=std_logic lab=evalgate_mid}
C {lab_pin.sym} 4500 -400 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -300 0 0 {name=Mevalgatepb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -330 0 0 {name=l229 sig_type=std_logic lab=evalgate_mid}
C {lab_pin.sym} 4460 -300 0 0 {name=l230 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 4500 -270 0 0 {name=l231 sig_type=std_logic lab=evalgate_low}
C {lab_pin.sym} 4500 -300 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -200 0 0 {name=Mevalgatena L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -230 0 0 {name=l233 sig_type=std_logic lab=eval}
C {lab_pin.sym} 4460 -200 0 0 {name=l234 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4500 -170 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -200 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4640 -200 0 0 {name=Mevalgatenb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 -230 0 0 {name=l237 sig_type=std_logic lab=eval}
C {lab_pin.sym} 4620 -200 0 0 {name=l238 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 4660 -170 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 -200 0 0 {name=l240 sig_type=std_logic lab=vss}
T {flash hold chain: 0.42/0.84 um inverters on 2/2.5 um mos capacitors, so phi2 falls at least 1.8 ns after cmp2 rises at every corner and the residue is still amplified while the flash decides. The chain also ends the cmp2 pulse} 2080 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=Mhold1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 100 0 0 {name=l242 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2100 130 0 0 {name=l243 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2100 100 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=Mhold1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l245 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2060 200 0 0 {name=l246 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2100 230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=Mhold2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 70 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=l250 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2260 130 0 0 {name=l251 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2260 100 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=Mhold2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l253 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2220 200 0 0 {name=l254 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2260 230 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=Mhold3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l258 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2420 130 0 0 {name=l259 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2420 100 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mhold3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l261 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2380 200 0 0 {name=l262 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2420 230 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 100 0 0 {name=Mhold4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 70 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 100 0 0 {name=l266 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2580 130 0 0 {name=l267 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2580 100 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=Mhold4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 170 0 0 {name=l269 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2540 200 0 0 {name=l270 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2580 230 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=Mevalgatepc L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 0 {name=l273 sig_type=std_logic lab=evalgate_low}
C {lab_pin.sym} 4780 -300 0 0 {name=l274 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 4820 -270 0 0 {name=l275 sig_type=std_logic lab=eval}
C {lab_pin.sym} 4820 -300 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -200 0 0 {name=Mevalgatenc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l277 sig_type=std_logic lab=eval}
C {lab_pin.sym} 4780 -200 0 0 {name=l278 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 4820 -170 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -200 0 0 {name=l280 sig_type=std_logic lab=vss}
T {stage-1 reset: cmp1 also falls two gates after phi2 rises. The stage-1 comparators then reset early in amplify, so their kick on the taps has most of a period to die out before the flash samples the taps again. Their SR latches hold the bits} 4960 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -300 0 0 {name=Mresetwait1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -330 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 -300 0 0 {name=l282 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 4980 -270 0 0 {name=l283 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 4980 -300 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4960 -200 0 0 {name=Mresetwait1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -230 0 0 {name=l285 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 4940 -200 0 0 {name=l286 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 4980 -170 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -200 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5120 -300 0 0 {name=Mresetwait2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -330 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5100 -300 0 0 {name=l290 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 5140 -270 0 0 {name=l291 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 5140 -300 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5120 -200 0 0 {name=Mresetwait2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -230 0 0 {name=l293 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 5100 -200 0 0 {name=l294 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 5140 -170 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 -200 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=Mcap_lag_p L=2.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 400 0 0 {name=l402 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1140 430 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 400 0 0 {name=l404 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=Mcap_lag_n L=2.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 470 0 0 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 500 0 0 {name=l406 sig_type=std_logic lab=lag}
C {lab_pin.sym} 1140 530 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 500 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=Mcap_lag_n_p L=2.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l410 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1300 430 0 0 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 400 0 0 {name=l412 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 500 0 0 {name=Mcap_lag_n_n L=2.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 500 0 0 {name=l414 sig_type=std_logic lab=lag_n}
C {lab_pin.sym} 1300 530 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 500 0 0 {name=l416 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -800 0 0 {name=Mcap_wait1_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -830 0 0 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -800 0 0 {name=l418 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2100 -770 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -800 0 0 {name=l420 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -700 0 0 {name=Mcap_wait1_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 -700 0 0 {name=l422 sig_type=std_logic lab=wait1}
C {lab_pin.sym} 2100 -670 0 0 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -700 0 0 {name=l424 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -800 0 0 {name=Mcap_wait2_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -830 0 0 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -800 0 0 {name=l426 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2260 -770 0 0 {name=l427 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -800 0 0 {name=l428 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -700 0 0 {name=Mcap_wait2_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -730 0 0 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -700 0 0 {name=l430 sig_type=std_logic lab=wait2}
C {lab_pin.sym} 2260 -670 0 0 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -700 0 0 {name=l432 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=Mcap_wait3_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l434 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2420 -770 0 0 {name=l435 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -800 0 0 {name=l436 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=Mcap_wait3_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -700 0 0 {name=l438 sig_type=std_logic lab=wait3}
C {lab_pin.sym} 2420 -670 0 0 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -700 0 0 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -800 0 0 {name=Mcap_phi1_late_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -830 0 0 {name=l441 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -800 0 0 {name=l442 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 2580 -770 0 0 {name=l443 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -800 0 0 {name=l444 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -700 0 0 {name=Mcap_phi1_late_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -730 0 0 {name=l445 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -700 0 0 {name=l446 sig_type=std_logic lab=phi1_late}
C {lab_pin.sym} 2580 -670 0 0 {name=l447 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -700 0 0 {name=l448 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=Mcap_hold1_p L=2.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l449 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 400 0 0 {name=l450 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2100 430 0 0 {name=l451 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 400 0 0 {name=l452 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 500 0 0 {name=Mcap_hold1_n L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l453 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 500 0 0 {name=l454 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2100 530 0 0 {name=l455 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 500 0 0 {name=l456 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=Mcap_hold2_p L=2.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 370 0 0 {name=l457 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 400 0 0 {name=l458 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2260 430 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 400 0 0 {name=l460 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 500 0 0 {name=Mcap_hold2_n L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 470 0 0 {name=l461 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 500 0 0 {name=l462 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2260 530 0 0 {name=l463 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 500 0 0 {name=l464 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=Mcap_hold3_p L=2.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l465 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l466 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2420 430 0 0 {name=l467 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l468 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=Mcap_hold3_n L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l469 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l470 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2420 530 0 0 {name=l471 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l472 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 400 0 0 {name=Mcap_clk_late_p L=2.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 370 0 0 {name=l473 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 400 0 0 {name=l474 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2580 430 0 0 {name=l475 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l476 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 500 0 0 {name=Mcap_clk_late_n L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 470 0 0 {name=l477 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 500 0 0 {name=l478 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2580 530 0 0 {name=l479 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 500 0 0 {name=l480 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4960 400 0 0 {name=Mcap_reset_wait_n_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 370 0 0 {name=l481 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 400 0 0 {name=l482 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 4980 430 0 0 {name=l483 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 400 0 0 {name=l484 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4960 500 0 0 {name=Mcap_reset_wait_n_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 470 0 0 {name=l485 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4940 500 0 0 {name=l486 sig_type=std_logic lab=reset_wait_n}
C {lab_pin.sym} 4980 530 0 0 {name=l487 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 500 0 0 {name=l488 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5120 400 0 0 {name=Mcap_reset_wait_p L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 370 0 0 {name=l489 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5100 400 0 0 {name=l490 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 5140 430 0 0 {name=l491 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5140 400 0 0 {name=l492 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5120 500 0 0 {name=Mcap_reset_wait_n L=1.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 470 0 0 {name=l493 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5100 500 0 0 {name=l494 sig_type=std_logic lab=reset_wait}
C {lab_pin.sym} 5140 530 0 0 {name=l495 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 500 0 0 {name=l496 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mcmp2prepb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l497 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l498 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 340 30 0 0 {name=l499 sig_type=std_logic lab=cmp2_n}
C {lab_pin.sym} 340 0 0 0 {name=l500 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=Mcmp2prenb L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 0 {name=l501 sig_type=std_logic lab=cmp2_stack}
C {lab_pin.sym} 300 100 0 0 {name=l502 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 340 130 0 0 {name=l503 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 100 0 0 {name=l504 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=Mlateinvp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 70 0 0 {name=l505 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 100 0 0 {name=l506 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2740 130 0 0 {name=l507 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 2740 100 0 0 {name=l508 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=Mlateinvn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l509 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 2700 200 0 0 {name=l510 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 2740 230 0 0 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l512 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -600 0 0 {name=Mtrackgatenm L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 -630 0 0 {name=l513 sig_type=std_logic lab=trackgate_mid}
C {lab_pin.sym} 3820 -600 0 0 {name=l514 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 3860 -570 0 0 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -600 0 0 {name=l516 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -600 0 0 {name=Mampgatenm L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -630 0 0 {name=l517 sig_type=std_logic lab=ampgate_mid}
C {lab_pin.sym} 4140 -600 0 0 {name=l518 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 4180 -570 0 0 {name=l519 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -600 0 0 {name=l520 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -600 0 0 {name=Mevalgatenm L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -630 0 0 {name=l521 sig_type=std_logic lab=evalgate_mid}
C {lab_pin.sym} 4460 -600 0 0 {name=l522 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4500 -570 0 0 {name=l523 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -600 0 0 {name=l524 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4640 -600 0 0 {name=Mevalgatenl L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 -630 0 0 {name=l525 sig_type=std_logic lab=evalgate_low}
C {lab_pin.sym} 4620 -600 0 0 {name=l526 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 4660 -570 0 0 {name=l527 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 -600 0 0 {name=l528 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -600 0 0 {name=Mevalgatenk L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 0 {name=l529 sig_type=std_logic lab=evalgate_low}
C {lab_pin.sym} 4780 -600 0 0 {name=l530 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4820 -570 0 0 {name=l531 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -600 0 0 {name=l532 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mcmp2preps L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l533 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l534 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 500 30 0 0 {name=l535 sig_type=std_logic lab=cmp2_stack}
C {lab_pin.sym} 500 0 0 0 {name=l536 sig_type=std_logic lab=vdd}
T {delay stages are minimum-length inverters on mos capacitors. Long-channel stages overshot the rails by up to 0.36 V at ff_cold, because the channel charge of the device turning off couples straight into its output} 2080 -960 0 0 0.2 0.2 {}
