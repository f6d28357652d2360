v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=resp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=resn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=tapa}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=tapb}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=phi1}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=phi1b}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=phi1e}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=phi1eb}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=phi2}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=phi2b}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=vcm}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=ibias}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p16 lab=vss}
T {Cs 4.35 x 4.35 um, about 40 fF per side: large against the preamplifier input so that about half of the residue reaches it, small enough that 31 slices load each residue line with less than 620 fF} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -560 0 0 {name=CSP model=cap_mim_m3_1 W=4.35 L=4.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l1 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l2 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -560 0 0 {name=CSN model=cap_mim_m3_1 W=4.35 L=4.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -590 0 1 {name=l3 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 150 -530 0 1 {name=l4 sig_type=std_logic lab=botn}
T {tap switches in phi1, LVT transmission gates 1 um wide: the taps span 0.65 to 1.15 V, and a bottom plate must settle from a full-scale residue within phi1 at ss_cold} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MNTAPP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=tapa}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -400 0 0 {name=MPTAPP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l9 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l10 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 170 -430 0 1 {name=l11 sig_type=std_logic lab=tapa}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MNTAPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 0 {name=MPTAPN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l17 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l18 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l19 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {residue switches in phi2, LVT transmission gates 1 um wide. They stay closed through the decision and open only after phi2 falls, so their charge never reaches a decision} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MNRESP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l21 sig_type=std_logic lab=resp}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l23 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -240 0 0 {name=MPRESP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -210 0 1 {name=l25 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 130 -240 0 0 {name=l26 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l27 sig_type=std_logic lab=resp}
C {devices/lab_pin.sym} 170 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=MNRESN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l29 sig_type=std_logic lab=resn}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l30 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l31 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -240 0 0 {name=MPRESN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -210 0 1 {name=l33 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 430 -240 0 0 {name=l34 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l35 sig_type=std_logic lab=resn}
C {devices/lab_pin.sym} 470 -240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {top plates to vcm until phi1e falls, LVT NMOS 2 um wide for about 1.5 ns of settling at ss_cold. No PMOS beside it: a PMOS at vcm turns off late in the phi1e edge and lets the charge of the tap switches onto the top plates, which gave a tap-dependent offset} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MNTOPP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l37 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l38 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -80 0 0 {name=MNTOPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -110 0 1 {name=l41 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 130 -80 0 0 {name=l42 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
T {dummies on phi1eb, 1.2 um, source and drain on the top plate. They take back the charge of the top switches, so the top plates return to vcm in track without a common-mode kick into the ladder. Sized in the tap recovery deck at ss_hot} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MDTOPP L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l45 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} -20 80 0 0 {name=l46 sig_type=std_logic lab=phi1eb}
C {devices/lab_pin.sym} 20 110 0 1 {name=l47 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 80 0 0 {name=MDTOPN L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 50 0 1 {name=l49 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 130 80 0 0 {name=l50 sig_type=std_logic lab=phi1eb}
C {devices/lab_pin.sym} 170 110 0 1 {name=l51 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 170 80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {preamplifier pair 3/1 um nfet_01v8: about 3.1 mV pair sigma, and an input capacitance small enough that 31 branches stay under 620 fF on each residue line at ss_hot (4/1 um gave 660 fF). Separate instances for separate mismatch draws} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MINP L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l54 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 240 0 0 {name=MINN L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 210 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 240 0 0 {name=l58 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 170 270 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 170 240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail 1.25/0.5 um against the OTA's 10 uA ibias diode (2/0.5 um), 4.9 to 5.4 uA per slice. The outputs must have followed the residue, which settles with about 4.5 ns in amplify, when cmp2 rises. With a 0.75 um tail and 260 kOhm loads (8 to 10 ns) they still lagged it and moved the outer trip points outward by up to 14 mV at ss_hot} 0 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MTAIL L=0.5 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {loads: a 0.35 x 45 um res_high_po from the supply to a common node, then two 0.35 x 55 um segments to each output, all res_high_po. The common segment carries the whole tail current and sets most of the output common mode (1.27 V at tt, 1.05 V at ss_hot), while the differential load is the 110 um per side alone, for a gain of about 5 and an output time constant of 1.8 ns at tt and 2.1 ns at ss_hot} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=RLC W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 590 0 1 {name=l401 sig_type=std_logic lab=loadcm}
C {devices/lab_pin.sym} -20 560 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 560 0 0 {name=RLP1 W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 530 0 1 {name=l403 sig_type=std_logic lab=loadcm}
C {devices/lab_pin.sym} 150 590 0 1 {name=l404 sig_type=std_logic lab=loadp1}
C {devices/lab_pin.sym} 130 560 0 0 {name=l405 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=RLP2 W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 530 0 1 {name=l406 sig_type=std_logic lab=loadp1}
C {devices/lab_pin.sym} 300 590 0 1 {name=l407 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 560 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 560 0 0 {name=RLN1 W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 530 0 1 {name=l409 sig_type=std_logic lab=loadcm}
C {devices/lab_pin.sym} 450 590 0 1 {name=l410 sig_type=std_logic lab=loadn1}
C {devices/lab_pin.sym} 430 560 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 560 0 0 {name=RLN2 W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 530 0 1 {name=l412 sig_type=std_logic lab=loadn1}
C {devices/lab_pin.sym} 600 590 0 1 {name=l413 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 560 0 0 {name=l414 sig_type=std_logic lab=vss}
T {clamp bias: 0.52 to 0.69 uA from ibias (0.42/3.6 um against the 2/0.5 um diode) into a 0.42/0.15 um replica of the clamp. The replica current scales with the tail, because a saturated output pushes its load current through the clamp and must still sit below the supply by more than the reset lift} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MCSINK
L=3.6
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 1 {name=l301 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l302 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 750 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 720 0 0 {name=MCREP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 690 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 720 0 0 {name=l306 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 170 750 0 1 {name=l307 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 170 720 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {4/4 um gate, about 136 fF on the clamp bias: the clamps' gates couple the reset edge onto it, which lifted it 0.23 V without} 300 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MCDEC
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 880 0 0 {name=l310 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 20 910 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l312 sig_type=std_logic lab=vss}
T {output clamps 10/0.15 um, drain on vss: sink the latch's reset charge so that neither the reset nor the decision edge lifts an output beyond the supply. Always on, because cmp2 falls before phi1 rises at ss. A saturated output sits at the onset in amplify and draws its load current. Body on vdd, which keeps the gate-to-body capacitance off the output} 300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MCLP
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l313 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l314 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 1040 0 0 {name=MCLN
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 1010 0 1 {name=l317 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 130 1040 0 0 {name=l318 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1040 0 1 {name=l320 sig_type=std_logic lab=vdd}
