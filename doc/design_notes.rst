Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the design. Every
figure is from the schematic at tt unless the entry says otherwise, and "extracted" means the whole
circuit with the drawn sahla_core extracted and the other cells from their schematics. Figures of
earlier sizings come from design runs that are not kept in the project. Figures of the final design
come from ``signoff run signoff/sahla.toml`` or from the bench named beside them.

Mirror gate bias too low
------------------------

With the bulk-driven mirror at W/L = 20 (pfet_01v8, 5 uA), the diode needed a source-to-gate
voltage of 0.98 V at 0.25 V of forward source-bulk bias, which put vbg at 0.22 V at tt and near
0.06 V at ss_cold, too low for the replica's current sink. The cause is the high threshold of
pfet_01v8 (about 0.95 V). The mirror now runs at W/L = 80 for 10 uA, the same current density as
W/L = 40 at 5 uA, and vbg sits at 0.28 V at tt and 0.16 V at ss_cold.

OTA tail out of saturation
--------------------------

The first sizing (pair W = 32 um, tail unit W/L = 8/2) left the OTA tail drain at 0.10 V at tt,
and the tail carried 17.3 uA of its 20 uA. The pair's gate-source voltage with body effect was
0.50 V at the 0.6 V input common mode. The pair was widened and every NMOS mirror unit went
to W/L = 16/2. With the final pair (96/1 um) the tail drain sits at 0.14 V at tt and 0.11 V at
ss_cold.

Common-mode loop peaking
------------------------

With a mirror length of 1 um and a mirror ratio k = 2 (10 uA error tail), the diode-node pole
(gmb of 25 uS over about 0.5 pF of channel-to-bulk and well capacitance) sat near 8 MHz, twice
the 4 MHz common-mode crossover, and the response from vcm to the output common mode peaked by
2.5 dB. Degenerating the error pair would lower the crossover but raise the mismatch reaching the
output common mode by the same factor. Instead the error tail was raised to 20 uA with the diode
at the size of the loads (k = 1, same current density), and the mirror length was cut to 0.7 um.
The crossover is unchanged, because it depends only on the load current and the error pair's
gm/Id, while the pole rose to about 20 MHz (estimated from the operating point: gmb of 48 uS over
about 0.35 pF). The loop bench now reads a common-mode phase margin of 65.7 degrees at tt and
61.1 degrees at ff_hot.

Open-loop gain short of the gain-error budget
---------------------------------------------

The first closed sizing had 56 dB of dc open-loop gain, which put the gain-8 error at -1.5 %
against the 2 % limit. The OTA pair had an output conductance of 3.2 uS at 9 uA (nfet_01v8_lvt,
L = 0.5 um), and lengthening it to 1 um gained little (3.0 uS), so the second stage carried the
fix. The common-source device went to W/L = 60/1 (output conductance 13.4 to 6.0 uS), and the
common-mode sense resistors went from 186 to 500 kOhm, so the outputs see mainly the feedback
string. The dc gain is now 62 dB and the gain-8 error -0.75 % at tt and -1.19 % at ff_hot.

Lead capacitor too small
------------------------

A capacitor of Cin (Ra + R2)/R3 = 150 fF across R3, with 0.3 pF at the OTA gate, left the gain-2
feedback factor 3.2 degrees late at 2 MHz, because switch, wire and string add about 0.12 pF at
tap B. It is now 210 fF. The OTA pair as built has about 0.39 pF of gate capacitance, so the
divider is still slightly late. The differential loop keeps 72 degrees or more at every corner.

Tap switch too narrow
---------------------

At W = 1.5 um the tap switch read 1.86 kOhm at ss_cold, where the lvt NMOS has only 0.24 V of
overdrive (threshold 0.76 V with the 0.6 V body bias), too close to the 2 kOhm limit for mismatch
and a tap slightly off 0.6 V. At 1.8 um it read 1.50 kOhm, but only with the sensor at 0.6 V.
With the sensor at 0.75 V, the top of its accepted range, the gain-8 tap sits at 0.733 V, the
NMOS keeps about 0.09 V of overdrive, and the switch read 3.48 kOhm at ss_cold; the lvt PMOS
helps little there, since its body is on vdd. Widening the NMOS to 4 um brought it to
1.30 kOhm. The switch is now a 4/0.15 um NMOS with a 4/0.35 um PMOS, and the row is taken at
both ends of the accepted range (tap_switch_resistance_low and tap_switch_resistance_high).

Switch driver skew
------------------

The complement inverter of sahla_switch, sized at tt alone, left 26 ps between the true and
complement edges at ss_cold. Sized at 0.52/1.55 um it balanced the three corners within 15 ps,
until the wider tap switches raised the skew to 22 ps. At 0.54/1.6 um it is 15.3 ps at most
(design runs of sahla_switch with both strings and the wire as load, not kept).

Common-mode step overshoot
--------------------------

A 20 mV step on vcm overshot the output common mode by 19.1 % at tt, 17.2 % at ss_cold and
21.7 % at ff_hot, then crept in without swinging back, so the ringing row read near zero. Two
causes were found by simulation. First, the sense network is a divider whose capacitive ratio
differs from its resistive one: the error pair's gate loads the sense node with about 0.28 pF,
so with 0.3 pF sense capacitors the feedback factor fell from 1 at dc to 0.68 above 1 MHz
(an ac run reading the sense node against the output common mode). Second, vcm reached the
error pair's reference gate directly, while the output reached the other gate through that
divider, so in the loop's mid band the output answered a vcm step with the inverse of the
high-frequency feedback factor. Larger sense capacitors alone (1 pF) cut the overshoot to 8.5 %
at tt but left a 1.1 us creep. A replica of the sense network from vcm to the reference gate
alone cut it to 9.0 % at tt and 11.9 % at ff_hot. Both together, as now built in sahla_cmsense
(1 pF sense capacitors and a reference network of the same resistors and capacitors), give
2.8 % at tt and 4.5 % at ff_hot, with 1 % settling in 0.57 us or less (extracted core, rows
cm_step_overshoot and cm_step_settling). The 1 pF on each output costs 1.7 degrees of
differential phase margin at ff_hot. The replica loops of the next entry took away the slow part
of the answer, and the rows now read 0.98 % at tt and 2.79 % at ff_hot, settling in 0.22 us or
less.

Common-mode loop gain negative at dc
------------------------------------

