v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: 5 uA unit of 16/2, long for matching and output resistance} 140 -140 0 0 0.2 0.2 {}
T {filter: 100 kOhm and 0.5 pF put the corner near 3.2 MHz, so only pick-up above the loop bandwidths is kept off nbias; the reference noise passes in band, but as common mode it reaches the differential output only through mismatch} 440 -140 0 0 0.2 0.2 {}
T {tails: OTA 20 uA and error 20 uA, each four of its replica unit fed by matched feeds, so the load current sits at k = 1; the OTA tail is lvt 200/1 in weak inversion, whose output conductance at the 0.1 V of drain voltage it keeps at ss_cold (sensor at 0.50 V) is about 0.7 times that of a 64/2 standard device} 1040 -140 0 0 0.2 0.2 {}
T {feed: one reference unit into a long lvt PMOS mirror, 5 uA into each tail gate; the two feeds match, so the tails keep their ratio} 3140 -170 0 0 0.2 0.2 {}
T {replica loops: the feed passes a replica input device and one tail unit, whose gate is the tail gate, so each tail carries four feeds at the drain voltage that its pair's input gives it} 3140 -140 0 0 0.2 0.2 {}
T {ota replica input: 2 x 12/1 lvt in the pair's 6 um fingers on inp and inn, their body on the pair's, at twice the pair's current density, so the replica tail sits below the tail by more than the few mV that gradients can give and over-cancels the tail's output conductance (design notes)} 3440 -110 0 0 0.2 0.2 {}
T {error replica input: 32/1 lvt on the reference, the error pair's current density} 4340 -80 0 0 0.2 0.2 {}
T {replica: half the diode in its own units, five 5.5/0.7 fingers for 5 uA, with its well held 0.25 V below vdd (5 uA in 50 kOhm), gate and drain on vbg} 1940 -140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=ibias}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=tail}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=etail}
C {opin.sym} 0 -200 0 0 {name=p6 lab=nbias}
C {opin.sym} 0 -180 0 0 {name=p7 lab=vbg}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=inp}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=inn}
C {ipin.sym} 0 -120 0 0 {name=p10 lab=reference}
C {opin.sym} 0 -100 0 0 {name=p11 lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=2 W=16 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 600 30 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M2 L=1 W=200 nf=40 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l11 lab=tailgate}
C {lab_pin.sym} 1120 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 L=2 W=64 nf=16 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l14 lab=etail}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=etailgate}
C {lab_pin.sym} 1420 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 L=2 W=16 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l18 lab=vbg}
C {lab_pin.sym} 1680 0 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1720 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=2 W=16 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=well}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R2 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2300 30 0 1 {name=l27 lab=well}
C {lab_pin.sym} 2280 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M6 L=0.7 W=27.5 nf=5 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l30 lab=vbg}
C {lab_pin.sym} 2620 30 0 1 {name=l31 lab=vbg}
C {lab_pin.sym} 2620 0 0 1 {name=l32 lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l33 lab=vbg}
C {lab_pin.sym} 2900 30 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M7 L=2 W=16 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l43 lab=feed}
C {lab_pin.sym} 3180 0 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 3220 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=M8 L=8 W=16 nf=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l48 lab=feed}
C {lab_pin.sym} 3520 30 0 1 {name=l49 lab=feed}
C {lab_pin.sym} 3520 0 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=M9 L=8 W=16 nf=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3780 0 0 0 {name=l52 lab=feed}
C {lab_pin.sym} 3820 30 0 1 {name=l53 lab=tailgate}
C {lab_pin.sym} 3820 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 0 0 0 {name=M10 L=8 W=16 nf=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4080 0 0 0 {name=l56 lab=feed}
C {lab_pin.sym} 4120 30 0 1 {name=l57 lab=etailgate}
C {lab_pin.sym} 4120 0 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=M11 L=1 W=12 nf=2 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l59 lab=tailgate}
C {lab_pin.sym} 4380 0 0 0 {name=l60 lab=inp}
C {lab_pin.sym} 4420 30 0 1 {name=l61 lab=replica}
C {lab_pin.sym} 4420 0 0 1 {name=l62 lab=body}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 0 0 0 {name=M12 L=1 W=12 nf=2 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l63 lab=tailgate}
C {lab_pin.sym} 4680 0 0 0 {name=l64 lab=inn}
C {lab_pin.sym} 4720 30 0 1 {name=l65 lab=replica}
C {lab_pin.sym} 4720 0 0 1 {name=l66 lab=body}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 0 0 0 {name=M13 L=1 W=50 nf=10 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l67 lab=replica}
C {lab_pin.sym} 4980 0 0 0 {name=l68 lab=tailgate}
C {lab_pin.sym} 5020 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 5020 0 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 0 0 0 {name=M14 L=1 W=32 nf=8 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=l71 lab=etailgate}
C {lab_pin.sym} 5280 0 0 0 {name=l72 lab=reference}
C {lab_pin.sym} 5320 30 0 1 {name=l73 lab=ereplica}
C {lab_pin.sym} 5320 0 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M15 L=2 W=16 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l75 lab=ereplica}
C {lab_pin.sym} 5580 0 0 0 {name=l76 lab=etailgate}
C {lab_pin.sym} 5620 30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6300 0 0 0 {name=R3 W=0.35 L=322 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6300 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 6300 30 0 1 {name=l101 lab=body}
C {lab_pin.sym} 6280 0 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 0 0 0 {name=R4 W=0.35 L=138 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 -30 0 1 {name=l103 lab=body}
C {lab_pin.sym} 6600 30 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 6580 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6900 0 0 0 {name=C12 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 6900 -30 0 1 {name=l106 lab=body}
C {lab_pin.sym} 6900 30 0 1 {name=l107 lab=vss}
T {pair body: 350 and 150 kOhm put it at 0.3 vdd for 2.4 uA, 0.34 to 0.38 V over the corners, so the pair's source-body junction sees at most 0.24 V forward and carries under 1 nA; 0.5 pF holds it against the pair's junction and gate coupling} 6300 -140 0 0 0.2 0.2 {}
