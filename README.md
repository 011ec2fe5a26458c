# SAHLA

SAHLA is a fully differential programmable-gain amplifier for a sensor readout chip on SKY130. It
runs from a 1.2 V rail (1.14 to 1.26 V, 0 to 70 C), takes a 1 kOhm differential sensor biased at
0.6 V, and drives the 2 pF sampling capacitors of a SAR ADC. The gain is 2, 4 or 8, chosen on a
two-bit pin.

The amplifier is an inverting resistive-feedback stage around one two-stage Miller OTA. Each side
has one res_high_po string from the sensor to the opposite OTA output, and a transmission gate
connects one of its three taps to the OTA input. Outside the loop, 20 kOhm in series with each
output and 3 pF across the outputs (sahla_reservoir) put a differential pole near 1 MHz ahead of
the ADC. It cuts the amplifier's noise above the closed-loop bandwidth, which the ADC would
otherwise fold into its band, and it holds the charge that the ADC's track switch draws. The
output common mode follows vcm through a
common-mode loop whose error amplifier is loaded by a bulk-driven PMOS current mirror: every mirror
device sits in its own n-well with its bulk on the diode node, and its gate is biased so that the
diode's source-to-drain voltage, and with it the forward source-bulk voltage, stays near 0.25 V.
This gives the error pair its drain headroom at 1.14 V, where a gate-driven mirror would cost a
threshold voltage. The mirror follows K. J. Raut and R. V. Kshirsagar, "1V Differential Input
Stage with Bulk-Driven Current Mirror for Low-Voltage Operational Amplifier", Indian Journal of
Science and Technology, sections 2 and 3.

Both tail current sources, of the OTA pair and of the error pair, sit in sahla_bias and are held
against their drain voltage by replica loops. Each loop passes a 5 uA feed through a replica of
its pair's input device (gates on the OTA inputs, or on the reference net for the error pair)
into one tail unit, and sets the tail's gate so that the unit carries the feed with its drain
where the tail's drain is. The OTA pair sits in an isolated p-well on a deep n-well, held at 0.3
vdd by a divider in sahla_bias, and this forward body bias lowers its gate-source voltage by
57 mV at ss_cold with the sensor at 0.50 V, which the tail gets as drain voltage. The OTA tail is an lvt device in weak
inversion (200/1), and its replica inputs, whose body is on the pair's, run at twice the pair's
current density, so the replica over-cancels the tail's output conductance: the tail current
falls slightly as the input common mode rises, and the inner loop that the feedback strings close
through the tail is weak and negative. The common-mode loop keeps its sign with the replica
offset by 5 mV either way against the pair (design notes, common-mode loop sign against a replica
offset). The sensor's common mode may range from 0.50 to 0.75 V.

```
 vinp/vinn ──► sahla_feedback (x2) ── tap ──► sahla_core ──► sahla_stage2 ── outp/outn ──► sahla_reservoir ──► voutp/voutn ──► ADC
               string R1 R2a R2b R3,         OTA pair,       lvt PMOS CS,        │         20 kOhm a side,
               three lvt tap switches,       bulk-driven     NMOS sinks,         │         3 pF across
               lead capacitors               loads, error    Miller C + R,       │
                   ▲                         pair, diodes    start-up clamp      │
 sel2, sel4, ──► sahla_switch                    ▲  ◄──── cms ──── sahla_cmsense ◄┘
 sel8                                            │
 ibias ──────► sahla_bias ── tail, etail (replica loops), nbias, vbg (mirror gate replica), body
```

Each string runs from the sensor through R1 to tap A (gain 8), R2a to tap C (gain 4), R2b to tap
B (gain 2) and R3 to the opposite OTA output. It is 67 equal res_high_po_5p73 units of 1209.6
Ohm at tt (R1 7, R2a 6, R2b 9, R3 45), so each ratio is set by unit counts. With the sensor's
500 Ohm leg counted before tap A (0.413 of a unit), the gain at a tap is the resistance beyond it
over the resistance before it: 60/7.413 = 8.094, 54/13.413 = 4.026 and 45/22.413 = 2.008, that is
1.17 %, 0.65 % and 0.39 % above 8, 4 and 2, which cancels the typical error of the finite loop
gain (design notes, gain-error budget).

The datasheet is doc/datasheet.rst.

## Pins