Tian's method at the sense node read the common-mode loop gain at 10 Hz as -78 at tt, -37 at
ss_cold and -133 at ff_hot (phase -180 degrees), and -22 at ss_cold with the sensor at 0.57 V.
The loop opened at the sense node holds an inner positive loop: the output common mode reaches
the OTA inputs through the feedback strings (a third of it at gain 2, a ninth at gain 8), moves
the OTA tail drain, and changes the tail current through the tail's output conductance (9.7 uS
at tt). The opened loop then has a right-half-plane pole, and the closed loop held only while
the dc gain stayed above 1 in magnitude, which no row measured. At a sensor common mode of
0.40 V the loop bench read a margin of 345 degrees, which passed, because the margin was 180
degrees plus an unwrapped phase.

With the outer loop through the error amplifier T0 and the inner loop L, the bench reads
T = T0/(1 - L). An ideal tail gives T0 = +3745 at ss_cold, so the real tail had L near 100 at
0.6 V and 171 at 0.57 V. The sign turns positive only when L falls below 1, which asks for a
hundredfold cut in the tail current's dependence on the input common mode. The tail sits in weak
inversion at 4 to 5 thermal voltages of Vds at ss_cold, where most of its conductance is the
exp(-Vds/Vt) term of the channel current: a longer device leaves that term as it is, and the
85 to 110 mV at the tail drain leave no room for a cascode.

The fix holds each tail's current against its drain voltage by a replica loop in sahla_bias.
A feed of 5 uA from a long lvt PMOS mirror enters the tail's gate node, passes a replica input
device whose gate is on the OTA inputs (two 20/1 lvt devices, on inp and on inn), and sinks in
one tail unit (16/2) whose gate is the gate node. The loop sets the gate so that the unit
carries the feed with its drain where the tail's is, so the tail, four such units, carries four
feeds at whatever drain voltage the input common mode gives it. Each attempt below was judged by
the loop bench on the schematic netlists (design runs, not kept).

1. The OTA tail alone on a replica loop, replica input 2 x 16/1. The signed gain turned
   positive at every corner (+30 at ss_cold, 0.57 V), but the output common mode moved from
   -0.9 to +4.0 mV at tt (+14.2 mV at 3 sigma) and the common-mode supply rejection fell from 52
   to 35 dB, because the error tail, still a plain mirror at low Vds, no longer tracked the OTA
   tail.
2. The error tail on a replica loop of its own, whose input device (32/1 lvt, the error pair's
   current density) sits on the reference net, and both feeds from one PMOS mirror. The tails
   track again: the output common mode reads -2.3 mV at tt and the supply rejection 52.7 dB.
   The feed mirror went from 8/2 to 16/8 for matching, which took the output common mode's
   sigma over 20 samples from 3.42 to 2.84 mV.
3. The replica input width, which sets how exactly the replica's drain follows the tail's. At
   the pair's current density (2 x 24/1) the cancellation is nearly exact (+3472 at tt) but
   falls short at ss_cold (-221 at 0.57 V). Narrower devices run at a higher density, so the
   replica drain sits a few mV below the tail's and the cancellation errs on the safe side: the
   tail current falls slightly as the inputs rise, a weak negative inner loop. 2 x 16/1 gave +30
   and 2 x 20/1 gave +136 at ss_cold and 0.57 V, and +69 to +381 over 20 mismatch samples there.
   2 x 20/1 (1.2 times the pair's density, about 5 mV) is built.

The signed loop gain at 10 Hz is now a row at both ends of the sensor's accepted common-mode
range (cm_loop_gain_low and cm_loop_gain_high, 10 or more), as is its magnitude, and the loop
bench wraps every margin into (-180, 180] degrees. The fix costs 15 uA of supply current and
adds the replica inputs' gate capacitance to the taps, which takes about 3 degrees from the
differential margin at ff_hot. The common-mode step lost its slow tail: its overshoot fell from
2.8 to 0.98 % at tt and its 1 % settling from 0.56 to 0.12 us. With the core drawn again (the
mirror as a common centroid, below) the signed gain at 0.50 V reads +56 at tt, +60 at ss_cold and
+131 at ff_hot, and at 0.75 V +1694 or more (``signoff run signoff/sahla.toml``, extracted core).

The gain change from 8 to 2 now dips 7.0 mV past its final value at ff_hot, 0.87 % of full scale
against the 1 % of row gain_change_overshoot, where the first drawing with plain tails read
0.38 %. A run of the gainchange bench at ff_hot with the tap switches at their old 1.8 um read
0.82 %, so the wider switches add 0.05 points, and with sahla_core from its schematic the row
reads 0.63 %, so the new drawing's wiring adds 0.24 points. The rest of the rise was not taken
apart further. Since the output reservoir (noise that the ADC samples, below) the bench reads the
ADC's side of it, where the gain_change_overshoot rows read 0.005 % or less at both ends of the
sensor's range and over mismatch; at the OTA outputs the same changes overshoot by 0.41 % at
ff_hot and 0.28 % at tt (a copy of the bench that reads them, schematic netlists, not kept).

Common-mode loop sign against a replica offset
----------------------------------------------

The replica loops above kept the sign by a margin of a few millivolts. A gate offset of +4.5 mV
on the OTA replica inputs (sahla_bias M11 and M12), as a gradient or well-proximity difference
between them and the pair could give, turned the signed loop gain at 10 Hz to -177 at ss_cold with
the sensor at 0.50 V (design review, case 28). The replica's drain then sat at the tail's, the
over-cancellation was gone, and the inner loop L of T = T0/(1 - L) crossed 1. The crossing lies
where the cancellation is exact, whatever the tail's output conductance, because T0 and L share
the first stage's common-mode impedance and the second stage, which give L thousands of times
the tail's residual conductance. The conductance sets how fast T falls on the safe side: with the
replica offset by d, T is near C/(d0 - d), where d0 is the offset of exact cancellation. At
ss_cold and 0.50 V the tail drain sat at 48 mV at gain 2, about 2 thermal voltages, where the
tail's conductance changes steeply with its drain voltage, so C was small (near 200 mV) and d0
only about +3.7 mV. Five designs were run with the bench tailoffset (the loop bench's
common-mode runs at gain 2, the replica inputs' threshold shifted in the bench; ``signoff sim``
at each corner, the core extracted for attempt 1, schematic netlists with the pair's body changed
in a copy for attempts 2 to 5):

1. The OTA tail as lvt 200/1 in weak inversion, replica unit lvt 50/1, instead of the standard
   64/2 and 16/2. At 48 mV of drain voltage and ss_cold its output conductance over its current
   is 7.5 /V against 13.2 /V (a bench of the tail alone, not kept). With the replica offset by
   +5 and -5 mV the signed gain at 0.50 V read +155.6 and +14.3 at ss_cold (was -129 and +22),
   +180 and +48.8 at tt, +389 and +178 at ff_hot, but psrr_common_mode_low read 38.2 dB at
   ss_cold against 40 dB (``signoff run``, extracted core): the supply's ripple reaches the
   output common mode through the same small loop gain.
2. The pair's body forward-biased at 0.3 vdd by a divider, as an isolated p-well allows: the tail
   drain rose from 48 to 103 mV at ss_cold and 0.50 V, but the replica inputs, still on the
   substrate, now sat some 50 mV of gate-source voltage above the pair and over-cancelled by as
   much: +7.1 and +4.3 with the replica offset by +5 and -5 mV, and psrr_cm at 0.50 V 31.4 dB.
3. The replica inputs' body on the pair's as well: +1147 and +225 at ss_cold and 0.50 V, and
   psrr_cm 50.0 dB there, but at ff_hot with the sensor at 0.75 V the loop read -1369 and -3374.
   With tail and replica near saturation the cancellation rests on second-order terms, and there
   d0 fell to about -8 mV. The same pair with a plain mirror tail and no replica read -58 to
   -113 at every corner, so a tail with drain headroom does not give the sign by itself.
4. As 3, with the replica inputs at twice the pair's current density (2 x 12/1 in the pair's
   6 um fingers, for 2 x 20/1 at 1.2 times): the replica drain sits 22 to 32 mV below the tail's
   with the sensor at 0.50 V, which moves d0 above +5 mV at every corner and range end, while the
   tail's headroom keeps C large.
   With the replica offset by +5 and -5 mV the signed gain reads +94 and +53 at ss_cold, +233
   and +151 at tt, +400 and +299 at ff_hot with the sensor at 0.50 V, and 1286 or more at
   0.75 V; psrr_cm at 0.50 V reads 42.3 dB at ss_cold (schematic). This is built.
