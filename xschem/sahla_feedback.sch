v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string: 67 equal units of res_high_po_5p73, 5.73 x 20.07 um, 1209.6 Ohm each at tt (73.6 Ohm + 56.64 Ohm/um), R1 7, R2a 6, R2b 9, R3 45; with the sensor's 500 Ohm leg as 0.413 unit the gains from the sensor are 8.0935, 4.0258 and 2.0077, within 0.08 % of the drawn 8.0939, 4.0276 and 2.0093} 0 -220 0 0 0.3 0.3 {}
T {the string's total is 81.0 kOhm, 9 % below the 89.4 kOhm of the unequal segments it replaces: no whole counts within 6 % of that total meet the three ratios within 0.15 %. 5.73 um gives a unit four times the area of a 2.85 um one of the same resistance, for a gain-8 ratio mismatch of 0.21 % at 3 sigma against 0.59 %; the fixed-width model is the one the drawn units extract as} 0 -190 0 0 0.3 0.3 {}
T {taps from the sensor end: A after 7 units (gain 8), C after 13 (gain 4), B after 22 (gain 2)} 0 -160 0 0 0.3 0.3 {}
T {switches: nfet_01v8_lvt 4/0.15 gives 1.31 kOhm at ss_cold (vdig = 1.6 V) with the sensor at 0.75 V, the top of its common-mode range, which puts the gain-8 tap at 0.733 V. The threshold there is 0.76 V with body bias, so the overdrive is only 0.1 V, and the margin covers threshold mismatch and a tap 18 mV higher (1.52 kOhm). 1.8 um read 3.48 kOhm there} 0 220 0 0 0.3 0.3 {}
T {pfet_01v8_lvt of the same width at its least length, so that its overlap charge offsets the nfet's at each gate edge} 0 250 0 0 0.3 0.3 {}
T {C3 across R3: 210 fF, so that R3 C3 = (Ra + R2) C at tap B with 0.3 pF assumed at the OTA gate and 0.12 pF of switch, wire and string capacitance as first sized; the third switch and the wider string add to it, and the gain-2 and gain-4 loops keep 75 and 82 degrees or more with it as drawn; C9 from tap C to the output: 105 fF, so that (R2b + R3) C9 = (Ra + R2a) C} 0 470 0 0 0.3 0.3 {}
T {no lead capacitor at tap A: it sees 8.9 kOhm, a pole near 40 MHz} 0 500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=vin}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=vout}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=tap}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=g2}
C {ipin.sym} 0 -20 0 0 {name=p5 lab=g2b}
C {ipin.sym} 0 -10 0 0 {name=p6 lab=g4}
C {ipin.sym} 0 -5 0 0 {name=p7 lab=g4b}
C {ipin.sym} 0 0 0 0 {name=p8 lab=g8}
C {ipin.sym} 0 20 0 0 {name=p9 lab=g8b}
C {iopin.sym} 0 40 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 60 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 330 0 0 {name=M8N L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 300 0 1 {name=l25 lab=tapa}
C {lab_pin.sym} 180 330 0 0 {name=l26 lab=g8}
C {lab_pin.sym} 220 360 0 1 {name=l27 lab=tap}
C {lab_pin.sym} 220 330 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 330 0 0 {name=M8P L=0.35 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l29 lab=tapa}
C {lab_pin.sym} 380 330 0 0 {name=l30 lab=g8b}
C {lab_pin.sym} 420 360 0 1 {name=l31 lab=tap}
C {lab_pin.sym} 420 330 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 330 0 0 {name=M4N L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l33 lab=tapc}
C {lab_pin.sym} 580 330 0 0 {name=l34 lab=g4}
C {lab_pin.sym} 620 360 0 1 {name=l35 lab=tap}
C {lab_pin.sym} 620 330 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 330 0 0 {name=M4P L=0.35 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 300 0 1 {name=l37 lab=tapc}
C {lab_pin.sym} 780 330 0 0 {name=l38 lab=g4b}
C {lab_pin.sym} 820 360 0 1 {name=l39 lab=tap}
C {lab_pin.sym} 820 330 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 330 0 0 {name=M2N L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l41 lab=tapb}
C {lab_pin.sym} 980 330 0 0 {name=l42 lab=g2}
C {lab_pin.sym} 1020 360 0 1 {name=l43 lab=tap}
C {lab_pin.sym} 1020 330 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 330 0 0 {name=M2P L=0.35 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l45 lab=tapb}
C {lab_pin.sym} 1180 330 0 0 {name=l46 lab=g2b}
C {lab_pin.sym} 1220 360 0 1 {name=l47 lab=tap}
C {lab_pin.sym} 1220 330 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C3 model=cap_mim_m3_1 W=10.1 L=10.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l49 lab=tapb}
C {lab_pin.sym} 200 630 0 1 {name=l50 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C9 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l51 lab=tapc}
C {lab_pin.sym} 300 630 0 1 {name=l52 lab=vout}

C {sky130_fd_pr/res_high_po_5p73.sym} 200 -1400 0 0 {name=R1_1 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1430 0 1 {name=l100 lab=vin}
C {lab_pin.sym} 200 -1370 0 1 {name=l101 lab=r1_1}
C {lab_pin.sym} 180 -1400 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -1400 0 0 {name=R1_2 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -1430 0 1 {name=l103 lab=r1_1}
C {lab_pin.sym} 280 -1370 0 1 {name=l104 lab=r1_2}
C {lab_pin.sym} 260 -1400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -1400 0 0 {name=R1_3 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -1430 0 1 {name=l106 lab=r1_2}
C {lab_pin.sym} 360 -1370 0 1 {name=l107 lab=r1_3}
C {lab_pin.sym} 340 -1400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -1400 0 0 {name=R1_4 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -1430 0 1 {name=l109 lab=r1_3}
C {lab_pin.sym} 440 -1370 0 1 {name=l110 lab=r1_4}
C {lab_pin.sym} 420 -1400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -1400 0 0 {name=R1_5 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -1430 0 1 {name=l112 lab=r1_4}
C {lab_pin.sym} 520 -1370 0 1 {name=l113 lab=r1_5}
C {lab_pin.sym} 500 -1400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -1400 0 0 {name=R1_6 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1430 0 1 {name=l115 lab=r1_5}
C {lab_pin.sym} 600 -1370 0 1 {name=l116 lab=r1_6}
C {lab_pin.sym} 580 -1400 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -1400 0 0 {name=R1_7 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -1430 0 1 {name=l118 lab=r1_6}
C {lab_pin.sym} 680 -1370 0 1 {name=l119 lab=tapa}
C {lab_pin.sym} 660 -1400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -1220 0 0 {name=R2A_1 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1250 0 1 {name=l121 lab=tapa}
C {lab_pin.sym} 200 -1190 0 1 {name=l122 lab=r2a_1}
C {lab_pin.sym} 180 -1220 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -1220 0 0 {name=R2A_2 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -1250 0 1 {name=l124 lab=r2a_1}
C {lab_pin.sym} 280 -1190 0 1 {name=l125 lab=r2a_2}
C {lab_pin.sym} 260 -1220 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -1220 0 0 {name=R2A_3 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -1250 0 1 {name=l127 lab=r2a_2}
C {lab_pin.sym} 360 -1190 0 1 {name=l128 lab=r2a_3}
C {lab_pin.sym} 340 -1220 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -1220 0 0 {name=R2A_4 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -1250 0 1 {name=l130 lab=r2a_3}
C {lab_pin.sym} 440 -1190 0 1 {name=l131 lab=r2a_4}
C {lab_pin.sym} 420 -1220 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -1220 0 0 {name=R2A_5 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -1250 0 1 {name=l133 lab=r2a_4}
C {lab_pin.sym} 520 -1190 0 1 {name=l134 lab=r2a_5}
C {lab_pin.sym} 500 -1220 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -1220 0 0 {name=R2A_6 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1250 0 1 {name=l136 lab=r2a_5}
C {lab_pin.sym} 600 -1190 0 1 {name=l137 lab=tapc}
C {lab_pin.sym} 580 -1220 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -1040 0 0 {name=R2B_1 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1070 0 1 {name=l139 lab=tapc}
C {lab_pin.sym} 200 -1010 0 1 {name=l140 lab=r2b_1}
C {lab_pin.sym} 180 -1040 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -1040 0 0 {name=R2B_2 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -1070 0 1 {name=l142 lab=r2b_1}
C {lab_pin.sym} 280 -1010 0 1 {name=l143 lab=r2b_2}
C {lab_pin.sym} 260 -1040 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -1040 0 0 {name=R2B_3 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -1070 0 1 {name=l145 lab=r2b_2}
C {lab_pin.sym} 360 -1010 0 1 {name=l146 lab=r2b_3}
C {lab_pin.sym} 340 -1040 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -1040 0 0 {name=R2B_4 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -1070 0 1 {name=l148 lab=r2b_3}
C {lab_pin.sym} 440 -1010 0 1 {name=l149 lab=r2b_4}
C {lab_pin.sym} 420 -1040 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -1040 0 0 {name=R2B_5 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -1070 0 1 {name=l151 lab=r2b_4}
C {lab_pin.sym} 520 -1010 0 1 {name=l152 lab=r2b_5}
C {lab_pin.sym} 500 -1040 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -1040 0 0 {name=R2B_6 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1070 0 1 {name=l154 lab=r2b_5}
C {lab_pin.sym} 600 -1010 0 1 {name=l155 lab=r2b_6}
C {lab_pin.sym} 580 -1040 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -1040 0 0 {name=R2B_7 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -1070 0 1 {name=l157 lab=r2b_6}
C {lab_pin.sym} 680 -1010 0 1 {name=l158 lab=r2b_7}
C {lab_pin.sym} 660 -1040 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -1040 0 0 {name=R2B_8 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -1070 0 1 {name=l160 lab=r2b_7}
C {lab_pin.sym} 760 -1010 0 1 {name=l161 lab=r2b_8}
C {lab_pin.sym} 740 -1040 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -1040 0 0 {name=R2B_9 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -1070 0 1 {name=l163 lab=r2b_8}
C {lab_pin.sym} 840 -1010 0 1 {name=l164 lab=tapb}
C {lab_pin.sym} 820 -1040 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -860 0 0 {name=R3_1 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -890 0 1 {name=l166 lab=tapb}
C {lab_pin.sym} 200 -830 0 1 {name=l167 lab=r3_1}
C {lab_pin.sym} 180 -860 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -860 0 0 {name=R3_2 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -890 0 1 {name=l169 lab=r3_1}
C {lab_pin.sym} 280 -830 0 1 {name=l170 lab=r3_2}
C {lab_pin.sym} 260 -860 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -860 0 0 {name=R3_3 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -890 0 1 {name=l172 lab=r3_2}
C {lab_pin.sym} 360 -830 0 1 {name=l173 lab=r3_3}
C {lab_pin.sym} 340 -860 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -860 0 0 {name=R3_4 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -890 0 1 {name=l175 lab=r3_3}
C {lab_pin.sym} 440 -830 0 1 {name=l176 lab=r3_4}
C {lab_pin.sym} 420 -860 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -860 0 0 {name=R3_5 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -890 0 1 {name=l178 lab=r3_4}
C {lab_pin.sym} 520 -830 0 1 {name=l179 lab=r3_5}
C {lab_pin.sym} 500 -860 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -860 0 0 {name=R3_6 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -890 0 1 {name=l181 lab=r3_5}
C {lab_pin.sym} 600 -830 0 1 {name=l182 lab=r3_6}
C {lab_pin.sym} 580 -860 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -860 0 0 {name=R3_7 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -890 0 1 {name=l184 lab=r3_6}
C {lab_pin.sym} 680 -830 0 1 {name=l185 lab=r3_7}
C {lab_pin.sym} 660 -860 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -860 0 0 {name=R3_8 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -890 0 1 {name=l187 lab=r3_7}
C {lab_pin.sym} 760 -830 0 1 {name=l188 lab=r3_8}
C {lab_pin.sym} 740 -860 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -860 0 0 {name=R3_9 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -890 0 1 {name=l190 lab=r3_8}
C {lab_pin.sym} 840 -830 0 1 {name=l191 lab=r3_9}
C {lab_pin.sym} 820 -860 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 -860 0 0 {name=R3_10 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -890 0 1 {name=l193 lab=r3_9}
C {lab_pin.sym} 920 -830 0 1 {name=l194 lab=r3_10}
C {lab_pin.sym} 900 -860 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -860 0 0 {name=R3_11 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -890 0 1 {name=l196 lab=r3_10}
C {lab_pin.sym} 1000 -830 0 1 {name=l197 lab=r3_11}
C {lab_pin.sym} 980 -860 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 -860 0 0 {name=R3_12 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -890 0 1 {name=l199 lab=r3_11}
C {lab_pin.sym} 1080 -830 0 1 {name=l200 lab=r3_12}
C {lab_pin.sym} 1060 -860 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -860 0 0 {name=R3_13 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -890 0 1 {name=l202 lab=r3_12}
C {lab_pin.sym} 1160 -830 0 1 {name=l203 lab=r3_13}
C {lab_pin.sym} 1140 -860 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 -860 0 0 {name=R3_14 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -890 0 1 {name=l205 lab=r3_13}
C {lab_pin.sym} 1240 -830 0 1 {name=l206 lab=r3_14}
C {lab_pin.sym} 1220 -860 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 -860 0 0 {name=R3_15 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -890 0 1 {name=l208 lab=r3_14}
C {lab_pin.sym} 1320 -830 0 1 {name=l209 lab=r3_15}
C {lab_pin.sym} 1300 -860 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -740 0 0 {name=R3_16 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -770 0 1 {name=l211 lab=r3_15}
C {lab_pin.sym} 200 -710 0 1 {name=l212 lab=r3_16}
C {lab_pin.sym} 180 -740 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -740 0 0 {name=R3_17 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -770 0 1 {name=l214 lab=r3_16}
C {lab_pin.sym} 280 -710 0 1 {name=l215 lab=r3_17}
C {lab_pin.sym} 260 -740 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -740 0 0 {name=R3_18 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -770 0 1 {name=l217 lab=r3_17}
C {lab_pin.sym} 360 -710 0 1 {name=l218 lab=r3_18}
C {lab_pin.sym} 340 -740 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -740 0 0 {name=R3_19 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -770 0 1 {name=l220 lab=r3_18}
C {lab_pin.sym} 440 -710 0 1 {name=l221 lab=r3_19}
C {lab_pin.sym} 420 -740 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -740 0 0 {name=R3_20 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -770 0 1 {name=l223 lab=r3_19}
C {lab_pin.sym} 520 -710 0 1 {name=l224 lab=r3_20}
C {lab_pin.sym} 500 -740 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -740 0 0 {name=R3_21 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -770 0 1 {name=l226 lab=r3_20}
C {lab_pin.sym} 600 -710 0 1 {name=l227 lab=r3_21}
C {lab_pin.sym} 580 -740 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -740 0 0 {name=R3_22 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -770 0 1 {name=l229 lab=r3_21}
C {lab_pin.sym} 680 -710 0 1 {name=l230 lab=r3_22}
C {lab_pin.sym} 660 -740 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -740 0 0 {name=R3_23 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -770 0 1 {name=l232 lab=r3_22}
C {lab_pin.sym} 760 -710 0 1 {name=l233 lab=r3_23}
C {lab_pin.sym} 740 -740 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -740 0 0 {name=R3_24 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -770 0 1 {name=l235 lab=r3_23}
C {lab_pin.sym} 840 -710 0 1 {name=l236 lab=r3_24}
C {lab_pin.sym} 820 -740 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 -740 0 0 {name=R3_25 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -770 0 1 {name=l238 lab=r3_24}
C {lab_pin.sym} 920 -710 0 1 {name=l239 lab=r3_25}
C {lab_pin.sym} 900 -740 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -740 0 0 {name=R3_26 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -770 0 1 {name=l241 lab=r3_25}
C {lab_pin.sym} 1000 -710 0 1 {name=l242 lab=r3_26}
C {lab_pin.sym} 980 -740 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 -740 0 0 {name=R3_27 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -770 0 1 {name=l244 lab=r3_26}
C {lab_pin.sym} 1080 -710 0 1 {name=l245 lab=r3_27}
C {lab_pin.sym} 1060 -740 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -740 0 0 {name=R3_28 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -770 0 1 {name=l247 lab=r3_27}
C {lab_pin.sym} 1160 -710 0 1 {name=l248 lab=r3_28}
C {lab_pin.sym} 1140 -740 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 -740 0 0 {name=R3_29 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -770 0 1 {name=l250 lab=r3_28}
C {lab_pin.sym} 1240 -710 0 1 {name=l251 lab=r3_29}
C {lab_pin.sym} 1220 -740 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 -740 0 0 {name=R3_30 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -770 0 1 {name=l253 lab=r3_29}
C {lab_pin.sym} 1320 -710 0 1 {name=l254 lab=r3_30}
C {lab_pin.sym} 1300 -740 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -620 0 0 {name=R3_31 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -650 0 1 {name=l256 lab=r3_30}
C {lab_pin.sym} 200 -590 0 1 {name=l257 lab=r3_31}
C {lab_pin.sym} 180 -620 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -620 0 0 {name=R3_32 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -650 0 1 {name=l259 lab=r3_31}
C {lab_pin.sym} 280 -590 0 1 {name=l260 lab=r3_32}
C {lab_pin.sym} 260 -620 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 -620 0 0 {name=R3_33 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -650 0 1 {name=l262 lab=r3_32}
C {lab_pin.sym} 360 -590 0 1 {name=l263 lab=r3_33}
C {lab_pin.sym} 340 -620 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -620 0 0 {name=R3_34 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -650 0 1 {name=l265 lab=r3_33}
C {lab_pin.sym} 440 -590 0 1 {name=l266 lab=r3_34}
C {lab_pin.sym} 420 -620 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -620 0 0 {name=R3_35 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -650 0 1 {name=l268 lab=r3_34}
C {lab_pin.sym} 520 -590 0 1 {name=l269 lab=r3_35}
C {lab_pin.sym} 500 -620 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -620 0 0 {name=R3_36 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -650 0 1 {name=l271 lab=r3_35}
C {lab_pin.sym} 600 -590 0 1 {name=l272 lab=r3_36}
C {lab_pin.sym} 580 -620 0 0 {name=l273 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -620 0 0 {name=R3_37 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -650 0 1 {name=l274 lab=r3_36}
C {lab_pin.sym} 680 -590 0 1 {name=l275 lab=r3_37}
C {lab_pin.sym} 660 -620 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -620 0 0 {name=R3_38 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -650 0 1 {name=l277 lab=r3_37}
C {lab_pin.sym} 760 -590 0 1 {name=l278 lab=r3_38}
C {lab_pin.sym} 740 -620 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -620 0 0 {name=R3_39 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -650 0 1 {name=l280 lab=r3_38}
C {lab_pin.sym} 840 -590 0 1 {name=l281 lab=r3_39}
C {lab_pin.sym} 820 -620 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 920 -620 0 0 {name=R3_40 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -650 0 1 {name=l283 lab=r3_39}
C {lab_pin.sym} 920 -590 0 1 {name=l284 lab=r3_40}
C {lab_pin.sym} 900 -620 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -620 0 0 {name=R3_41 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -650 0 1 {name=l286 lab=r3_40}
C {lab_pin.sym} 1000 -590 0 1 {name=l287 lab=r3_41}
C {lab_pin.sym} 980 -620 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 -620 0 0 {name=R3_42 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -650 0 1 {name=l289 lab=r3_41}
C {lab_pin.sym} 1080 -590 0 1 {name=l290 lab=r3_42}
C {lab_pin.sym} 1060 -620 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -620 0 0 {name=R3_43 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -650 0 1 {name=l292 lab=r3_42}
C {lab_pin.sym} 1160 -590 0 1 {name=l293 lab=r3_43}
C {lab_pin.sym} 1140 -620 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 -620 0 0 {name=R3_44 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -650 0 1 {name=l295 lab=r3_43}
C {lab_pin.sym} 1240 -590 0 1 {name=l296 lab=r3_44}
C {lab_pin.sym} 1220 -620 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 -620 0 0 {name=R3_45 L=20.07 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -650 0 1 {name=l298 lab=r3_44}
C {lab_pin.sym} 1320 -590 0 1 {name=l299 lab=vout}
C {lab_pin.sym} 1300 -620 0 0 {name=l300 lab=vss}