| pin | direction | function | layout pin (um, IP's lower-left corner at 0, 0) |
|---|---|---|---|
| vdd, vss | supply | 1.2 V analog rail and ground | metal5 on the bottom edge: vdd x 238.4 to 241.6, vss x 98.4 to 101.6 |
| vdig | supply | 1.8 V logic supply for the switch drivers | metal4 on the left edge, y 116.1 to 116.9 |
| ibias | input | 5 uA reference current into the IP | metal4 on the left edge, y 93.82 to 94.62 |
| vcm | input | output common-mode reference, 0.6 V | metal4 on the bottom edge, x 289 to 291 |
| vinp, vinn | input | from the sensor | metal4 on the left edge: vinp y 219.43 to 220.43, vinn y 3.01 to 4.01 |
| voutp, voutn | output | to the ADC; voutp - voutn = gain x (vinp - vinn) at the sensor | metal4 on the right edge: voutp y 187.535 to 189.535, voutn y 184.035 to 186.035 |
| sel2, sel4, sel8 | input | tap selects at vdig level, active high, from sahla_gainctl; one is high except during a change, when two are | metal4 on the left edge, centred on y 108.0, 106.0 and 104.0 |

The IP is 395.94 x 223.445 um. Its views are the GDS and LEF that `make layout` writes
(build/layout/sahla.gds, build/layout/sahla.lef), the schematic netlist of the whole IP
(build/netlist/sahla_macro.spice, from `make netlist`) and an xschem symbol, xschem/sahla.sym,
with the pins in the order of the subcircuit (vdd vss vdig ibias vcm vinp vinn voutp voutn sel2
sel4 sel8). The symbol's instance includes sahla_macro.spice by name, so that file goes on the
simulator's include path.

## Gain-control logic

sahla_gainctl (rtl/sahla_gainctl.sv, SystemVerilog) drives sel2, sel4 and sel8. It runs on the
ADC's conversion clock from vdig and is synthesised to sky130_fd_sc_hd cells.

| port | direction | function |
|---|---|---|
| clock | input | ADC conversion clock, 4.096 MHz (16 clocks a 256 kS/s conversion) |
| reset_n | input | active-low reset; asserts at once, the state machine leaves reset two edges after release |
| gain[1:0] | input | asynchronous gain pin: 0 asks for gain 2, 1 for gain 4, 2 for gain 8; 3 holds the gain that stands |
| sel2 | output | gain-2 tap select, active high; high at reset |
| sel4 | output | gain-4 tap select, active high |
| sel8 | output | gain-8 tap select, active high |
| ready | output | high once the selected tap has settled for SETTLE clocks |

Code 3 asks for no gain of its own. The string carries only three taps, so the logic ignores the
request and keeps the target it has, and a stray code neither opens a tap that does not exist
nor starts a change that would drop ready.

The pin passes two synchroniser stages, and a third stage takes a new code only once two
successive edges agree on both bits. A pulse on either bit shorter than one clock period, and the
intermediate code of two bits that change up to one clock period apart, never change the gain.
The driver of the pin must change both bits less than one clock period apart: bits that change
exactly one period apart, each on a clock edge, can both be sampled as the intermediate code if
both samples resolve from metastability to it, and the logic then takes that code.
Every change, between any two gains, turns the new select on with the old one still on for
OVERLAP clocks (make before break), then releases the old one and raises ready SETTLE clocks
later. A change asked for during the overlap is taken up when the overlap ends, and a change
during the settle count restarts the change. Reset puts the amplifier at gain 2 with ready low
until the first settle count ends. The counts are parameters, OVERLAP = 2 and SETTLE = 16.

| interval, as the logic bench measures it | clocks |
|---|---|
| gain pin change to two selects high | 4 to 5, by the pin's phase to the clock |
| two selects high | 2 |
| old select low to ready | 16 |
| reset release to ready | 18 |
| pulse on either bit or both, rejected at every phase | up to 1 clock period |
| pulse on either bit or both, taken at every phase | 2 clock periods or longer |
| intermediate code while both bits change, rejected at every phase | bits up to 1 clock period apart |

The intervals are the same for all six changes among the three gains.

The logic bench (benches/gainctl_bench.sv, Icarus) compares sel2, sel4, sel8 and ready every
clock against a reference model of this timing (benches/gainctl_model.sv). At 16 pin phases it
moves the pin from each gain, and from code 3 with each gain standing, to every code, which
covers the six changes, requests of the present gain and code 3. It also covers pulses from
1/16 to 40/16 of a period at 16 phases on either bit and on both, both bits changing 1/16 to 16/16
of a period apart in both orders at 16 phases, changes during the overlap and the settle count,
changes during reset, reset during a change, and 4000 seeded random events. It checks the
invariants directly: never every select low, two high only for the overlap and never three, the
old select kept on until the overlap ends, ready only after the settle count. The reset test
(benches/gainctl_reset.sv) drives the pin bits with x and z, both bits or one of them, around
six reset instants and counts every unknown bit of the four outputs from the first edge after
reset. The whole-circuit benches function and gainchange run the same RTL inside ngspice through
d_cosim (Icarus, benches/gainctl_cosim.sv: one input vector of clock, reset_n and the two gain
bits, one output vector of the inverted sel2, sel4, sel8 and ready), with the kit's
sky130_fd_sc_hd cells driving sel2 (an inverter, fed the inverted select), sel4 and sel8
(buffers) from vdig. d_cosim gives every output 0 at the operating point, so the inverted sel2
starts the run in the logic's reset state, gain 2, instead of with every tap open.

flow/run.sh takes the logic through the kit's stock OpenROAD flow (ORFS, platform sky130hd) to a
routed layout, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries and a 5 % derate on
cell and net delays. flow/sahla_gainctl.sdc clocks it at 20 ns, far shorter than the 244 ns period
of the conversion clock, and gives the written reasons for the asynchronous inputs. The flow's own
LVS is left out because it fails as installed on this machine. The routed block holds 119 cells
and 31 tap cells on a 57.38 by 57.38 um die. In the last run of flow/run.sh its worst setup slack
is 1.147 ns (slow corner, the 2 ns bound from reset_n) and its worst hold slack 0.109 ns (fast
corner, within the gain pin's synchroniser), with no DRC or antenna violation after routing.

## Sensor common-mode range

The sensor's common mode may lie from 0.50 to 0.75 V. At 0.50 V the OTA tail has 105 mV of Vds
at ss_cold (gain 2), near its saturation with the pair's forward body bias, and its replica loop
holds its current. Below the range the replica's over-cancellation grows: the output common mode
moves by +15 mV at 0.45 V and +67 mV at 0.40 V at ss_cold, and falls by 51 mV at 0.35 V (runs of
the cmrange bench with its ends moved, schematic netlists, not kept). The project rows
sensor_cm_low_* (0.50 V) and sensor_cm_high_* (0.75 V) hold the gain errors and the output common
mode at both ends at every corner, and the tap switch, common-mode loop gain and phase margin,
common-mode supply rejection and gain-change overshoot rows are taken at both ends too.

## Results

Every figure below comes from `signoff run signoff/sahla.toml` (the sign-off of `make check`),
which simulates every leaf cell from its extraction (capacitance only); the source column says so
as "extracted". In the function and gain-change benches the bench's own standard-cell drivers
of the selects, which stand for the gain logic outside the IP, are simulated from the kit's SPICE
netlist, and signoff marks those rows as on the schematic; the IP's cells there are extracted
too. Mismatch rows take 20 seeded samples at tt and give the worst end of mean ± 3 sigma. Rows
from tap_switch_resistance_low down are the project's own. Every row passes. The
pending list (signoff/pending) holds, under keys of the project's own, the parts not built yet
(the chopped input stage, and the replica inputs drawn beside the OTA pair), one goal that is not
met: every gain within ±1 % at every corner, crossing and 3 sigma, which gain 8 misses (design
notes, gain-error budget), the misses of `make crossings` beyond the sign-off corners (below),
and one planted fault that is no longer caught (clamp_open, under its signoff key, so the run ends
in SIGNOFF OPEN).

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| gain_error_g2 | within ±2 % | -0.05 % | +0.18 % | -0.40 % | extracted |
| gain_error_g8 | within ±2 % | +0.05 % | +0.71 % | -0.94 % | extracted |
| gain_error_g2_mismatch | within ±2 % (3 sigma) | -0.15 to +0.08 % | | | extracted |
| gain_error_g8_mismatch | within ±2 % (3 sigma) | -0.13 to +0.22 % | | | extracted |
| thd (gain 8, 20 kHz, 0.8 Vpp) | -60 dB or less | -84.7 dB | -70.2 dB | -85.7 dB | extracted |
| bandwidth_g8 | 400 kHz or more | 635 kHz | 539 kHz | 737 kHz | extracted |
| noise_g8 (100 Hz to 100 kHz) | 25 uVrms or less | 10.3 uV | 10.1 uV | 11.0 uV | extracted |
| output_cm | within ±15 mV | -1.16 mV | -1.48 mV | -0.47 mV | extracted |
| output_cm_mismatch | within ±15 mV (3 sigma) | -9.8 to +6.5 mV | | | extracted |
| junction_current (70 C) | 1 % or less | 0.024 % | 0.042 % | 0.013 % | extracted |
| supply_current | 300 uA or less | 131.2 uA | | | extracted |
| dm_phase_margin (gain 2) | 50 degrees or more | 70.7 | 72.7 | 69.0 | extracted |
| cm_phase_margin | 50 degrees or more | 71.6 | 76.1 | 67.0 | extracted |
| dm_step_ringing | 2 % or less | 0 % | 0 % | 0 % | extracted |
| cm_step_ringing | 2 % or less | 0.062 % | 0.124 % | 0.023 % | extracted |
| startup | 20 us or less | 1.65 us | 1.95 us | 1.33 us | extracted |
| function_typical, function | 1 % or less | 0.03 % | 0.31 % | 0.43 % | extracted |
| offset_sigma (stretch) | 2 mV or less | 1.01 mV | | | extracted |
| dynamic_range (stretch) | 65 dB or more | 70.7 dB | 70.8 dB | 70.3 dB | model |
| model_bandwidth | within ±15 % | +0.52 % | +0.61 % | +0.49 % | model against extracted |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL in Icarus |
| flow_setup_slack, flow_hold_slack | 0 ns or more | 1.147, 0.109 ns | | | routed layout, slow and fast libraries |
| flow_drc, flow_antenna | 0 | 0, 0 | | | routed layout |
| tap_switch_resistance_low (sensor at 0.50 V) | 2 kOhm or less | 0.28 kOhm | 0.45 kOhm | 0.23 kOhm | extracted string (switch bench) |
| tap_switch_resistance_high (sensor at 0.75 V) | 2 kOhm or less | 0.39 kOhm | 1.28 kOhm | 0.28 kOhm | extracted string (switch bench) |
| ota_open_loop_hd3 (0.2 V per side) | -50 dB or less | -62.4 dB | -60.1 dB | -62.8 dB | extracted |
| gain_error_g4 | within ±2 % | -0.01 % | +0.36 % | -0.57 % | extracted |
| gain_error_g4_mismatch | within ±2 % (3 sigma) | -0.12 to +0.12 % | | | extracted |
| bandwidth_g4 | 400 kHz or more | 827 kHz | 678 kHz | 1010 kHz | extracted |
| thd_g4 (gain 4, 20 kHz, 0.8 Vpp) | -60 dB or less | -88.9 dB | -70.8 dB | -89.8 dB | extracted |
| dm_phase_margin_g4 | 50 degrees or more | 78.8 | 80.5 | 77.0 | extracted |
| gain_change_gain_error_g4 | within ±2 % | -0.01 % | +0.36 % | -0.57 % | extracted |
| sampled_noise (100 Hz to 100 MHz over 8) | 30 uVrms or less | 23.8 uV | 21.8 uV | 26.8 uV | extracted |
| cm_step_overshoot (20 mV on vcm) | 10 % or less | 0.52 % | 0 % | 1.64 % | extracted |
| cm_step_settling (to 1 %) | 1 us or less | 0.24 us | 0.30 us | 0.33 us | extracted |
| cm_phase_margin_well (kit's n-well diode on nd) | 50 degrees or more | 69.6 | 74.0 | 65.3 | extracted |
| cm_loop_gain_low (signed, 10 Hz, sensor at 0.50 V) | 10 or more | +185.6 | +69.4 | +355.8 | extracted |
| cm_loop_gain_high (signed, 10 Hz, sensor at 0.75 V) | 10 or more | +1403 | +1421 | +3435 | extracted |
| cm_loop_gain_magnitude_low, _high | 10 or more | 185.6, 1403 | 69.4, 1421 | 355.8, 3435 | extracted |
| sensor_cm_low_output_cm (0.50 V) | within ±15 mV | -0.21 mV | 1.16 mV | -0.07 mV | extracted |
| sensor_cm_high_output_cm (0.75 V) | within ±15 mV | -1.33 mV | -1.77 mV | -0.39 mV | extracted |
| sensor_cm_low_gain_error_g2, _g4, _g8 | within ±2 % | -0.03, +0.02, +0.10 % | +0.20, +0.40, +0.78 % | -0.38, -0.54, -0.89 % | extracted |
| sensor_cm_high_gain_error_g2, _g4, _g8 | within ±2 % | -0.08, -0.06, -0.05 % | +0.11, +0.23, +0.44 % | -0.43, -0.62, -1.03 % | extracted |
| gain_change_settling (margin before ready) | 0 us or more | 2.95 us | 2.71 us | 3.15 us | extracted |
| gain_change_overshoot | 1 % or less | 0.003 % | 0.001 % | 0.006 % | extracted |
| gain_change_gain_error_g8, _g2 | within ±2 % | +0.03, -0.05 % | +0.68, +0.18 % | -0.95, -0.40 % | extracted |
| overload_recovery | 3.9 us or less | 1.04 us | 1.25 us | 0.88 us | extracted |
| psrr_common_mode (10 kHz) | 40 dB or more | 51.8 dB | 49.3 dB | 52.4 dB | extracted |
| psrr_mismatch (10 kHz, every sample) | 60 dB or more | 77.2 dB least | | | extracted |
| cm_phase_margin_low (sensor at 0.50 V) | 50 degrees or more | 72.1 | 77.1 | 67.6 | extracted |
| cm_phase_margin_high (sensor at 0.75 V) | 50 degrees or more | 70.7 | 75.3 | 65.9 | extracted |
| cm_loop_gain_offset_plus_low (replica +5 mV, 0.50 V) | 10 or more | +231.8 | +93.6 | +414.1 | extracted |
| cm_loop_gain_offset_minus_low (replica -5 mV, 0.50 V) | 10 or more | +150.6 | +52.7 | +307.5 | extracted |
| cm_loop_gain_offset_plus_high (replica +5 mV, 0.75 V) | 10 or more | +1534 | +1603 | +7456 | extracted |
| cm_loop_gain_offset_minus_high (replica -5 mV, 0.75 V) | 10 or more | +1288 | +1268 | +2308 | extracted |
| psrr_common_mode_low (sensor at 0.50 V) | 40 dB or more | 50.0 dB | 42.2 dB | 52.2 dB | extracted |
| psrr_common_mode_high (sensor at 0.75 V) | 40 dB or more | 51.9 dB | 49.7 dB | 52.4 dB | extracted |
| gain_change_overshoot_low (sensor at 0.50 V) | 1 % or less | 0.0029 % | 0.0006 % | 0.0056 % | extracted |
| gain_change_overshoot_high (sensor at 0.75 V) | 1 % or less | 0.0038 % | 0.0008 % | 0.0080 % | extracted |
| gain_change_overshoot_mismatch | 1 % or less (3 sigma) | 0.0040 % | | | extracted |
| model_phase_margin (the model at gain 2) | 50 degrees or more | 70.4 | 72.4 | 68.7 | model |
| model_settling (0.1 % of a 0.8 V step, gain 2) | within ±10 % | +0.33 % | +0.06 % | +1.03 % | model against extracted |
| model_thd_100k (gain 8, 100 kHz, 0.8 Vpp) | within ±2 dB | -0.70 dB | +0.17 dB | -0.81 dB | model against extracted |
| model_cm_settling (1 % of a 20 mV vcm step) | within ±25 % | +2.2 % | +2.7 % | +2.1 % | model against extracted |

The sampled noise is the whole output noise that the ADC folds into its first Nyquist band at
256 kS/s, referred to the input at gain 8. Against a full-scale sine (0.8 Vpp differential at the
output) it gives a dynamic range of 63.4 dB at tt, 64.2 dB at ss_cold and 62.4 dB at ff_hot as
the ADC samples it, from the noise bench on the transistors; in the specification's band of
100 Hz to 100 kHz the model gives 70.7, 70.8 and 70.3 dB (row dynamic_range). The kT/C noise of
the ADC's own 2 pF sampling capacitors, 64 uV differential at 27 C, is the ADC's and is not
included.

The function bench runs the whole circuit, with the logic in d_cosim and the ADC clocked, through
27 conversions with sensor steps and three gain changes while the ADC converts: 2 to 4, 4 to 8
(both pin bits at once) and 8 to 2. It judges every sample whose expected output stays within
1 mV, and whose ready stays high, through its whole track phase (the 1.948 us up to the sample),
so a sensor step during the hold phase does not exclude the sample after it. It leaves out seven
of its 27 samples: the first conversion after reset, whose track phase opens 43 ns before ready
rises, and at each gain change the conversion during which the pin changes (the expected output
steps in its track phase) and the next one, tracked while ready is low.

The junction row sums the source and drain junction currents of the mirror devices whose bulk is
the diode node, as ngspice reports them for each device ([ibs] and [ibd]), and divides the sum
by the drain current of the error pair's device on that node (measure.junction, which names every
vector from the simulated netlist, so it reads the extracted fingers as they come).

Each drawn cell is judged alone by a configuration of its own, and the assembled IP by
signoff/sahla_macro.toml, each with its DRC, LVS, extraction and a row (Layout, below); all end in
SIGNOFF PASS. The core's row is the bulk-driven mirror's current ratio at 70 C (mirror_ratio,
0.95 to 1.05): 1.029 at tt, 1.028 at ss_cold and 1.029 at ff_hot on the extraction. The diode and
the loads are equal units with no trim, so the ratio carries the effect of the loads' larger
source-to-drain voltage (design review, case 6).

The rows that moved with the drawing of the other cells are below, at their worst corner,
against the sign-off at commit 1082944, where only sahla_core was drawn and the other cells were
simulated from their schematics with estimated wire loads (the figures that this table had
before). The other rows moved by less than 1 % or, for the output common-mode rows, by 0.5 mV or
less.

| row | corner | core drawn, other cells from schematics | every cell extracted |
|---|---|---|---|
| dm_phase_margin | ff_hot | 75.6 | 69.0 |
| dm_phase_margin | tt | 79.2 | 70.7 |
| dm_phase_margin_g4 | ff_hot | 81.9 | 77.0 |
| model_phase_margin | ff_hot | 75.3 | 68.7 |
| cm_phase_margin | ff_hot | 67.9 | 67.0 |
| gain_error_g8 | ff_hot | -0.79 % | -0.94 % |
| gain_error_g4 | ff_hot | -0.44 % | -0.57 % |
| gain_error_g2 | ff_hot | -0.27 % | -0.40 % |
| sensor_cm_high_gain_error_g8 | ff_hot | -0.87 % | -1.03 % |
| gain_error_g8_mismatch | tt, 3 sigma | +0.43 % | +0.22 % |
| gain_error_g4_mismatch | tt, 3 sigma | +0.35 % | +0.12 % |
| function | ff_hot | 0.36 % | 0.43 % |
| startup | ss_cold | 1.67 us | 1.95 us |
| cm_step_overshoot | ff_hot | 1.52 % | 1.64 % |
| cm_step_settling | ff_hot | 0.30 us | 0.33 us |
| cm_step_ringing | ss_cold | 0.060 % | 0.124 % |
| junction_current | ss_cold | 0.029 % | 0.042 % |
| output_cm_mismatch | tt, 3 sigma | -9.3 mV | -9.8 mV |
| offset_sigma | tt | 1.41 mV | 1.01 mV |
| psrr_mismatch | tt, least sample | 79.4 dB | 77.2 dB |
| sampled_noise | ff_hot | 27.5 uV | 26.8 uV |
| cm_loop_gain_offset_plus_high | ff_hot | +8501 | +7456 |
| model_settling | ff_hot | +0.55 % | +1.03 % |

The differential margins fall with the capacitance of the drawn strings' tap nodes (14 to 32 fF
against 5 fF estimated). The gain errors at ff_hot moved with the new string, 67 equal units
of 81.04 kOhm against 89.36 kOhm before: on the schematics alone (`signoff sim` of the ac bench,
not kept) it moved gain 8 at ff_hot from -0.79 to -0.95 %, of which the drawn ratios account for
0.005 %; the heavier load on the OTA is the likely rest, which was not run apart (design notes,
drawing the other cells). The ratio mismatch falls with the larger units. The mismatch figures
of the whole amplifier also move because every extracted device is split into its fingers, each
with a mismatch draw of its own, so the 20 samples fall differently.

The same rows at four crossings beyond the corners (slow and cold at high supply, fast and hot
at low supply, and passives against transistors both ways) are in doc/crossings.rst, from
`signoff run crossings/sahla.toml --only spec` with every cell extracted (`make crossings` runs
it whole, with the planted faults; that was not rerun since the other cells were drawn). Every
row is met there but two, so the run ends in SIGNOFF FAIL; each case stands in signoff/pending. At
ss_cold_high the model's THD at 100 kHz reads 2.59 dB below the transistors' (row
model_thd_100k, limit ±2 dB). At ff_passives_high, with the sensor at 0.75 V and the OTA replica
inputs offset by +5 mV, the signed common-mode loop gain reads -74859 (row
cm_loop_gain_offset_plus_high): the offset lies at the point of exact cancellation there (design
notes, common-mode loop sign against a replica offset). The model's settling of a vcm step, 26.4 %
off at ss_passives_low before, now reads 3.7 % there. In the last whole run, before the other
cells were drawn, the faults check failed too: under the planted fault miller_cap_tenth the
model bench stopped at ss_passives_low, where its distortion fit found no cubic terms that give
the transistors' magnitudes, and signoff counts a stopped bench as no catch (also in
signoff/pending). The gain-8 bandwidth at the crossings is 502 kHz at least (ff_passives_high)
and the sampled noise 26.9 uV at most (ff_hot_low). The least signed common-mode loop gain at
10 Hz there is +68.2, at ss_passives_low with the sensor at 0.50 V.