5. As 4, with the replica unit M13 at 25/0.5 instead of 50/1, for a larger output conductance
   that would over-cancel by a ratio where both devices are in saturation: its lower threshold
   took the tail current down, the loop gain at 10 Hz fell below 0.01 and psrr_cm to 0 dB
   (schematic). Not built.

At 0.75 V the tail and the replica are deep in saturation, and d0 comes from second-order terms:
the built design reads +8677 with +5 mV and -17781 with +10 mV at ff_hot (schematic), so d0 lies
between, and at the crossing ff_passives_high of ``make crossings`` the +5 mV run reads -58335
(signoff/pending). A replica that over-cancels by a ratio of output conductances at equal
thresholds, for example a tail of two series devices against a single replica unit, was not
tried.

The built design keeps the lvt tail of attempt 1 and adds an isolated p-well under the OTA pair
and its row dummies in the drawn core (a deep n-well ringed by an n-well on vdd), a new core port
body, and in sahla_bias a divider of 350 and 150 kOhm with 0.5 pF that holds body at 0.3 vdd
(0.34 to 0.38 V over the corners). It costs 2.4 uA of supply current. The pair's source-body
junction is forward-biased by up to 0.24 V (ss_cold, sensor at 0.50 V), and it carries 0.55 nA at
most (ff_hot), from the operating point of the schematic. The replica inputs share the pair's
body and finger size but are not drawn yet; since exact cancellation lies only 5 to 7 mV of
offset away at ff and 0.75 V, they belong in the core's isolated p-well beside the pair's
centroid (signoff/pending). The four rows cm_loop_gain_offset_plus_low, _plus_high, _minus_low
and _minus_high (10 or more) hold the sign with the replica offset both ways at both ends of the
range, and the planted fault replica_body_on_substrate, which leaves the replica inputs' body on
vss as in attempt 2, fails cm_loop_gain_offset_plus_low. The first fault planted for these rows
put the standard tail back; once the pair was body-biased it no longer failed them (next
sentence), so it was replaced. With the pair's headroom the lvt tail is
no longer needed for the sign, but it keeps margin: the standard 64/2 tail in the built design
reads +44.8 and +24.4 at ss_cold and 0.50 V with the replica offset by +5 and -5 mV (schematic).
The extracted figures are in the README's results. The rows of THD and noise are taken at 0.6 V
only; copies of the thd and noise benches with the sensor at 0.50 and 0.75 V (``signoff sim``,
extracted core, not kept) read the gain-8 THD at -69.8 dB or better and the gain-4 THD at
-70.6 dB or better (ss_cold at 0.50 V), the in-band noise at 11.15 uV and the sampled noise at
27.6 uV at most (ff_hot), each within its row's limit.

To draw the isolated p-well the OTA pair moved 5.3 um down, so that its deep n-well keeps the
4.5 um that the kit asks from the mirror's n-wells, inside a ring n-well on vdd and a new
substrate ring on vss; its row dummies, whose gate is on vss, take their gates out in metal2 to
that ring. The core grew from 37.89 x 46.98 um (1780.1 um2) to 37.89 x 53.57 um (2029.8 um2),
and its extracted wiring from 421.0 to 556.5 fF, most of the rise on body (54 fF to vdd through
the deep n-well and about 10.6 fF to each of inp and inn); stage1p and stage1n carry 59.20 and
59.02 fF. The mirror ratio at 70 C still reads 1.028 to 1.029 (``signoff run
signoff/sahla_core.toml``).

Current-source headroom
-----------------------

Vds and Vds minus Vdsat of every current source and pair, from the operating point of the dc
bench with the sensor at 0.6 V (schematic netlists, since device parameters need them; a copy
of the dc bench that prints them, not kept), at the worst of the three corners:

