v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one inverter for the complement, two for the true gate, so that both edges of a transmission gate land together} 0 -180 0 0 0.3 0.3 {}
T {complement inverter 0.54/1.6 and input inverter 0.84/1.68 keep g and gb within 16 ps of each other at tt, ss_cold and ff_hot as drawn, each line loaded by both strings' switch gates and 20 fF of wire (bench switch). The input inverter at 0.42/0.84 left 61 ps at ss_cold once drawn: about 2 fF of wiring on selb slowed the true path, so the inverter was doubled} 0 -150 0 0 0.3 0.3 {}
T {output inverters 1/2 give edges of 0.2 to 0.4 ns into about 55 fF} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vdig}
C {iopin.sym} 0 -40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=sel2}
C {ipin.sym} 0 0 0 0 {name=p4 lab=sel4}
C {ipin.sym} 0 10 0 0 {name=p4a lab=sel8}
C {opin.sym} 0 20 0 0 {name=p5 lab=g2}
C {opin.sym} 0 40 0 0 {name=p6 lab=g2b}
C {opin.sym} 0 50 0 0 {name=p7a lab=g4}
C {opin.sym} 0 55 0 0 {name=p7b lab=g4b}
C {opin.sym} 0 60 0 0 {name=p7 lab=g8}
C {opin.sym} 0 80 0 0 {name=p8 lab=g8b}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2IP L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdig}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sel2}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=sel2b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2IN L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=sel2b}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=sel2}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2TP L=0.15 W=2.0 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdig}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=sel2b}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=g2}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2TN L=0.15 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=g2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=sel2b}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2CP L=0.15 W=1.6 nf=1 mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdig}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=sel2}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=g2b}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2CN L=0.15 W=0.54 nf=1 mult=1
ad=0.1566 as=0.1566 pd=1.66 ps=1.66 nrd=0.537 nrs=0.537 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=g2b}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=sel2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M8IP L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=vdig}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=sel8}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=sel8b}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M8IN L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l29 lab=sel8b}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=sel8}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8TP L=0.15 W=2.0 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=vdig}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=sel8b}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=g8}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8TN L=0.15 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=g8}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=sel8b}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M8CP L=0.15 W=1.6 nf=1 mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=vdig}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=sel8}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=g8b}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M8CN L=0.15 W=0.54 nf=1 mult=1
ad=0.1566 as=0.1566 pd=1.66 ps=1.66 nrd=0.537 nrs=0.537 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=g8b}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=sel8}
C {lab_pin.sym} 620 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M4IP L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M4IN L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M4TP L=0.15 W=2.0 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M4TN L=0.15 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M4CP L=0.15 W=1.6 nf=1 mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M4CN L=0.15 W=0.54 nf=1 mult=1
ad=0.1566 as=0.1566 pd=1.66 ps=1.66 nrd=0.537 nrs=0.537 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l100 lab=sel2b}
C {lab_pin.sym} 420 600 0 1 {name=l101 lab=vdig}
C {lab_pin.sym} 220 870 0 1 {name=l102 lab=vdig}
C {lab_pin.sym} 180 900 0 0 {name=l103 lab=sel4}
C {lab_pin.sym} 220 930 0 1 {name=l104 lab=sel4b}
C {lab_pin.sym} 220 900 0 1 {name=l105 lab=vdig}
C {lab_pin.sym} 220 970 0 1 {name=l106 lab=sel4b}
C {lab_pin.sym} 180 1000 0 0 {name=l107 lab=sel4}
C {lab_pin.sym} 220 1030 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=l110 lab=vdig}
C {lab_pin.sym} 380 900 0 0 {name=l111 lab=sel4b}
C {lab_pin.sym} 420 930 0 1 {name=l112 lab=g4}
C {lab_pin.sym} 420 900 0 1 {name=l113 lab=vdig}
C {lab_pin.sym} 420 970 0 1 {name=l114 lab=g4}
C {lab_pin.sym} 380 1000 0 0 {name=l115 lab=sel4b}
C {lab_pin.sym} 420 1030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 620 870 0 1 {name=l118 lab=vdig}
C {lab_pin.sym} 580 900 0 0 {name=l119 lab=sel4}
C {lab_pin.sym} 620 930 0 1 {name=l120 lab=g4b}
C {lab_pin.sym} 620 900 0 1 {name=l121 lab=vdig}
C {lab_pin.sym} 620 970 0 1 {name=l122 lab=g4b}
C {lab_pin.sym} 580 1000 0 0 {name=l123 lab=sel4}
C {lab_pin.sym} 620 1030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l125 lab=vss}
