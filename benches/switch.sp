edge skew of the tap-switch drivers in sahla_switch between g and gb of each select
xdut vdig 0 sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch
vdig vdig 0 {vdig}
vdd vdd 0 {vdd}

* selects as a logic cell gives them, 0.2 ns edges, one select at a time
vsel2 sel2 0 pulse(0 {vdig} 2n 0.2n 0.2n 10n 60n)
vsel4 sel4 0 pulse(0 {vdig} 22n 0.2n 0.2n 10n 60n)
vsel8 sel8 0 pulse(0 {vdig} 42n 0.2n 0.2n 10n 60n)

* load of each line: the gates of both strings' tap switches (nfet_01v8_lvt 4/0.15 on g,
* pfet_01v8_lvt 4/0.35 on gb, channels at the 0.6 V taps) and 20 fF of wire to both strings
vtap tap 0 0.6
.subckt strings g gb tap vdd
xn1 tap g tap 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 tap g tap 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 tap gb tap vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 tap gb tap vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cg g 0 20f
cgb gb 0 20f
.ends
xload2 g2 g2b tap vdd strings
xload4 g4 g4b tap vdd strings
xload8 g8 g8b tap vdd strings

.control
set num_threads=1
save g2 g2b g4 g4b g8 g8b
tran 2p 60n
let half = @vdig[dc]/2
let low = @vdig[dc]*0.1
let high = @vdig[dc]*0.9
meas tran g2on when v(g2)=$&half rise=1
meas tran g2bon when v(g2b)=$&half fall=1
meas tran g2off when v(g2)=$&half fall=1
meas tran g2boff when v(g2b)=$&half rise=1
meas tran g4on when v(g4)=$&half rise=1
meas tran g4bon when v(g4b)=$&half fall=1
meas tran g4off when v(g4)=$&half fall=1
meas tran g4boff when v(g4b)=$&half rise=1
meas tran g8on when v(g8)=$&half rise=1
meas tran g8bon when v(g8b)=$&half fall=1
meas tran g8off when v(g8)=$&half fall=1
meas tran g8boff when v(g8b)=$&half rise=1
meas tran g2rise trig v(g2) val=$&low rise=1 targ v(g2) val=$&high rise=1
meas tran g2bfall trig v(g2b) val=$&high fall=1 targ v(g2b) val=$&low fall=1
let skew2on = abs(g2on - g2bon)*1e12
let skew2off = abs(g2off - g2boff)*1e12
let skew4on = abs(g4on - g4bon)*1e12
let skew4off = abs(g4off - g4boff)*1e12
let skew8on = abs(g8on - g8bon)*1e12
let skew8off = abs(g8off - g8boff)*1e12
let skew = max(max(max(skew2on, skew2off), max(skew4on, skew4off)), max(skew8on, skew8off))
let rise2 = g2rise*1e12
let fall2 = g2bfall*1e12
echo "skew_g2_on_ps = $&skew2on"
echo "skew_g2_off_ps = $&skew2off"
echo "skew_g4_on_ps = $&skew4on"
echo "skew_g4_off_ps = $&skew4off"
echo "skew_g8_on_ps = $&skew8on"
echo "skew_g8_off_ps = $&skew8off"
echo "edge_skew_ps = $&skew"
echo "g2_rise_ps = $&rise2"
echo "g2b_fall_ps = $&fall2"
.endc
.end