=====================================  ============  ========  ===========
device                                 worst corner  Vds (mV)  margin (mV)
=====================================  ============  ========  ===========
OTA tail (sahla_bias M2)               ss_cold       159       115
error tail (sahla_bias M3)             ss_cold       93        18
OTA replica tail (sahla_bias M13)      ss_cold       137       92
error replica tail (sahla_bias M15)    ss_cold       92        17
OTA replica input (sahla_bias M11)     ff_hot        169       108
error replica input (sahla_bias M14)   ff_hot        402       340
tail feeds (sahla_bias M9, M10)        ss_cold       492       260
feed sink (sahla_bias M7)              ss_cold       241       168
replica sink (sahla_bias M4)           ss_cold       165       92
well sink (sahla_bias M5)              ss_cold       879       806
second-stage sink                      ff_hot        598       509
second-stage source                    ss_cold       542       421
mirror load                            ff_hot        417       335
mirror diode                           ff_hot        244       162
OTA pair                               ss_cold       281       239
error pair                             ss_cold       768       721
=====================================  ============  ========  ===========

The OTA tail, replica and pair rows are of the present design, with the lvt tail and the pair's
body at 0.3 vdd (entry above), from the operating point of the loop bench at gain 2 (a copy that
prints them, schematic netlists, not kept); the tail's Vdsat in weak inversion is 44 to 55 mV.
With the sensor at 0.75 V the pair keeps 203 mV of Vds at ss_cold, 160 mV above its Vdsat. The
tails are the tightest, but their replica loops hold their currents into triode. With the sensor
at 0.50 V, the low end of its accepted range, the OTA tail has 105 mV of Vds at ss_cold (gain 2)
and the output common mode is within 1 mV. Below the range the replica's over-cancellation grows,
and the output common mode moves by +15 mV at 0.45 V, +67 mV at 0.40 V and -51 mV at 0.35 V at
ss_cold (runs of the cmrange bench with its ends moved, schematic, not kept; with the standard
tail and no body bias it fell by 31 mV at 0.45 V). Before the replica loops the accepted range
began at 0.57 V, and the output common mode fell by 26 mV at 0.50 V.

Reference noise
---------------

The comment on the nbias filter of sahla_bias (R1 100 kOhm, C1 0.5 pF) said it kept the
reference's noise off nbias in band. Its corner is near 3.2 MHz, above both loop bandwidths, so it
only keeps pick-up above them off nbias. The comment now says so and the filter is as it was.
Every bench feeds ibias from a noiseless source, so the noise bench was run once with the shot
noise of 5 uA added to the reference: a 10.346 kOhm resistor (2kT/(qI) at 27 C) whose noise
current a current-controlled source copies into ibias. At tt and over 10 mismatch samples the
reference noise added at most 0.0054 uV in quadrature to the 12.0 to 12.2 uV input-referred figure
(100 Hz to 100 kHz), and at most 0.42 uV to the 338 to 346 uV of differential output noise up
to 100 MHz; without mismatch it added nothing that the figures resolve. The reference noise
moves the tails and the feeds alike on both sides, so it reaches the differential output only
through mismatch. These were copies of the noise bench deck of the sign-off run, with the
extracted core, not kept.

Noise that the ADC samples
--------------------------

The ADC samples the amplifier's noise over its whole bandwidth and folds it into its first
Nyquist band. With the string at Ra = 20 kOhm and the ADC's 2 pF straight on the OTA outputs,
the differential output noise at gain 8, from .noise with the ADC switch closed and integrated
from 100 Hz to 100 MHz, was 343 uV at tt and 371 uV at ff_hot: 42.9 and 46.4 uV referred to the
input, against the 30 uV of row sampled_noise. The output density stayed near 270 nV/rtHz up to
about 1 MHz and fell at first order above it, so a third of the power lay between 1 and 10 MHz.
ngspice's per-device noise summary put half of the power in R1, a fifth in the OTA pair and a
tenth in the mirror loads. Four designs were run (the wide-band noise deck and the ac bench, at
the three corners):

1. Ra halved to 10 kOhm, the string 2.85 um wide so that it keeps twice the area of the 1.41 um
   string and with it the ratio matching: 309 uV at ff_hot (38.7 uV), short of the row.
2. The closed-loop bandwidth lowered by a larger Miller capacitor alone was estimated from the
   spectrum at ff_hot and not run: 30 uV needs 0.42 times the bandwidth, which puts the gain-8
   bandwidth at 393 kHz at ss_cold, below the specification's 400 kHz.
3. Ra halved, and a reservoir of 6 pF from each output to vss behind 20 kOhm outside the loop:
   27.6 uV at ff_hot. The output common mode then followed a vcm step through the same RC, and
   cm_step_settling read 0.98 us at ss_cold against 1 us.
4. Ra halved, and the reservoir as 3 pF across the outputs behind 20 kOhm a side
   (sahla_reservoir): the differential pole stays near 1 MHz, while the common mode sees only the
   ADC's 2 pF behind 20 kOhm. sampled_noise reads 24.5, 22.3 and 27.7 uV at tt, ss_cold and
   ff_hot, and cm_step_settling 0.30 us at worst. This is the design.

The reservoir is two MIM capacitors of 1.5 pF turned opposite ways, so that each output carries
one bottom plate. At the start of a track phase the ADC's capacitors, reset to vcm, take a quarter
of the differential output from the 6 pF that each side then sees, and the 20 kOhm restore it
with a time constant of 160 ns, about twelve of them within the 1.948 us track phase. The
series resistors add 4 uV input-referred (kT/C of 8 pF a side, by hand). The cost of the lower
string resistance is a heavier load on the OTA, which lowered the open-loop gain, and a gain
that depends twice as much on the sensor's resistance (next entry). The in-band noise of row
noise_g8 fell from 12.1 to 10.4 uV at tt, and the gain-8 bandwidth, which now includes the
reservoir's pole, from 1047 to 638 kHz at tt (538 kHz at ss_cold, 501 kHz at ff_passives_high).

Gain-error budget
-----------------

The gain from the sensor's open-circuit voltage is the resistance beyond the tap over the
sensor's 500 Ohm leg and the string before the tap. The sensor's leg does not follow the kit's
resistor corners, and at Ra = 10 kOhm it is 5 % of Ra instead of 2.5 %, so the passive corners
(about ±12 %) move the gain-8 ratio by ±0.6 %, and a lower string resistance also loads the OTA
more. With the ratios drawn at their nominal values, the ac bench read the gain-8 error as
-1.01 % at tt, -0.42 % at ss_cold and -1.88 % at ff_hot, and over the crossings from -2.07 %
(ss_passives_low) to -0.26 % (ff_passives_high). The ratios are now drawn above nominal by the
centre of that spread, 1.17 % at gain 8, 0.69 % at gain 4 and 0.46 % at gain 2, by shortening
R1, R2a and R2b (solved at the tt resistance of res_high_po, 143 Ohm + 113.9 Ohm/um at
2.85 um). That is a choice of the drawn ratios, not a trim.