The noise figure is from `.noise` with the ADC switch held closed; ngspice has no periodic noise
analysis, so the noise of the clocked circuit is an estimate from it.

## Model

model/sahla_ota.va is a Verilog-A model of the OTA (sahla_core, sahla_stage2, sahla_cmsense and
sahla_bias together), compiled by OpenVAF. It carries a transconductor with a tanh limit into the
dominant pole (the limit current over the pole capacitance is the slew rate), a cubic term in that
pole's leak, a second pole, a cubic term at the output, soft clipping of each output, an output
resistance, the input capacitance, a common-mode loop that holds the outputs on vcm, and
input-referred white and 1/f noise. The common-mode loop is an integrator with a zero, behind a
pole and a doublet (a pole and a zero near each other). In model/sahla.spice it is closed by the
real sahla_feedback, sahla_switch and sahla_reservoir cells, and every bench adds the ADC load, so
its closed loop is set by the kit's resistors and capacitors exactly as the transistors' is.

The transistors' open-loop third harmonic falls above the dominant pole: at 0.2 V per side it
reads -51.2 dB at 4 kHz, -62.5 dB at 20 kHz and -71.6 dB at 100 kHz at tt (the extracted core
with the other cells from their schematics, a design run of benches/model/ota_tran.sp at more
tones, not kept). Inside the Miller integrator the
output stage's nonlinearity is divided by a local loop gain that rises above that pole. The
model's cubic term in the leak of its dominant pole does the same, and its cubic term at the
output sets what is left at high frequency.

