* test case of measure.replica: lines of Magic's extraction of sahla_bias, the replica inputs' four
* fingers kept with one drawn the other way round, a decoy on inp outside the replica, and the tail
.subckt sahla_bias vdd vss ibias tail etail nbias vbg inp inn reference body
X2 vss tailgate tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X88 tailgate inn replica body sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X91 replica inp tailgate body sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X92 feed inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X97 tailgate inp replica body sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X144 replica inn tailgate body sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
Cw3 body inn 3.19741e-15
.ends