The terms of the budget, from the ac and cmrange benches of ``make crossings`` (every corner and
crossing) and the mismatch runs of ``signoff run signoff/sahla.toml`` (3 sigma of 20 samples at
tt):

================================================  ==============  ==============  ==============
term                                              gain 8          gain 4          gain 2
================================================  ==============  ==============  ==============
corners and crossings, sensor at 0.6 V            -0.95 to +0.91  -0.54 to +0.52  -0.32 to +0.33
sensor common mode 0.50 or 0.75 V, worst shift    -0.18 to +0.07  -0.10 to +0.04  -0.05 to +0.02
ratio mismatch, 3 sigma                           ±0.32           ±0.18           ±0.12
sum                                               -1.45 to +1.30  -0.82 to +0.74  -0.49 to +0.47
================================================  ==============  ==============  ==============

The simulated extremes without mismatch, over every corner, crossing and both ends of the sensor's
common-mode range, are -1.13 to +0.94 % at gain 8 (-1.13 % at ss_passives_low with the sensor at
0.75 V), -0.63 to +0.54 % at gain 4 and -0.37 to +0.34 % at gain 2. Gains 4 and 2 meet a goal of
±1 % at every corner, crossing and 3 sigma. Gain 8 does not: it reads +0.74 % at ss_cold, +1.06 %
there with 3 sigma of mismatch, and reaches -1.45 % at the crossings. The spread is set by the
passives against the ideal sensor leg and by the loop gain, and centring cannot narrow it. A
sensor of 1.2 kOhm instead of 1 kOhm moves gain 8 by a further -1.0 %, gain 4 by -0.56 % and
gain 2 by -0.33 % (by hand from the ratios).

With every cell drawn, the string is 67 equal units of 1209.6 Ohm (81.04 kOhm against 89.36 kOhm
before; drawing the other cells, below), which holds the drawn ratios within 0.08 % but loads
the OTA more. ``signoff run crossings/sahla.toml --only spec`` then reads, over every corner,
crossing and both ends of the sensor's common-mode range, gain 8 from -1.45 % (ss_passives_low,
sensor at 0.75 V) to +0.91 % (ff_passives_high, 0.50 V), gain 4 from -0.84 to +0.47 % and gain 2
from -0.54 to +0.24 %; 3 sigma of mismatch at tt is -0.13 to +0.22 %, ±0.12 % and -0.15 to
+0.08 %. The spread has moved about 0.25 % down at gain 8 and is no longer centred; gains 4 and 2
still meet the ±1 % goal with their mismatch, gain 8 does not. Re-centring it would take other
unit counts, and no set of whole counts near the old total holds all three ratios (below).

Planted Miller fault no longer caught
-------------------------------------

The planted fault of the model row model_phase_margin drew the Miller capacitors at a quarter of
their value. With the reservoir between the OTA and the ADC's capacitors the OTA's own load is
lighter, and the quartered capacitors left 63.9, 67.7 and 60.8 degrees on the model at tt,
ss_cold and ff_hot (64.5, 68.4 and 61.1 degrees on the transistors), so the row no longer failed.
The design tolerates that slip now. The fault is now the capacitors entered with W = 4.4 um for
44 um, a tenth of their value, which leaves the model 49.5 degrees at tt and 46.7 at ff_hot
(``signoff sim signoff/sahla.toml model`` on a patched copy), and the row fails.

Start-up hold behind the reservoir
----------------------------------