The bench `model` (python3 -m model.bench, a command bench of signoff) fits the model at each
corner. It runs the block benches of benches/model on the transistors: open-loop ac with the real
load (ota_ac.sp), a dc sweep for the output limits (ota_dc.sp), the open-loop third harmonic at
0.2 V per side at 20 and 100 kHz (ota_tran.sp), .noise for the white level and the 1/f corner,
and steps of the closed amplifier at gain 2 (step.sp). It starts the model from those figures,
reruns the same benches on the model and corrects its parameters until each figure agrees (five
rounds at every corner), and checks that .noise sees both noise sources. The two cubic terms are
set together, so that the magnitude of the third harmonic agrees at both tones. The slew rate is
set so that the 20 to 80 % slope of a 0.8 V differential step at the OTA outputs, at gain 2,
agrees. The common-mode loop is fitted to the loop gain T = H/(g - H) that the response H from vcm
to the output common mode implies (g is H at 1 kHz), from 0.01 to 2 times its -3 dB bandwidth, and
the model's loop gain agrees within 0.5 % over that band. measure/fit.py holds the fitting code
and measure/agreement.py the comparisons.

The bench then compares the model with the transistors on figures that its fit does not set, with
the amplifier closed by the real strings, switches, reservoir and ADC load: the closed-loop ac at
gains 8, 4 and 2 (benches/model/closed_ac.sp; the gain-8 bandwidth is row model_bandwidth), the
noise (benches/noise.sp), the loop at gain 2 (benches/model/loop.sp), the 0.1 % settling of the
0.8 V differential step at the IP outputs and the 1 % settling of a 20 mV step on vcm
(benches/model/step.sp, each step up and down, the worse error judged), and the THD of the ADC
samples at gain 8, 100 kHz and 0.8 Vpp (benches/model/thd_sweep.sp). ngspice reads the settings of
signoff's .spiceinit (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa) from a
copy that the bench writes into its own folder, so a run by hand gives the same figures as a run
under signoff.

