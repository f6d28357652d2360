v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=out1}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=out2}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=out3}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=out4}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=phi1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=phi1b}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=Mswitch1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=out1}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Mswitch2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l5 sig_type=std_logic lab=out2}
C {lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -570 0 0 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -600 0 0 {name=l8 sig_type=std_logic lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=Mswitch3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 sig_type=std_logic lab=out3}
C {lab_pin.sym} 580 -600 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -570 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=Mswitch4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l13 sig_type=std_logic lab=out4}
C {lab_pin.sym} 780 -600 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 -570 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 820 -600 0 0 {name=l16 sig_type=std_logic lab=bot}
T {unit switches 10/0.15: Ron 135 ohm at ss_hot against 150. Bulk on bot in a deep-nwell pwell, so gate-bulk stays below vtop instead of vin + vdd} 200 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=Minput L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -370 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=bot}
T {Minput 8 um: charges the cap bottom to vin early in phi1 to limit the bot dip} 150 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -480 0 0 {name=Cboost model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -510 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 -450 0 0 {name=l22 sig_type=std_logic lab=bot}
T {Cboost 25x25 um, about 1.3 pF: charged to vtop, not vdd, so it never holds the full supply. 25 um wins back the Ron that vtop costs} 380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mcharge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 -400 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -370 0 0 {name=l25 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 620 -400 0 0 {name=l26 sig_type=std_logic lab=top}
T {Mcharge 2 um: top to vtop in phi2, nwell on top so no junction opens above vtop} 580 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mtop L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 -400 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -370 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 -400 0 0 {name=l30 sig_type=std_logic lab=top}
T {Mtop 4 um: sets the gate rise time} 780 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mkeep L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 980 -400 0 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -370 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 -400 0 0 {name=l34 sig_type=std_logic lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=Mstart L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 -400 0 0 {name=l36 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 -370 0 0 {name=l37 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1220 -400 0 0 {name=l38 sig_type=std_logic lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=Mfollow L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l39 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1380 -400 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 -370 0 0 {name=l41 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1420 -400 0 0 {name=l42 sig_type=std_logic lab=bot}
T {pgate follows bot in phi1 so Mtop sees the cap voltage, not vin + vdd. Mstart 3 um on the clipped on: wins over Mkeep within 0.6 ns at ss_cold} 1000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mprotect L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 -200 0 0 {name=l44 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 -170 0 0 {name=l45 sig_type=std_logic lab=guard}
C {lab_pin.sym} 220 -200 0 0 {name=l46 sig_type=std_logic lab=guard}
T {Mprotect 4 um, gate at vtop: holds guard near vtop - Vt while gate is boosted, and keeps guard high while the gate discharges so hold rises late. Its pwell sits on guard in deep nwell} 150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mdischarge L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l47 sig_type=std_logic lab=guard}
C {lab_pin.sym} 180 -100 0 0 {name=l48 sig_type=std_logic lab=dis}
C {lab_pin.sym} 220 -70 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Mground L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l51 sig_type=std_logic lab=bot}
C {lab_pin.sym} 480 -100 0 0 {name=l52 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 -70 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Mdischarge 5 um on dis, which stops a threshold below vtop: gate off 0.73 ns after phi1 falls at ss_cold, as before. Mground 3 um on hold: bot stays at vss until the gate has risen, and falls slowly enough at phi1 fall not to kick on below vss} 450 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Marm L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l55 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 780 -100 0 0 {name=l56 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 820 -70 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 -100 0 0 {name=l58 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Mrelease L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1080 -100 0 0 {name=l60 sig_type=std_logic lab=guard}
C {lab_pin.sym} 1120 -70 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Marm 1 um, diode from phi1b with its pwell on hold: hold rises only to phi1b - Vt} 750 -200 0 0 0.2 0.2 {}
T {Mrelease 2 um: overpowers Marm, so hold stays low in phi1 and rises only once guard has fallen} 1050 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=Mclipon L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l63 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1380 -100 0 0 {name=l64 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1420 -70 0 0 {name=l65 sig_type=std_logic lab=on}
C {lab_pin.sym} 1420 -100 0 0 {name=l66 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=Mclipdis L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l67 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1680 -100 0 0 {name=l68 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1720 -70 0 0 {name=l69 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1720 -100 0 0 {name=l70 sig_type=std_logic lab=dis}
T {Clock clips 3 um, gate on vtop, pwell on the source: on and dis swing from vss to vtop - Vt, so no device of the cell hangs between a clock rail and the opposite rail} 1350 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=Rtop W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -370 0 0 {name=l72 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1980 -400 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 -200 0 0 {name=Rbleed W=0.35 L=290 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l74 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2000 -170 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -400 0 0 {name=Ctop model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 0 {name=l77 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2200 -370 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {vtop = vdd - 1.6 %: Rtop 5 k over Rbleed 300 k, 6 uA at tt. Rtop on an nwell at vdd. Ctop 20x20 um holds vtop within 8 mV when the gate boosts, and Rtop refills the cap top within phi2} 1950 -520 0 0 0.2 0.2 {}