The start-up bench held the IP's outputs at vss through the ramp to put the OTA in its second
stable state. Once the reservoir's 20 kOhm stood between those pins and the OTA outputs, the
hold no longer pulled the OTA outputs down, every run started cleanly, and the planted fault
clamp_open (the clamp's gates on vss) was not caught: 0.69 us at ss_cold. The bench now holds the
OTA outputs themselves (xdut.xamp.outp and outn), and with the clamp open the outputs stay
latched near vss at ss_cold (40 us, the end of the run).

With the OTA pair's body forward-biased (common-mode loop sign against a replica offset, above)
the pair conducts at the low inputs that held outputs give it with the sensor at 0.6 V, and the
fault clamp_open started at every corner in the faults check of ``signoff run
signoff/sahla.toml``, which then failed. The second state remains where the inputs start lowest:
with the sensor at 0.50 V, gain 2 and the OTA outputs held, the clamp-open circuit stays latched
at ss_cold (40 us), while the design settles in 1.60 us. The start-up bench now runs that case
as a fifth run (g2_held_low), and the fault fails row startup again.

Drawing the core
----------------

- LVS refused the schematic while the estimated wire loads were in sahla_core.sch (ideal
  elements can't be drawn). They were removed, and the extraction now carries the wiring.
- KLayout and Magic each found 106 licon.2 errors where the substrate rings of the pair rows
  overlap or abut. Each generated device cut its own contacts on its own grid. The cell is now
  flattened before the GDS is written, so the contacts are cut once from the merged tap.
- The poly contacts of the mirror's poly-only dummies had li only as wide as the contact (li.5,
  16 errors in KLayout and 64 in Magic). Each now has an li pad 0.08 um larger on every side.
- Magic found 1528 via.5a errors where a via1 of 0.26 um sits on device metal1 0.23 um wide.
  Each via1 now has its own metal1 pad, 0.03 um longer than the via along one axis.
- Magic's extraction gives each shorted end dummy of a pair row the whole diffusion area of its
  net (38.3 um2 on tail, 25.5 um2 on etail) while the pair fingers keep their own shares, so the
  tail nodes carry about twice their drawn junction area in the extracted netlist. That is about
  30 fF of extra capacitance on each tail node, which the whole-circuit rows include. The drawing
  was left as it is.

The mirror as a common centroid
-------------------------------

The first drawing of sahla_core drew the loads M3 and M4 as single 10-finger blocks 43.2 um
apart, with the diode M7 7.2 um off their centroid. A gradient between the loads reached the
OTA's offset, and one between the diode and the loads the mirror ratio. The diode node was three
ports (nd, nw and ndp) joined ideally one level up, so the route from the error pair's drain to
the diode and the wells was neither drawn nor extracted. stage1n also ran 49 um against 18 um
for stage1p (6.7 fF more), and the well line ran 0.15 um from vbg for 56 um (23.4 fF).

The core is now a column: the OTA pair at the bottom, the mirror in the middle and the error
pair at the top. Each mirror device is two units of five 5.5/0.7 um fingers, every unit in an
n-well of its own, in two rows of four wells (M7 M4 M3 M8 above, M8 M3 M4 M7 below), with a
poly dummy at each end of every unit. The diode and the loads are now the same size with no
trim. nd is one drawn net: a metal3 column from the error pair's drains, metal4 to the diode's
drains, and the six wells of M3, M4 and M7; the two wells of M8 are on its own drain, as the
schematic ties them. stage1p and stage1n run as mirror images in metal4 with a vss line between
them (57.67 and 57.41 fF in total on the extraction), vss and vdd lines run between vbg and the
well lines, and a p-tap ring surrounds the mirror. The cell is 37.89 x 46.98 um (1780.1 um2) with
421.0 fF of extracted wiring. The mirror ratio at 70 C reads 1.028 to 1.029 on the extraction,
against 1.017 to 1.018 for the trimmed first drawing (row mirror_ratio, ``signoff run
signoff/sahla_core.toml``).

``make centroids`` extracts the built GDS with Magic and prints each matched device's centroid,
the width-weighted mean of its fingers' positions (layout/centroids.py); the origin is the
cell's:

=============  ===========  =======  ======  ======
group          device       fingers  x (um)  y (um)
=============  ===========  =======  ======  ======
OTA pair       M1, M2       16 each  0.000   -5.300
error pair     M5, M6       16 each  0.000   32.800
mirror         M3, M4, M7   10 each  0.000   17.400
mirror         M8 (dummy)   10       0.000   17.400
=============  ===========  =======  ======  ======

Magic extracts the mirror wells as linear area capacitance only. The loop bench therefore adds
the kit's n-well diode (sky130_fd_pr__model__parasitic__diode_pd2nw) on nd at the six wells'
drawn area and perimeter (389.8 um2, 193.4 um), reads the diode-node pole from the admittance at
nd, and runs the common-mode loop again (row cm_phase_margin_well). From the loop bench in
``signoff run signoff/sahla.toml``, extracted core:

==================================  ========  ========  ========
figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
diode-node pole, extraction alone   20.6 MHz  21.8 MHz  19.5 MHz
diode-node pole, with the diode     16.9 MHz  17.4 MHz  16.4 MHz
common-mode margin, alone           68.6      72.8      64.5
common-mode margin, with the diode  66.5      70.5      62.7
==================================  ========  ========  ========

The drawing met these failures:

- Magic flagged met3.6 (minimum area) on the via stacks that take the vss shield up to metal4.
  Each stack now has a metal3 pad of 0.6 x 0.6 um.
- In the first draft the diode's drains reached nd only through the well lines. They now have a
  metal4 route of their own to the nd column.
- Magic's .ext file gives positions in the units of its extraction style. layout/centroids.py
  reads only the kit's ngspice() style, whose unit it knows, and fails on any other.
- signoff's flattened extraction renames nets, so ``make centroids`` runs an extraction of its
  own (layout/extract.tcl) on the built GDS.

Drawing the other cells
-----------------------

Every leaf cell is now drawn by a Magic Tcl script of its own (layout/CELL.tcl), and each has a
configuration of kind analog (signoff/CELL.toml) with a row on the cell alone. The drawing met
these failures:

- sahla_feedback: with the string as equal res_high_po units of 2.85 x 9.37 um, the gain-8 ratio
  read ±0.59 % of mismatch (3 sigma of 20 samples, schematic) against the ±0.32 % of the
  gain-error budget. The kit's mismatch of a unit falls as the root of its area, and R1 holds
  only 7 units. The units are now res_high_po_5p73, 5.73 x 20.07 um (four times the area):
  ±0.26 % on the schematic and -0.21 to +0.20 % on the extraction (row
  strings_ratio_g8_mismatch).
- sahla_feedback: Magic extracts poly resistors of 2.85 and 5.73 um width as the kit's
  fixed-width devices (res_high_po_2p85, res_high_po_5p73), whose resistance differs from the
  generic res_high_po at the same size (at 2.85 um, 130.4 Ohm + 113.56 Ohm/um against 143 Ohm +
  113.9 Ohm/um). The schematic now uses the fixed-width device, so the ratios solved on it hold
  on the extraction.
- sahla_feedback: whole units cannot give the three drawn ratios and the old total together. The
  67 units (R1 7, R2a 6, R2b 9, R3 45, 1209.6 Ohm each at tt, the sensor's 500 Ohm leg counted
  as 0.413 of a unit) give the gains 8.0935, 4.0258 and 2.0077 from the sensor, within 0.08 % of
  the drawn ratios, at a total of 81.04 kOhm, 9.3 % below the 89.36 kOhm before. A search over
  whole counts up to 380 units found no set within ±6 % of the old total that holds all three
  ratios within 0.12 %. The lower total loads the OTA more: gain 8 at ff_hot moved from -0.79 to
  -0.95 % on the schematic.
- sahla_stage2: the kit's MIM generator clamps W and L to 30 um unless wmax and lmax are given,
  so the 44 x 44 um Miller capacitors would have been drawn at 30 x 30 um. The script passes
  wmax 44 and lmax 44.
- sahla_switch: once drawn, gb led g by 61 ps at ss_cold (48 ps on the other edge), against 23 ps
  on the schematic: about 2 fF of wiring on the inverted select slowed the true path through the
  0.84/0.42 input inverter. The inverter is now 1.68/0.84, and the worst skew is 15 ps (row
  edge_skew, 50 ps at most).
- sahla_bias: the body via on the replica inputs' p-tap ring touched the inn gate line; LVS found
  the short, and the body joins the ring on its left side now.
- sahla_cmsense, sahla_bias: metal3 under or beside the MIM capacitors kept less than the 1.2 um
  from a bottom plate and 1.34 um from the capacitor layer that capm.2b and capm.11 ask, and a
  metal4 notch of 0.395 um lay against a top plate (met4.5b asks 0.4 um beside wide metal4). The
  capacitor rows moved up, C1 and C12 share one bottom plate on vss, and the notch is filled.
- The tap nodes of the drawn strings carry 14 to 32 fF (tap 14.4, tapa 18.5, tapc 25.9, tapb
  31.9 fF) against the 5 fF estimates of the schematic. The differential margin at ff_hot fell
  from 75.6 to 69.0 degrees with the drawn string alone.
- The replica-offset bench named the replica inputs M11 and M12 by their schematic instances; in
  the extraction each is two fingers with names of Magic's (x88, x91, ...), and ngspice stopped on
  the unknown device. measure.replica now names the fingers from the simulated netlist (nfets
  with their gates on inp or inn between tailgate and replica), and the bench adds the offset to
  each finger's own delvto.
- Three planted faults (clamp_open, miller_cap_tenth, replica_body_on_substrate) changed only the
  schematic, which the sign-off no longer simulates for a drawn cell. Each patch now changes the
  layout script with the schematic, so that the faulty cell still matches its schematic and the
  extraction carries the fault. miller_cap_tenth and replica_body_on_substrate are caught again;
  clamp_open is not, since the drawn amplifier starts in every run of the start-up bench without
  the clamp (4.17 us at most, at ss_cold). The clamp stays, the bench gained a run with gain 8
  held at 0.50 V, which does not catch the fault either, and the fault stands in signoff/pending.
- sahla (the assembled IP): the 1.2 um via4 landings on the bias's 0.4 um input lines left a
  0.245 um notch against the bias's 2 um edge pads (met4.2 in both decks). Each landing now spans
  the pad's full height and runs into it.
- sahla: Magic sees sahla_feedback as 66.445 um tall, 0.005 um more than its label positions
  suggest, so the mirrored lower string hung 0.005 um below the IP's origin. It is placed at
  66.445.

The model
---------

Figures in this section come from runs of the model bench and its block decks with the extracted
core.

- In ngspice's ac analysis the Verilog-A model beside the 1 MH servo inductors of the open-loop
  bench gave a gain that rose with frequency, to 2e7 at 1 GHz. benches/model/ota_ac.sp closes the
  dc loop through 1 TOhm resistors instead, which give the transistors the same open-loop gain
  (61.90 dB at tt) as the inductors.
- The same resistors stopped the transient at tt with "timestep too small" at 1 GOhm, and at
  1 TOhm the run took 205 s against 14 s at ff_hot, so benches/model/ota_tran.sp keeps the
  inductors.
- Under the planted Miller fault at ss_cold, ngspice wrote repeated time points into the step
  data, measure.wrdata rejected the file and the bench stopped, which counts as a fault not
  caught. ota_tran.sp now puts both transients on even time steps with ``linearize``. The
  sampled sweep deck does not: there it smeared the track edge and moved the 20 kHz THD from
  -86.9 to -82.1 dB.
- The first model let the cubic term fold the output back near the ends of its span, and let the
  common-mode loop wind up while the outputs clipped, so the fit did not converge at ss_cold under
  the fault. The cubic term now acts on a signal held within the span, the first stage
  saturates at three spans, and the common-mode correction is limited to 0.25 V.
- OpenVAF reserves ``slew`` and ``input``, so they can't name parameters or variables.
- A deck run by hand without the .spiceinit that signoff gives ngspice (compatibility mode hsa)
  read an open-loop gain of 1330 instead of 1245, and a hand run of the model bench moved the
  transistors' THD by 2.3 dB. signoff writes that file into its run folder and points ngspice at
  it through SPICE_USERINIT_DIR. The model bench now writes its own copy of the five settings
  (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa) and points every run at
  it, so a start-up file elsewhere no longer reaches it (tests/test_model_bench.py). Run by hand
  at tt on the netlists of ``signoff sim signoff/sahla.toml model``, it printed all 71 figures
  exactly as that run did.

The model's comparison on figures that its fit does not set met these failures (runs of the model
bench from a scratch configuration, extracted core, not kept):