The figures below come from the model bench of `signoff run signoff/sahla.toml` at each corner:
the transistors are every cell's extraction, against the model fitted to them.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bandwidth at gain 8, transistors / model | 635.2 / 638.4 kHz | 539.1 / 542.4 kHz | 737.0 / 740.6 kHz |
| bandwidth at gain 4, transistors / model | 826.6 / 830.8 kHz | 677.8 / 681.6 kHz | 1009.6 / 1014.2 kHz |
| bandwidth at gain 2, transistors / model | 949.0 / 953.9 kHz | 756.9 / 760.6 kHz | 1214.9 / 1221.1 kHz |
| input-referred noise at gain 8, transistors / model | 10.35 / 10.36 uV | 10.08 / 10.10 uV | 10.96 / 10.96 uV |
| phase margin at gain 2, transistors / model | 70.7 / 70.4 | 72.7 / 72.4 | 69.0 / 68.7 |
| OTA open-loop HD3 at 20 kHz, transistors / model | -62.44 / -62.44 dB | -60.09 / -60.10 dB | -62.76 / -62.77 dB |
| its phase, transistors / model | 126.0 / 125.2 | 124.1 / 122.8 | 127.2 / 126.6 |
| OTA open-loop HD3 at 100 kHz, transistors / model | -71.42 / -71.40 dB | -69.01 / -69.01 dB | -71.55 / -71.52 dB |
| its phase, transistors / model | 176.7 / 156.4 | 167.0 / 152.4 | 180.9 / 158.5 |
| slew rate at the OTA outputs, gain 2, transistors / model | 3.59 / 3.59 V/us | 3.24 / 3.24 V/us | 3.92 / 3.92 V/us |
| 0.1 % settling, gain 2, 0.8 V step, transistors / model | 1.227 / 1.231 us | 1.547 / 1.548 us | 0.940 / 0.950 us |
| row model_settling (within ±10 %) | +0.33 % | +0.06 % | +1.03 % |
| THD at gain 8, 100 kHz, 0.8 Vpp, transistors / model | -78.24 / -78.94 dB | -57.43 / -57.26 dB | -80.28 / -81.09 dB |
| row model_thd_100k (within ±2 dB) | -0.70 dB | +0.17 dB | -0.81 dB |
| 1 % settling of a 20 mV vcm step, transistors / model | 0.242 / 0.245 us | 0.306 / 0.313 us | 0.332 / 0.337 us |
| row model_cm_settling (within ±25 %) | +2.2 % | +2.7 % | +2.1 % |
| dynamic range on the model | 70.7 dB | 70.8 dB | 70.3 dB |

