v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common source: lvt 60/1 at 30 uA, Vsg near 0.57 V at tt, so the loads keep 0.4 V or more and the output conductance stays near 6 uS} 140 -140 0 0 0.2 0.2 {}
T {sinks: six units of the 5 uA bias device (16/2), L = 2 for output resistance} 740 -140 0 0 0.2 0.2 {}
T {miller: 4 pF for a GBW near 9 MHz with gm1 near 220 uS, nulling resistor 3 kOhm near (1 + CL/Cc)/gm2} 1340 -140 0 0 0.2 0.2 {}
T {start-up clamp: detector trips near cms = 0.37 V at tt against a weak pull-up, clamps pull both first-stage outputs down} 2540 -140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=stage1p}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=stage1n}
C {opin.sym} 0 -220 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=nbias}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=cms}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=vbg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=1 W=60 nf=12 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=stage1p}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=1 W=60 nf=12 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=stage1n}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=96 nf=24 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 L=2 W=96 nf=24 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R1 W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=millerp}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l20 lab=stage1p}
C {lab_pin.sym} 1500 30 0 1 {name=l21 lab=millerp}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R2 W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 1700 30 0 1 {name=l23 lab=millern}
C {lab_pin.sym} 1680 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l25 lab=stage1n}
C {lab_pin.sym} 1800 30 0 1 {name=l26 lab=millern}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M5 L=1 W=1 nf=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l27 lab=clamp}
C {lab_pin.sym} 2580 0 0 0 {name=l28 lab=cms}
C {lab_pin.sym} 2620 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M6 L=4 W=1 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l32 lab=vbg}
C {lab_pin.sym} 2920 30 0 1 {name=l33 lab=clamp}
C {lab_pin.sym} 2920 0 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M7 L=0.5 W=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l35 lab=stage1p}
C {lab_pin.sym} 3180 0 0 0 {name=l36 lab=clamp}
C {lab_pin.sym} 3220 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M8 L=0.5 W=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l39 lab=stage1n}
C {lab_pin.sym} 3480 0 0 0 {name=l40 lab=clamp}
C {lab_pin.sym} 3520 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l42 lab=vss}