- The transistors' open-loop HD3 at 0.2 V per side falls with frequency: -51.2 dB at 4 kHz,
  -62.5 dB at 20 kHz and -71.6 dB at 100 kHz at tt. The model's static cubic held it at -62.5 to
  -63.7 dB, and its closed-loop THD at gain 8, 100 kHz read -73.1 dB against -79.2 dB. Inside the
  Miller integrator the output stage's nonlinearity is divided by the local loop gain, which rises
  above the dominant pole. The model now has a cubic term in the dominant pole's leak beside the
  output's, both fitted at 20 and 100 kHz.
- A least-squares fit of both cubic terms to the complex harmonics left the 20 kHz harmonic
  1.0 dB low (-63.5 against -62.5 dB). The fit now matches both magnitudes, and the phase at
  100 kHz stays 19 degrees off (155 against 174 degrees at tt). Newton's method on the magnitudes,
  started from zero, found no solution in the first round at tt; it starts from the least-squares
  fit.
- A two-round estimate of each figure's exponent against its parameter, used at first for every
  scaled figure, read the gain's exponent while the output resistance moved, and overshot the
  gain by 4.7 % in the third round. It serves only the closed-loop slew rate, which follows the
  model's limit only in part.
- The 1 % settling of the vcm step read -37.8 % against the transistors at ff_hot, with a loop of
  an integrator, a pole and a zero fitted to the closed response from vcm to the output common
  mode (0.03 to 5 times its bandwidth): the transistors' step overshot 1.52 % at the pins and
  decayed slowly, the model's 0.73 %, so the model entered the 1 % band at the first pass. Three
  attempts: the same loop fitted from 0.1 to 2 times the bandwidth read -37.2 %; a doublet added
  to the closed response and fitted to it by Levenberg-Marquardt (a script, not kept) found it
  at 1.7 MHz with the residual unchanged; the loop gain T = H/(g - H) fitted in logarithms, where
  the doublet weighs as much as the crossover, puts a lag doublet at 1.19 and 1.34 MHz at ff_hot,
  and the row reads +3.6 %.
- Corrected pole by pole through their reciprocals, the doublet's pole and zero moved together,
  and the model's loop gain was still 0.68 % off after eight rounds at tt. The common-mode
  parameters are now fitted again each round to their own loop gain times the ratio that the
  model still lacks, and every corner converges in five rounds.
- The loop-gain fit stopped at ss_cold in the fourth round on a singular matrix, where the
  doublet's pole and zero nearly met. Its step is now a damped least-squares solution.
- The model bench's test read the title of benches/ac.sp, which the gain-4 change altered. The
  bench runs its own closed-loop deck (benches/model/closed_ac.sp) at gains 8, 4 and 2.