Two cubic terms meet the magnitude of the open-loop third harmonic at both tones but not its
phase, which at 100 kHz lies 15 to 23 degrees from the transistors'; closed, the THD at 100 kHz
differs by 0.81 dB at most. The 0.1 % settling of the step is mostly the reservoir's: 20 kOhm a
side into 3 pF across the outputs and the 2 pF of each ADC side. The recovery from an overload is
not compared.

`make model-sweeps` runs THD against output amplitude (0.1 to 1.0 Vpp), frequency (1 to 100 kHz)
and gain on the model at tt and ss_cold into build/model/thd_sweep_tt.csv and
build/model/thd_sweep_ss_cold.csv, outside CI; closed by the extracted cells, the two corners ran
at once for about 70 minutes beside a CI run. The datasheet plots gain 2 and 8 at 20 kHz and gain
8 at 100 kHz at both corners; `make datasheet` runs the same sweep into build/datasheet. Its last
run, on the present design, read at gain 8 and 0.8 Vpp -85.2 dB at 20 kHz and -78.9 dB at 100 kHz
at tt, and -70.0 and -57.3 dB at ss_cold (`python3 -m model.sweeps --short` runs 20 and 100 kHz at
0.4 and 0.8 Vpp only, into its run folder).

## Layout

Every leaf cell is drawn by a short Magic Tcl script of its own (layout/CELL.tcl) that places the
kit's devices and wires them by hand, with the few drawing primitives that the scripts share (a
rectangle, a via1, a tap line and ring, a placement and a pin) in layout/primitives.tcl, and
layout/sahla.tcl places the seven cells, the string twice, into the IP, sahla, and wires them on
metal4 and metal5. `make layout` builds every GDS into build/layout, and the LEF of the IP,
build/layout/sahla.lef, which Magic writes with every metal but the pins as obstruction. Each leaf
cell has a configuration of kind analog (signoff/CELL.toml) that checks its DRC in KLayout and
Magic, its LVS against its schematic and its extraction, and runs a row on the cell alone at tt,
ss_cold and ff_hot. signoff/sahla_macro.toml does the same for the assembled IP against the whole
schematic (build/netlist/sahla_macro.spice, which `make netlist` joins from spice/ and the leaf
netlists), checks its LEF, and runs the gain at 1 kHz on its extraction. Figures from the last
`signoff run` of each configuration:

| cell | size (um) | area (um²) | wiring (fF) | row on the cell alone | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| sahla_core | 37.89 x 53.57 | 2029.8 | 556.5 | mirror_ratio (70 C) | 0.95 to 1.05 | 1.029 | 1.028 | 1.029 |
| sahla_feedback | 261.91 x 66.44 | 17401.3 | 509.4 | strings_ratio_g8 | within ±0.3 % | -0.005 % | -0.005 % | -0.007 % |
| | | | | strings_ratio_g8_mismatch (3 sigma) | within ±0.32 % | -0.21 to +0.20 % | | |
| sahla_stage2 | 97.72 x 72.40 | 7074.9 | 742.9 | stage2_gain (1 kHz, loaded) | 10 or more | 13.25 | 13.83 | 12.49 |
| sahla_cmsense | 111.94 x 60.70 | 6794.8 | 451.1 | sense_error_mismatch (every sample) | within ±1 mV | -0.21 to +0.12 mV | | |
| sahla_reservoir | 94.00 x 44.67 | 4198.5 | 184.6 | reservoir_pole | 0.7 to 1.4 MHz | 0.956 | 0.787 | 1.186 |
| sahla_switch | 25.72 x 8.60 | 221.2 | 36.2 | edge_skew (g against gb) | 50 ps or less | 14.9 | 11.4 | 10.2 |
| sahla_bias | 75.80 x 61.80 | 4684.4 | 672.5 | tail_ratio, etail_ratio | 3.6 to 4.4 | 3.876, 3.722 | 3.831, 3.780 | 3.911, 3.685 |
| sahla | 395.94 x 223.45 | 88468.8 | 4194.9 | macro_gain_error_g8 | within ±2 % | +0.053 % | +0.709 % | -0.935 % |

