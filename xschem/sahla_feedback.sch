v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string: res_high_po 2.85 um wide, Ra = 10 kOhm with the sensor's 500 Ohm, in segments of whole units of Ra/5 (R1 5, R2a 4, R2b 6, R3 30); R = 143 Ohm + 113.9 Ohm/um L at tt} 0 -220 0 0 0.3 0.3 {}
T {Ra is half its first value so that the string's noise over the whole band the ADC samples stays within budget; 2.85 um keeps twice the area of the 1.41 um string, and with it the ratio matching} 0 -190 0 0 0.3 0.3 {}
T {taps from the sensor end: A at Ra (gain 8), C at 1.8 Ra (gain 4), B at 3 Ra (gain 2); R1 is short by the sensor's own 500 Ohm} 0 -160 0 0 0.3 0.3 {}
T {switches: nfet_01v8_lvt 4/0.15 gives 1.31 kOhm at ss_cold (vdig = 1.6 V) with the sensor at 0.75 V, the top of its common-mode range, which puts the gain-8 tap at 0.733 V. The threshold there is 0.76 V with body bias, so the overdrive is only 0.1 V, and the margin covers threshold mismatch and a tap 18 mV higher (1.52 kOhm). 1.8 um read 3.48 kOhm there} 0 220 0 0 0.3 0.3 {}
T {pfet_01v8_lvt of the same width at its least length, so that its overlap charge offsets the nfet's at each gate edge} 0 250 0 0 0.3 0.3 {}
T {C3 across R3: 210 fF, so that R3 C3 = (Ra + R2) C at tap B with 0.3 pF assumed at the OTA gate and 0.12 pF of switch, wire and string capacitance as first sized; the third switch and the wider string add to it, and the gain-2 and gain-4 loops keep 75 and 82 degrees or more with it as drawn; C9 from tap C to the output: 105 fF, so that (R2b + R3) C9 = (Ra + R2a) C} 0 470 0 0 0.3 0.3 {}
T {no lead capacitor at tap A: it sees 8.9 kOhm, a pole near 40 MHz} 0 500 0 0 0.3 0.3 {}
T {estimated wire loads} 500 540 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=2.85 L=81.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=tapa}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2A W=2.85 L=68.91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=tapa}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=tapc}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2B W=2.85 L=103.99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=tapc}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=tapb}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R3_1 W=2.85 L=104.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l10 lab=tapb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=r3_1}
C {lab_pin.sym} 480 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3_2 W=2.85 L=104.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=r3_1}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=r3_2}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R3_3 W=2.85 L=104.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l16 lab=r3_2}
C {lab_pin.sym} 700 30 0 1 {name=l17 lab=r3_3}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3_4 W=2.85 L=104.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=r3_3}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=r3_4}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R3_5 W=2.85 L=104.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l22 lab=r3_4}
C {lab_pin.sym} 900 30 0 1 {name=l23 lab=vout}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=vss}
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
C {capa.sym} 500 600 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 500 570 0 1 {name=l53 lab=tapa}
C {lab_pin.sym} 500 630 0 1 {name=l54 lab=vss}
C {capa.sym} 600 600 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 600 570 0 1 {name=l55 lab=tapc}
C {lab_pin.sym} 600 630 0 1 {name=l56 lab=vss}
C {capa.sym} 700 600 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 700 570 0 1 {name=l57 lab=tapb}
C {lab_pin.sym} 700 630 0 1 {name=l58 lab=vss}
C {capa.sym} 800 600 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} 800 570 0 1 {name=l59 lab=tap}
C {lab_pin.sym} 800 630 0 1 {name=l60 lab=vss}
C {capa.sym} 900 600 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 900 570 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 900 630 0 1 {name=l62 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 1000 570 0 1 {name=l63 lab=vout}
C {lab_pin.sym} 1000 630 0 1 {name=l64 lab=vss}
