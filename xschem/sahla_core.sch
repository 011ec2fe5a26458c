v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota pair: lvt 96/1 in weak inversion, gm/Id near 24 at 10 uA; with its body at 0.3 vdd the tail drain sits at 105 mV at ss_cold with the sensor at 0.50 V (gain 2)} 140 -140 0 0 0.2 0.2 {}
T {ota pair body: an isolated p-well on a deep n-well, held near 0.3 vdd by sahla_bias, so the forward body bias lowers the pair's gate-source voltage by 57 mV at ss_cold (sensor at 0.50 V) and gives the tail that much more drain voltage} 140 -110 0 0 0.2 0.2 {}
T {loads: the diode's size (k = 1), drawn in the same units so that the mirror ratio rests on matching} 740 -140 0 0 0.2 0.2 {}
T {error pair: lvt 64/1 deep in weak inversion, 10 uA each, not degenerated} 1340 -140 0 0 0.2 0.2 {}
T {diode and dummy diode: W/L = 79 at 10 uA keeps vbg above 0.15 V at ss_cold, L = 0.7 puts the diode-node pole near 20 MHz} 1940 -140 0 0 0.2 0.2 {}
T {each mirror device and the dummy diode sits in wells of its own, with the error pair's drain, the diode and the wells of M3, M4 and M7 on one node (nd)} 1940 -110 0 0 0.2 0.2 {}
T {layout dummies: the end fingers of the pair rows at the pair finger size (6/1, 4/1), drain and source on the tail, gate on vss, body as their pair's} 2540 -140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -220 0 0 {name=p5 lab=stage1p}
C {opin.sym} 0 -200 0 0 {name=p6 lab=stage1n}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=cms}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=vcm}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=vbg}
C {iopin.sym} 0 -120 0 0 {name=p10 lab=tail}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=etail}
C {iopin.sym} 0 -80 0 0 {name=p12 lab=nd}
C {iopin.sym} 0 -60 0 0 {name=p13 lab=body}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=1 W=96 nf=16 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=stage1p}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=body}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=1 W=96 nf=16 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=stage1n}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=body}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.7 W=55 nf=10 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbg}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=stage1p}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=nd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M4 L=0.7 W=55 nf=10 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=vbg}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=stage1n}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=nd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M5 L=1 W=64 nf=16 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=nd}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=cms}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=etail}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M6 L=1 W=64 nf=16 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=ndummy}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=etail}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M7 L=0.7 W=55 nf=10 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=vbg}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=nd}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=nd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M8 L=0.7 W=55 nf=10 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l30 lab=vbg}
C {lab_pin.sym} 2320 30 0 1 {name=l31 lab=ndummy}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=ndummy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M9 L=1 W=24 nf=4 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 2580 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 2620 0 0 1 {name=l36 lab=body}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=M10 L=1 W=16 nf=4 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l37 lab=etail}
C {lab_pin.sym} 2880 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2920 30 0 1 {name=l39 lab=etail}
C {lab_pin.sym} 2920 0 0 1 {name=l40 lab=vss}