sense_error, the sense midpoint against the outputs' mean with no mismatch, is zero by the
symmetry of the network and is signed off too; the mismatch row is the one that tests the
drawing. The IP's area is its bounding box; the leaf cells fill 59 806 um² of it.

![sahla layout](doc/sahla_layout.png)

The strings span the top and the bottom of the IP with their pads facing the middle, where the
switch, the bias and the core sit in a row; stage2, with cmsense below it and the reservoir above,
stands in a column at the right. The core sits right of the strings' tap switches and the bias
under them, so that each tap drops straight down (or up) on metal5 onto the bias's inp or inn
line, 44.6 and 44.4 um, and runs on in metal4 into the core. The switch, the only cell on vdig,
sits at the left edge, 43.6 um from the nearest resistor or capacitor, beside the select pins,
where the gain logic is placed outside the IP. vss runs in metal5 straps along the bottom, left,
top and right edges with a spine through both strings' pads; vdd runs in a spine between the
strings over the bias and a strap along the bottom to stage2 and the core.

| cell | drawn as |
|---|---|
| sahla_feedback | 67 equal res_high_po_5p73 units of 5.73 x 20.07 um (R1 7, R2a 6, R2b 9, R3 45) in two rows with a dummy unit at both ends of each, every segment spread symmetrically about the rows' common centre; the three tap switches in one column beside the taps, their pfets in an n-well on vdd; the lead capacitors C9 and C3 beside them |
| sahla_stage2 | the sinks in two rows in common centroid (ABBAABBAABBA over BAABBAABBAAB) and the common-source pfets in one interdigitated row, with end dummies; the nulling resistors side by side on the centre line between the two Miller capacitors; the start-up clamp left of the rows |
| sahla_cmsense | each 500 kOhm resistor as 29 segments of 17.24 um, the four interdigitated (ABCDDCBA) with a dummy at each end; the four capacitors in one row, C1 C4 C5 C2 |
| sahla_reservoir | the two series resistors side by side between dummy strips; the 3 pF as two crossed halves side by side |
| sahla_switch | each driver's inverter between its true and complement devices, mirror images, g and gb rising in metal3 columns of equal length; the pfets' n-well on vdig |
| sahla_bias | the OTA tail and its replica unit in one row of 25 units of 5 um fingers (AABAA five times), the error tail and its replica likewise (AABAAAABAA), the reference mirror ABCDDCBA, the feed mirror in common centroid; the replica inputs M11 and M12 in an isolated p-well of their own on body; the body divider and R1, R2 as 52 straight segments; C1, C12 and C2 above them |

The strings carry 14 to 32 fF on their tap nodes (tap 14.4, tapa 18.5, tapc 25.9, tapb 31.9 fF)
against the 5 fF estimates that the schematic had. Inside the core, inn runs 32 um of metal4 to
its stub against 12 um for inp, since the core's inn stub lies on its far side.

sahla_core is a column, 37.89 x 53.57 um. The OTA pair sits at the bottom and the error pair at
the top, each two rows of two-finger units in common centroid (ABBAABBA over BAABBAAB) with a
dummy finger at both ends of every row. The error pair's rows sit in substrate rings on vss; the
OTA pair's rows sit in p-tap rings on body, an isolated p-well over a deep n-well, ringed by an
n-well on vdd and a substrate ring on vss. The mirror sits between them, ringed by a p-tap: each
of M3, M4, M7 (the diode) and M8 (the dummy diode) is two units of five 5.5/0.7 um fingers, every
unit in an n-well of its own with its n-tap and a poly dummy at each end, in two rows (M7 M4 M3 M8
over M8 M3 M4 M7). The diode node nd is one drawn net: the error pair's drains, the diode's drains
and the six wells of M3, M4 and M7. The wells of M8 are on M8's drain. stage1p and stage1n run as
mirror images in metal4 with a vss line between them.

`make centroids` extracts the built GDS with Magic and prints the centroid of each matched
device from its fingers' positions (layout/centroids.py):

| group | devices | fingers each | centroid (um) |
|---|---|---|---|
| OTA pair | M1, M2 | 16 | (0, -5.3) |
| error pair | M5, M6 | 16 | (0, 32.8) |
| mirror | M3, M4, M7, M8 | 10 | (0, 17.4) |

![sahla_core layout](doc/sahla_core_layout.png)

