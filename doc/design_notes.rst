Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the design. Every
figure is from the schematic at tt unless the entry says otherwise, and "extracted" means the
whole circuit with the drawn sahla_core extracted and the other cells from their schematics. Figures of earlier sizings
come from design runs that are not kept in the project. Figures of the final design come from
``signoff run signoff/sahla.toml`` or from the bench named beside them.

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
and a tap slightly off 0.6 V. It is 1.8 um wide and reads 1.50 kOhm (1.62 kOhm at most over 20
mismatch samples).

Switch driver skew
------------------

The complement inverter of sahla_switch, sized at tt alone, left 26 ps between the true and
complement edges at ss_cold. Its size (0.52/1.55 um) now balances the three corners within 15 ps.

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
differential phase margin at ff_hot.

Common-mode loop gain negative at dc
------------------------------------

Tian's method at the sense node reads the common-mode loop gain as -78 at 10 Hz (phase -180
degrees) at tt, -37 at ss_cold and -133 at ff_hot, rising through -90 degrees near 100 kHz to a
normal crossover near 3 MHz. The loop opened at the sense node holds an unstable inner loop: the
output common mode reaches the OTA input through the feedback strings, moves the OTA tail drain,
and changes the tail current through the tail's output conductance (9.7 uS at tt, since the
tail has 64 mV of Vds above Vdsat). The inner loop is three times weaker at gain 8, where the tap
follows the output by 1/9 against 1/3 at gain 2, and the dc gain then reads -246 at tt. With an
ideal tail source in place of the tail the dc gain reads +3745 (phase 0), as for a plain
negative loop. With the sense node held at a fixed voltage the outputs latch at vss, which is the
second stable state that the start-up clamp covers; with the ideal tail they follow the sense
node with high gain instead. Closed, the loop is stable, because its dc gain stays above 1 by 31 dB or more at every
corner, and the phase margins of the loop bench hold. The modest dc gain shows in the output
common mode's answer to a change of vcm: a 20 mV step moves it by 19.4 mV at tt and 19.65 mV at
ff_hot, settled within 2 us and unchanged to 60 us (the step bench run to 60 us). The figures come from design runs of the
loop bench at the extracted core that are not kept in the project.

Current-source headroom
-----------------------

Vds minus Vdsat of every current source and pair, from the operating point of the dc bench with
the sensor at 0.6 V (schematic netlists, since device parameters need them), at the worst of the
three corners:

==================================  ===========  ============  ===========
device                              worst corner  Vds (mV)     margin (mV)
==================================  ===========  ============  ===========
OTA tail (sahla_bias M2)            ss_cold       106           33
error tail (sahla_bias M3)          ss_cold       96            23
replica sink (sahla_bias M4)        ss_cold       165           92
well sink (sahla_bias M5)           ss_cold       879           806
second-stage sink                   ff_hot        599           510
second-stage source                 ss_cold       540           419
mirror load                         ff_hot        417           337
mirror diode                        ff_hot        232           152
OTA pair                            ss_cold       333           288
error pair                          ss_cold       774           727
==================================  ===========  ============  ===========

The two tails are the tightest. They sit in weak inversion, where the drain current saturates
once Vds exceeds about four thermal voltages (94 mV at 0 C), so both carry nearly their share
at ss_cold, but their output conductance is high, which is the cause of the entry above. With the
sensor at 0.57 V, the low end of its accepted range, the OTA tail has 85 mV (12 mV above Vdsat)
at ss_cold, and the output common mode is 3.8 mV low (row sensor_cm_low_output_cm). Below
that the tail leaves the share of the error tail that the mirror assumes, and the output common
mode falls fast: -7.5 mV at 0.55 V and -26 mV at 0.50 V at ss_cold (a sweep of the sensor common
mode at gain 8 on the schematic, not kept in the project).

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
  read an open-loop gain of 1330 instead of 1245. Every figure of the model comes from signoff's
  runs.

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
