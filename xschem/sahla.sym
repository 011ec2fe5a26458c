v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include sahla_macro.spice"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 4 120 -160 120 160 {}
B 5 -42.5 -202.5 -37.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 37.5 -202.5 42.5 -197.5 {name=vdig dir=inout}
B 5 -162.5 57.5 -157.5 62.5 {name=ibias dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=vcm dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=vinp dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=vinn dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=voutp dir=out}
B 5 157.5 17.5 162.5 22.5 {name=voutn dir=out}
B 5 -162.5 97.5 -157.5 102.5 {name=sel2 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=sel4 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=sel8 dir=in}
L 4 -40 -200 -40 -160 {}
T {vdd} -36 -155 0 0 0.2 0.2 {}
L 4 0 160 0 200 {}
T {vss} 4 143 0 0 0.2 0.2 {}
L 4 40 -200 40 -160 {}
T {vdig} 44 -155 0 0 0.2 0.2 {}
L 4 -160 60 -120 60 {}
T {ibias} -115 54 0 0 0.2 0.2 {}
L 4 -160 20 -120 20 {}
T {vcm} -115 14 0 0 0.2 0.2 {}
L 4 -160 -140 -120 -140 {}
T {vinp} -115 -146 0 0 0.2 0.2 {}
L 4 -160 -100 -120 -100 {}
T {vinn} -115 -106 0 0 0.2 0.2 {}
L 4 120 -20 160 -20 {}
T {voutp} 115 -26 0 1 0.2 0.2 {}
L 4 120 20 160 20 {}
T {voutn} 115 14 0 1 0.2 0.2 {}
L 4 -160 100 -120 100 {}
T {sel2} -115 94 0 0 0.2 0.2 {}
L 4 -160 140 -120 140 {}
T {sel4} -115 134 0 0 0.2 0.2 {}
L 4 -160 180 -120 180 {}
T {sel8} -115 174 0 0 0.2 0.2 {}
T {@symname} -40 -12 0 0 0.3 0.3 {}
T {@name} 125 -175 0 0 0.2 0.2 {}