- In ``make crossings`` row model_thd_100k misses at ss_cold_high: the transistors read -85.5 dB
  at gain 8, 100 kHz and 0.8 Vpp, and the model -88.0 dB, 2.56 dB apart against ±2 dB. At this
  crossing the higher supply gives the output stage its headroom, and the distortion is 28 dB
  lower than at ss_cold, where the two agree within 0.36 dB. The phase of the model's open-loop
  third harmonic at 100 kHz lies 13 to 21 degrees from the transistors' at the sign-off corners;
  whether that or another part of the fit makes the 2.56 dB was not traced. The case stands in
  signoff/pending.
- In the same run the planted fault miller_cap_tenth was not caught, because under it the model
  bench stopped at ss_passives_low: the distortion fit found no pair of cubic terms that gives the
  transistors' third-harmonic magnitudes at both tones, and signoff counts a stopped bench as no
  catch. At the three sign-off corners the fault is caught. The bench was not changed; the case
  stands in signoff/pending.

Gain-control logic
------------------

- Icarus 13 drops an ``output`` argument of a task when it is bound to an array element with a
  variable index and the task waits on time. A small case returned 0 where 3 was due, and the
  first bench run counted no clock edges at all. The bench now takes such results through local
  variables.
- The first bench run reported 20 overlaps that ended on the old select. A reset pulse of one
  clock had fallen between two checks, so the checker never saw reset low and still expected the
  change in progress. The checker now latches every reset assertion between two checks.
- ngspice's d_cosim maps the first node of an instance's vector to the top bit of the Verilog
  port. With the wrapper's bits in the natural order, the clock landed on the gain input, the
  logic never started a change, and the ready node carried sel2. benches/gainctl_cosim.sv now names
  each bit in that order.
- d_cosim gives every output 0 at the operating point, before the logic has run. Both taps were
  then open, the OTA inputs floated, and ngspice found the operating point of the gain-change bench
  only by its transient fallback (gmin and source stepping failed at ff_hot, extracted). The
  wrapper now hands out sel2 inverted and a sky130_fd_sc_hd__inv_2 restores it, so the operating
  point has the logic's reset state (gain 2), and every corner converges directly.

The flow
--------

OpenROAD's own DRC check found 171 violations (shorts, spacing and minimum area) when it ran
after parasitic extraction in the same session, because the extraction splits the routed wires
that the check reads. The same database checks clean when the check runs first, and the router's
log ends with none, so flow/report.tcl checks DRC and antennas before it extracts.

Benches
-------

These failures were in the benches, not the circuit, and each was found because a figure disagreed
with hand analysis.

- The open-loop distortion bench first closed the dc loop from the outputs straight to the OTA
  gates. The input common mode then followed the output common mode, and the amplifier settled in
  its second stable state (outputs at 0.42 V, diode node at vdd). The dc loop now closes through
  the feedback taps.
- The same bench started its 64-sample window 40 us after a sine that starts at zero. The start
  transient of the open-loop pole near 7 kHz had not died out, and read as a second harmonic of
  -48 dB between two outputs that are exactly symmetric. The window now opens at 140 us and the
  second harmonic reads -83 dB.
- The first ringing measurement took the first maximum after the step as the first peak. A 5 ns
  edge on vcm couples a 0.1 mV bump into the output common mode ahead of the rise, so the
  common-mode ringing read 100 %. The first peak is now sought only after the response has passed
  half the step, and the figure reads 0.02 %.
- A dc test current of 1 uA in the tap-switch bench moved the tap by up to 40 mV and read 2.3 to
  2.9 kOhm at ss_cold. The bench forces an ac current only.
- In ngspice, ``alterparam a=1 b=2`` applies only the first assignment, without a message. The
  benches give each parameter its own line.
- The junction bench read the well current through a 0 V source between two ports of the core
  that spice/sahla_ota.spice joined, which the drawn core no longer has. It now reads each mirror
  device's source and drain junction currents ([ibs] and [ibd]) on the diode node. Under
  savecurrents the kit's devices give only [id], and ngspice saves nothing by wildcard, so
  measure.junction names every vector from the netlist in a script that the deck sources. A
  save command inside that script did not take effect, so the script sets a variable that the
  deck saves. The error pair's [id] came out negative where ngspice had swapped drain and source,
  so the measurement takes its sign from [vds].
- The function bench judged a sample only when the expected output had been steady for a whole
  period before it, so the first sample after each sensor step and the two after the gain change
  were dropped. It now judges a sample whose expected output stays within 1 mV, and whose ready
  stays high, through the track phase (1.948 us) before it: 21 of 23 samples.
- The open-loop distortion bench stalled at tt and ss_cold with the extracted core after the
  replica loops were added: near 20.23 us the time step fell to a few fs and stayed there, and
  the run met signoff's time-out. The stall went away when the coupling capacitors to the OTA
  inputs went from 1 F to 1 uF (8 Ohm at 20 kHz); what in the time-step control made 1 F stall
  was not traced. Each corner now runs in about 4 s. The model's transient deck
  (benches/model/ota_tran.sp) stalled the same way in the crossings run, on the model of the
  second fitting round at ff_hot_low (still running after 120 s, against 1.6 s with 1 uF), and
  has 1 uF too.
- crossings/table.py joined every value of a corner into its cell, which suits the two ends of a
  3 sigma row but wrote all 20 samples of psrr_mismatch into one cell. A row over every sample
  now gives its least and greatest.
- The first offset runs set the replica inputs' threshold shift with ``alter ...[delvto] = x``.
  Even x = 0 turned the signed loop gain at ss_cold and 0.50 V from +60 to -15, because the
  kit's instances already carry a delvto of their own from the corner and mismatch models (21 mV
  on M11 at ss_cold), which the alter replaced. Bench tailoffset reads each instance's delvto
  first and adds the offset to it.
- The divider and capacitor first placed in sahla_bias sat where existing label pins stood, and
  xschem joined the resistors' bodies to reference and etailgate; ``make netlist`` failed once
  and the netlist showed the wrong nets. The new devices now sit clear of the others, and the
  netlist was read for their nets.
- The gain-change bench first ran its transient three times in one ngspice session, once for
  each sensor level. d_cosim's Icarus simulation runs only once ("This VVP simulation has already
  run and can not be reused"): the second transient at tt read no gain change at all, and at
  ss_cold and ff_hot it hung. The netlist and control of the bench are now in
  benches/gainchange_common.sp, which gainchange, gainchange_low and gainchange_high include
  with their own sensor level, one transient each.
