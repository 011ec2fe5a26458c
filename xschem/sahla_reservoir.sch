v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series resistors: res_high_po 1.41/85.63, 20 kOhm at tt, outside the loop; with the reservoir and the ADC's 2 pF they put a differential pole near 1 MHz, which cuts the noise that the ADC samples above the closed-loop bandwidth} 0 -220 0 0 0.3 0.3 {}
T {reservoir: 3 pF across the outputs, as two MIM capacitors of 27.3 x 27.3 um turned opposite ways so that each output carries one bottom plate. It filters and feeds the differential signal only (6 pF a side to the differential kick of the track switch, a quarter of the difference, settled within the track phase), so the common-mode loop sees just the ADC's 2 pF behind 20 kOhm} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=outn}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=voutp}
C {iopin.sym} 0 -40 0 0 {name=p4 lab=voutn}
C {iopin.sym} 0 -20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=85.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=voutp}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=1.41 L=85.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=voutn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=27.3 L=27.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=voutp}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=voutn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=27.3 L=27.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=voutn}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=voutp}
