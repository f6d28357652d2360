v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -380 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 -340 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MRSTP
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l12 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -900 0 0 {name=MRSTN
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -930 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -900 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 170 -870 0 1 {name=l16 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 170 -900 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {reset 1.26 um: still on while the tails switch on, so it takes back the charge that the forming input channels push onto fn/fp (0.42 um let fn reach 2.25 V at ff_cold)} 350 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MINP
L=0.5
W=7.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l18 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l20 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -750 0 0 {name=MREFN
L=0.5
W=7.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -780 0 1 {name=l22 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 130 -750 0 0 {name=l23 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 170 -720 0 1 {name=l24 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 170 -750 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -750 0 0 {name=MINN
L=0.5
W=7.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -780 0 1 {name=l26 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 280 -750 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -720 0 1 {name=l28 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -750 0 0 {name=MREFP
L=0.5
W=7.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -780 0 1 {name=l30 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 430 -750 0 0 {name=l31 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 470 -720 0 1 {name=l32 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 470 -750 0 1 {name=l33 sig_type=std_logic lab=vss}
T {input pairs 7.2/0.5 um: 3.6 um2 each, for a stage-1 offset sigma of about 5.5 mV in the comparator_stage1 bench against the 8 mV row, where 2.4/0.5 um read 10.2 mV. Width rather than length, because the drain share of the channel they form at the clock edge lifts fn/fp (0.95 um took fn to 2.27 V at ff_cold). Separate instances for separate mismatch draws} 650 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MTAILA
L=0.5
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l34 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -600 0 0 {name=MTAILB
L=0.5
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -630 0 1 {name=l38 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l39 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 170 -570 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l41 sig_type=std_logic lab=vss}
T {split tails, 1.5/0.5 um: current-limited so the tail stays near 0.3 V, which cuts kickback and raises first-stage gain, and 1.5 rather than 1.2 um for the 7.2 um input pairs on fn/fp: with 1.2 um the stage-1 decision took 0.812 ns at ss_cold against 0.779 ns, and the flash device peak rose from 2.226 to 2.244 V at ff_cold (both with 3.6 um dummies on the fast clkd inverter). Each pair gets its own tail so the low-common-mode pair is not starved} 350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MTOP
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l43 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l44 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {latch tail 8 um: regeneration speed at ss_cold} 200 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MLP1
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l46 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l47 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l48 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -300 0 0 {name=MLP2
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -330 0 1 {name=l50 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l51 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l52 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MLN1
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l54 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l55 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=MLN2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l58 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l59 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l61 sig_type=std_logic lab=vss}
T {latch: 3 um PMOS and 2 um NMOS at minimum length for regeneration} 650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MIP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l62 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l63 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -150 0 0 {name=MIN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l66 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l67 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l69 sig_type=std_logic lab=vss}
T {fn/fp drivers 2 um: reset latp/latn and hand the first-stage difference to the latch} 350 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l71 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l72 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MCKN
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l74 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 130 0 0 0 {name=l75 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 170 30 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 0 0 1 {name=l77 sig_type=std_logic lab=vss}
T {clkb inverter 3/1.5 um: drives the 8 um latch tail} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MIVP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l202 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l203 sig_type=std_logic lab=latpb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=MIVN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 120 0 1 {name=l205 sig_type=std_logic lab=latpb}
C {devices/lab_pin.sym} 130 150 0 0 {name=l206 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 170 180 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 150 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MIVP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 150 0 0 {name=l210 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 320 180 0 1 {name=l211 sig_type=std_logic lab=latnb}
C {devices/lab_pin.sym} 320 150 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=MIVN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 120 0 1 {name=l213 sig_type=std_logic lab=latnb}
C {devices/lab_pin.sym} 430 150 0 0 {name=l214 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 470 180 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 150 0 1 {name=l216 sig_type=std_logic lab=vss}
T {set drivers 0.42/0.42 um: latp and latn go high at the decision, and each set device needs a low gate, so each gets an inverter. The weak pmos slows the rising edge at the reset, so it kicks the output less} 650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MSETP
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l218 sig_type=std_logic lab=latpb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l219 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MRSTOP
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 270 0 1 {name=l221 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 300 0 0 {name=l222 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 170 330 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 300 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MSETN
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l226 sig_type=std_logic lab=latnb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l227 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 300 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MRSTON
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 270 0 1 {name=l229 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 430 300 0 0 {name=l230 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 470 330 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 300 0 1 {name=l232 sig_type=std_logic lab=vss}
T {output latch, set and reset 1.68/0.84 um straight to the rails: no series device, so no stack node floats above the supply between decisions (the NOR latch's stack reached 2.2 V at ff_cold)} 650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MKP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l234 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 480 0 1 {name=l235 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 450 0 0 {name=MKN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 420 0 1 {name=l237 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 450 0 0 {name=l238 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 170 480 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 450 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MKP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 420 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 450 0 0 {name=l242 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 480 0 1 {name=l243 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 450 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 450 0 0 {name=MKN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 420 0 1 {name=l245 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 430 450 0 0 {name=l246 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 480 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 450 0 1 {name=l248 sig_type=std_logic lab=vss}
T {keeper 0.42/0.15 um: holds the decision through the reset against the set drivers' edge, which kicked the output 46 mV past the supply at ff_cold and held it there behind a 0.42/0.5 um keeper, weak enough that the set and reset devices overturn it at once} 650 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDINP
L=0.5
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l600 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l601 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l602 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l603 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 600 0 0 {name=MDREFN
L=0.5
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 570 0 1 {name=l604 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 130 600 0 0 {name=l605 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 170 630 0 1 {name=l606 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 170 600 0 1 {name=l607 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MDINN
L=0.5
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l608 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l609 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 630 0 1 {name=l610 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l611 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MDREFP
L=0.5
W=1.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 570 0 1 {name=l612 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 430 600 0 0 {name=l613 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 470 630 0 1 {name=l614 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 470 600 0 1 {name=l615 sig_type=std_logic lab=vss}
T {kick dummies 1.8/0.5 um, a quarter of an input device, source and drain on clkd: as the tails turn on, each input device draws channel charge from its gate. Without dummies (4.8/0.5 um inputs) the preamplifier outputs in the flash fell 0.26 V at the edge and the flash slice took 0.89 ns to decide at ss_hot against 0.85 ns. Each dummy's channel leaves as clkd rises and gives part of that charge back to the same gate. Larger dummies decide sooner, but while clkd is low they load the preamplifier outputs, which then follow the residue later: the model read 39.76 dB at ss_hot with 3.6 um, 40.14 dB with 2.4 um and 40.42 dB with 1.8 um} 650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MCKDP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 1 {name=l616 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l617 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l618 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l619 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 750 0 0 {name=MCKDN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 720 0 1 {name=l620 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 130 750 0 0 {name=l621 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 170 780 0 1 {name=l622 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 750 0 1 {name=l623 sig_type=std_logic lab=vss}
T {clkd inverter 0.42/0.15 um each, from clkb: slow on purpose, so that the dummies give their charge back after a first stage with a large input has resolved. From a 2/1 um inverter the charge came while fp still floated at the supply and lifted it to 2.23 V at ff_cold (0.84/0.42 um: 2.17 V, 0.42/0.42 um: 2.15 V, all with 3.6 um dummies; 2.14 V with the kept 1.8 um ones). The clock lines carry only its two gates} 350 730 0 0 0.2 0.2 {}
