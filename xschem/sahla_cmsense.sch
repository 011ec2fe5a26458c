v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense resistors: 500 kOhm each, so the outputs see far less load than the feedback string} 0 -160 0 0 0.3 0.3 {}
T {sense capacitors: 1 pF across each, the two together seven times the error-pair gate, so the divider stays near flat above its 0.3 MHz corner} 0 -130 0 0 0.3 0.3 {}
T {reference network: the same resistors and capacitors from vcm to the error pair's reference gate, so a step on vcm meets the divider the outputs meet} 800 -130 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 -20 0 0 {name=p2 lab=outn}
C {iopin.sym} 0 0 0 0 {name=p3 lab=cms}
C {iopin.sym} 0 20 0 0 {name=p4 lab=vcm}
C {iopin.sym} 0 40 0 0 {name=p5 lab=reference}
C {iopin.sym} 0 60 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=cms}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=cms}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=cms}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l20 lab=vcm}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=reference}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 900 30 0 1 {name=l24 lab=reference}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 1000 30 0 1 {name=l31 lab=reference}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l32 lab=vcm}
C {lab_pin.sym} 1100 30 0 1 {name=l33 lab=reference}
