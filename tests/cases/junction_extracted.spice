* hand-written test case of measure.junction, in the form of Magic's extraction of sahla_core
.subckt sahla_core vdd vss inp inn stage1p stage1n cms vcm vbg tail etail nd
X0 nd vbg vdd nd sky130_fd_pr__pfet_01v8 ad=0.812 pd=5.89 as=0.812 ps=5.89 w=5.6 l=0.7
X1 vdd vbg nd nd sky130_fd_pr__pfet_01v8 ad=0.812 pd=5.89 as=0.812 ps=5.89 w=5.6 l=0.7
X2 stage1p vbg vdd nd sky130_fd_pr__pfet_01v8 ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.7
X3 vdd vbg stage1n nd sky130_fd_pr__pfet_01v8 ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.7
X4 ndummy vbg vdd ndummy sky130_fd_pr__pfet_01v8 ad=0.812 pd=5.89 as=0.812 ps=5.89 w=5.6 l=0.7
X5 nd cms etail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X6 etail cms nd vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X7 ndummy vcm etail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X8 etail vss etail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=25.52 ps=188.76
+ w=4 l=1
X9 stage1p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
Cw0 cms nd 8.96305e-15
Cw1 nd vss 1.37886e-14
.ends