Both pictures are made by `make layout-plot` (layout/plot.py, with KLayout's Python module) from
the GDS, the core's with Magic's extraction for its device names, the IP's with the names of its
cells: every drawn layer from the deep n-well to metal5, contacts and vias, poly drawn hollow, a
scale bar and a legend.

## Planted faults

Each is a patch applied to a copy of the project by signoff, and each must fail its check.

| fault | slip | configuration | caught by |
|---|---|---|---|
| wells_to_vdd | the mirror wells tied to vdd instead of the diode node, in the schematic and in the drawing | sahla.toml | output_cm: 524 to 648 mV off |
| clamp_open | the start-up clamp's gates left on vss, in the schematic and in the drawing | sahla.toml | not caught since every cell is drawn: every start-up run settles without the clamp (4.17 us at most); it stands in signoff/pending |
| dummy_well_on_nw | the dummy diode's wells drawn on the well line of the other mirror wells | sahla_core.toml | lvs: the dummy's wells and drain join nd |
| miller_cap_tenth | the Miller capacitors entered with L = 4.4 um for 44 um, a tenth of their value, in the schematic and in the drawing | sahla.toml | model_phase_margin: 35.8 to 46.2 degrees |
| pulse_filter_dropped | the gain pin's third synchroniser stage taken without the agreement of the second | sahla.toml | logic_bench: 74185 failures |
| replica_body_on_substrate | the OTA replica inputs' body left on vss instead of the pair's body: in the drawing their deep n-well left out and their ring not joined to body | sahla.toml | cm_loop_gain_offset_plus_low: +2.5 at ss_cold |
| string_unit_narrow | the first unit of R1 drawn 2.85 um wide instead of 5.73 um | sahla_feedback.toml | strings_ratio_g8: -12.09 % |

## Use

On a machine with the tools below, two commands do the whole set-up from a clean clone:

```
make sim
make check
```

`make sim` builds the netlists, the logic for d_cosim, the layout and the Python environment,
then runs the whole-circuit function bench at tt and prints its figures (20 to 31 s on a clean
clone before the other cells were drawn; not timed since). `make check`, which `.ci/run` calls, builds everything, runs pytest and then the whole
sign-off: every drawn cell's configuration and the IP's end in SIGNOFF PASS, and
signoff/sahla.toml ends in SIGNOFF OPEN, its one failure being the planted fault clamp_open that
stands in signoff/pending.

```
make               # netlists, the logic's lint and benches, the d_cosim build, the layout and the model
make layout        # every leaf cell and the IP into build/layout (GDS, and the IP's LEF; Magic)
make layout-plot   # doc/sahla_core_layout.png and doc/sahla_layout.png from the GDS (KLayout)
make centroids     # the centroids of the matched devices, from Magic's extraction of that GDS
make logic         # lint of sahla_gainctl (Verilator, Yosys) and its Icarus benches
make cosim         # the logic compiled for ngspice's d_cosim
make model         # the Verilog-A model compiled by OpenVAF into build/model
make flow          # the logic through the stock OpenROAD flow, printing its four figures
make sim           # the whole-circuit function bench at tt, printing its figures
make check         # pytest, then signoff run on every configuration in signoff/
make crossings     # every row at the four crossings, into doc/crossings.rst (outside CI)
make model-sweeps  # THD against amplitude, frequency and gain on the model at tt and ss_cold (outside CI)
make datasheet     # the datasheet's table and curves from sign-off runs (outside CI)
```

`make check` is what `.ci/run` calls; it runs the drawn cells' and the IP's configurations one
after another beside signoff/sahla.toml. On a clean clone of commit 48ff592 with an empty HOME
and PATH=/usr/local/bin:/usr/bin:/bin (Debian's python3 3.13), the whole of `.ci/run` took
28 min 26 s on 8 cores, with `make datasheet` running beside it, and passed: 338 tests, eight
configurations in SIGNOFF PASS and signoff/sahla.toml in SIGNOFF OPEN. The run with the
machine's default PATH (pyenv's python3) was not repeated since the cells were drawn. The
project needs these tools, which are not installed by the project:

| tool | use |
|---|---|
| signoff | the sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice (with XSPICE, OSDI and d_cosim for Icarus) | every analog bench, run by signoff |
| xschem | netlists of the leaf cells |
| Magic | the layout script; with netgen, the extraction and LVS that signoff runs |
| netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff, and the layout picture (its Python module) |
| Icarus Verilog | the logic bench, the reset test and the logic inside ngspice |
| Verilator, Yosys | lint of the logic; Yosys also synthesises it in the flow |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the flow of the logic, platform sky130hd |
| OpenVAF | the Verilog-A model |
| SKY130 (sky130A under `$PDK_ROOT`) | devices, models, standard cells, xschem symbols and the Magic technology |

Python 3 with numpy and pytest runs the measurement and fitting code (`measure/`), which the
benches call after ngspice, and the model bench (`model/`). matplotlib draws the datasheet's
curves. make runs them in a virtual environment, build/python, made from `python3` (or the
`PYTHON` given to make) with that python's own packages in view, and puts its bin first on PATH,
so the benches' `python3` post scripts run in it too. Where that python lacks numpy, pytest or
matplotlib, make installs them into the environment with pip, from PyPI. Debian's python3 refuses
pip outside an environment and needs python3-venv to make one; `.ci/run` installs python3-venv,
python3-numpy, python3-pytest and python3-matplotlib with apt, so on Debian's python3 no pip runs.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a file: sahla_core, sahla_stage2, sahla_bias, sahla_cmsense, sahla_reservoir, sahla_feedback, sahla_switch; the symbol of the IP, sahla.sym |
| spice/ | sahla_amp (the blocks with each probe pair brought out) and sahla (the product, which joins the pairs) |
| benches/ | ngspice decks, one per bench (gainchange_common.sp is the part that the three gain-change decks share), the ADC load (adc_load.spice), the model's block decks (benches/model/) and the logic's Icarus benches |
| measure/ | measurement code used as the benches' post scripts |
| layout/ | one Magic script a leaf cell and one for the IP (sahla.tcl), the primitives they share, their make rules, the plot script and the centroid script of the core |
| rtl/ | sahla_gainctl in SystemVerilog and its make rules |
| flow/ | the OpenROAD flow of sahla_gainctl: configuration, constraints, hooks, the script and its report |
| model/ | the Verilog-A model of the OTA, the model bench, the sweeps and their make rules |
| datasheet/ | the generator of the datasheet's table and curves |
| tests/ | pytest tests of the measurement, fitting and datasheet code; tests/faults holds the planted faults |
| signoff/ | the configurations (sahla.toml for every locked row, one for each drawn leaf cell, sahla_macro.toml for the assembled IP), the locked limits and the pending list |
| crossings/ | the configuration of the crossings and the script that writes doc/crossings.rst |
| doc/ | the datasheet with its table and curves, design notes, the design review, the crossings table and the layout pictures |

`tests/cases/rlc_step.txt` and `tests/cases/divider_noise.txt` are written by ngspice from
`tests/cases/ngspice_cases.sp` (`make cases`).
