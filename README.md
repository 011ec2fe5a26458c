# SAHLA

SAHLA is a fully differential programmable-gain amplifier for a sensor readout chip on SKY130. It
runs from a 1.2 V rail (1.14 to 1.26 V, 0 to 70 C), takes a 1 kOhm differential sensor biased at
0.6 V, and drives the 2 pF sampling capacitors of a SAR ADC. The gain is 2 or 8, chosen on a pin.

The amplifier is an inverting resistive-feedback stage around one two-stage Miller OTA. Each side
has one res_high_po string from the sensor to the opposite output, and a transmission gate
connects one of its two taps to the OTA input. The output common mode follows vcm through a
common-mode loop whose error amplifier is loaded by a bulk-driven PMOS current mirror: every mirror
device sits in its own n-well with its bulk on the diode node, and its gate is biased so that the
diode's source-to-drain voltage, and with it the forward source-bulk voltage, stays near 0.25 V.
This gives the error pair its drain headroom at 1.14 V, where a gate-driven mirror would cost a
threshold voltage. The mirror follows K. J. Raut and R. V. Kshirsagar, "1V Differential Input
Stage with Bulk-Driven Current Mirror for Low-Voltage Operational Amplifier", Indian Journal of
Science and Technology, sections 2 and 3.

```
 vinp/vinn ──► sahla_feedback (x2) ── tap ──► sahla_core ──► sahla_stage2 ──► voutp/voutn ──► ADC
               string R1 R2 R3,              OTA pair,       lvt PMOS CS,           │
               lvt tap switches,             bulk-driven     NMOS sinks,            │
               lead capacitor                loads, error    Miller C + R,          │
                   ▲                         pair, diodes    start-up clamp         │
 sel2, sel8 ──► sahla_switch                     ▲  ◄──── cms ──── sahla_cmsense ◄──┘
                                                 │
 ibias ──────► sahla_bias ── tail, etail, nbias, vbg (replica)
```

The datasheet is doc/datasheet.rst.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V analog rail and ground |
| vdig | supply | 1.8 V logic supply for the switch drivers |
| ibias | input | 5 uA reference current into the IP |
| vcm | input | output common-mode reference, 0.6 V |
| vinp, vinn | input | from the sensor |
| voutp, voutn | output | to the ADC; voutp - voutn = gain x (vinp - vinn) at the sensor |
| sel2, sel8 | input | tap selects at vdig level, active high, from sahla_gainctl; one is high except during a change |

## Gain-control logic

sahla_gainctl (rtl/sahla_gainctl.sv, SystemVerilog) drives sel2 and sel8. It runs on the ADC's
conversion clock from vdig and is synthesised to sky130_fd_sc_hd cells.

| port | direction | function |
|---|---|---|
| clock | input | ADC conversion clock, 4.096 MHz (16 clocks a 256 kS/s conversion) |
| reset_n | input | active-low reset; asserts at once, the state machine leaves reset two edges after release |
| gain | input | asynchronous gain pin: 0 asks for gain 2, 1 for gain 8 |
| sel2 | output | gain-2 tap select, active high; high at reset |
| sel8 | output | gain-8 tap select, active high |
| ready | output | high once the selected tap has settled for SETTLE clocks |

The pin passes two synchroniser stages, and a third stage takes a new level only once two
successive edges agree, so a pulse shorter than one clock period never changes the gain. A
change turns both selects on for OVERLAP clocks (make before break), releases the old one, and
raises ready SETTLE clocks later. A change asked for during the overlap is taken up when the
overlap ends, and a change during the settle count restarts the change. Reset puts the amplifier
at gain 2 with ready low until the first settle count ends. The counts are parameters, OVERLAP
= 2 and SETTLE = 16.

| interval, as the logic bench measures it | clocks |
|---|---|
| gain pin change to both selects high | 4 to 5, by the pin's phase to the clock |
| both selects high | 2 |
| old select low to ready | 16 |
| reset release to ready | 18 |
| pin pulse rejected at every phase | up to 1 clock period |
| pin pulse taken at every phase | 2 clock periods or longer |

The logic bench (benches/gainctl_bench.sv, Icarus) compares sel2, sel8 and ready every clock
against a reference model of this timing (benches/gainctl_model.sv). It covers every gain
change, a request equal to the present gain, changes during the overlap and the settle count,
changes during reset, reset during a change, pulses from 1/16 to 40/16 of a period at 16 phases,
and 4000 seeded random events, and it checks the invariants directly: never both selects low,
both high only for the overlap, ready only after the settle count. The reset test
(benches/gainctl_reset.sv) drives the pin with x and z around six reset instants and counts
every unknown output bit from the first edge after reset. The whole-circuit benches function and
gainchange run the same RTL inside ngspice through d_cosim (Icarus), with the kit's
sky130_fd_sc_hd cells driving sel2 (an inverter, fed the inverted select) and sel8 (a buffer)
from vdig. d_cosim gives every output 0 at the operating point, so the inverted sel2 starts the
run in the logic's reset state, gain 2, instead of with both taps open.

flow/run.sh takes the logic through the kit's stock OpenROAD flow (ORFS, platform sky130hd) to a
routed layout, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries and a 5 % derate on
cell and net delays. flow/sahla_gainctl.sdc clocks it at 20 ns, far shorter than the 244 ns period
of the conversion clock, and gives the written reasons for the asynchronous inputs. The flow's own
LVS is left out because it fails as installed on this machine. The routed block holds 83 cells and
27 tap cells on a 48.98 by 48.98 um die. In the last sign-off run its worst setup slack is 1.303 ns
(slow corner, the 2 ns bound from reset_n) and its worst hold slack 0.107 ns (fast corner, within
the reset synchroniser), with no DRC or antenna violation after routing.

## Sensor common-mode range

The sensor's common mode may lie from 0.57 to 0.75 V. Below 0.57 V the taps pull the OTA tail
drain under about 85 mV at ss_cold, the tail current falls short of what the common-mode loop
assumes, and the output common mode drops fast (-7.5 mV at 0.55 V, -26 mV at 0.50 V). The
project rows sensor_cm_low_* and sensor_cm_high_* hold the gain errors and the output common mode
at both ends at every corner.

## Results

Every figure below comes from `signoff run signoff/sahla.toml` (the sign-off of `make check`),
which simulates the drawn sahla_core from its extraction (capacitance only) and the other cells
from their schematics. The source column says so as "extracted core". Mismatch rows take 20
seeded samples at tt and give the worst end of mean ± 3 sigma. Rows from tap_switch_resistance
down are the project's own. The run ends in SIGNOFF PASS, with no row pending.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| gain_error_g2 | within ±2 % | -0.28 % | -0.18 % | -0.44 % | extracted core |
| gain_error_g8 | within ±2 % | -0.75 % | -0.47 % | -1.19 % | extracted core |
| gain_error_g2_mismatch | within ±2 % (3 sigma) | -0.53 % | | | extracted core |
| gain_error_g8_mismatch | within ±2 % (3 sigma) | -1.12 % | | | extracted core |
| thd (gain 8, 20 kHz, 0.8 Vpp) | -60 dB or less | -86.9 dB | -70.7 dB | -88.8 dB | extracted core |
| bandwidth_g8 | 400 kHz or more | 987 kHz | 883 kHz | 1063 kHz | extracted core |
| noise_g8 (100 Hz to 100 kHz) | 25 uVrms or less | 12.2 uV | 12.1 uV | 12.8 uV | extracted core |
| output_cm | within ±15 mV | -0.93 mV | -0.66 mV | -0.54 mV | extracted core |
| output_cm_mismatch | within ±15 mV (3 sigma) | -6.2 mV | | | extracted core |
| junction_current (70 C) | 1 % or less | 0.0039 % | 0.0069 % | 0.0020 % | extracted core |
| supply_current | 300 uA or less | 111.9 uA | | | extracted core |
| dm_phase_margin (gain 2) | 50 degrees or more | 72.5 | 76.4 | 68.9 | extracted core |
| cm_phase_margin | 50 degrees or more | 69.0 | 72.1 | 65.3 | extracted core |
| dm_step_ringing | 2 % or less | 0.006 % | 0.001 % | 0.028 % | extracted core |
| cm_step_ringing | 2 % or less | 0 % | 0 % | 0 % | extracted core |
| startup | 20 us or less | 1.38 us | 1.63 us | 1.11 us | extracted core |
| function_typical, function | 1 % or less | 0.34 % | 0.22 % | 0.54 % | extracted core |
| offset_sigma (stretch) | 2 mV or less | 1.47 mV | | | extracted core |
| dynamic_range (stretch) | 65 dB or more | 69.3 dB | 69.4 dB | 69.0 dB | model |
| model_bandwidth | within ±15 % | +0.03 % | -0.04 % | +0.18 % | model against extracted core |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL in Icarus |
| flow_setup_slack, flow_hold_slack | 0 ns or more | 1.303, 0.107 ns | | | routed layout, slow and fast libraries |
| flow_drc, flow_antenna | 0 | 0, 0 | | | routed layout |
| tap_switch_resistance | 2 kOhm or less | 0.80 kOhm | 1.50 kOhm | 0.64 kOhm | schematic (switch bench) |
| ota_open_loop_hd3 (0.2 V per side) | -50 dB or less | -64.2 dB | -61.5 dB | -64.9 dB | extracted core |
| cm_step_overshoot (20 mV on vcm) | 10 % or less | 2.8 % | 1.7 % | 4.5 % | extracted core |
| cm_step_settling (to 1 %) | 1 us or less | 0.56 us | 0.49 us | 0.57 us | extracted core |
| sensor_cm_low_output_cm (0.57 V) | within ±15 mV | -2.3 mV | -3.8 mV | -1.3 mV | extracted core |
| sensor_cm_high_output_cm (0.75 V) | within ±15 mV | 1.9 mV | 3.6 mV | 1.7 mV | extracted core |
| sensor_cm_low_gain_error_g2, _g8 | within ±2 % | -0.28, -0.74 % | -0.18, -0.46 % | -0.44, -1.18 % | extracted core |
| sensor_cm_high_gain_error_g2, _g8 | within ±2 % | -0.29, -0.79 % | -0.21, -0.57 % | -0.45, -1.22 % | extracted core |
| model_phase_margin (the model at gain 2) | 50 degrees or more | 72.2 | 76.3 | 68.8 | model |
| gain_change_settling (margin before ready) | 0 us or more | 3.12 us | 3.01 us | 3.17 us | extracted core |
| gain_change_overshoot | 1 % or less | 0.19 % | 0.07 % | 0.38 % | extracted core |
| gain_change_gain_error_g8, _g2 | within ±2 % | -0.76, -0.28 % | -0.49, -0.18 % | -1.20, -0.44 % | extracted core |
| overload_recovery | 3.9 us or less | 0.78 us | 0.87 us | 0.72 us | extracted core |
| psrr_common_mode (10 kHz) | 40 dB or more | 52.4 dB | 51.8 dB | 52.6 dB | extracted core |
| psrr_mismatch (10 kHz, every sample) | 60 dB or more | 82.5 dB least | | | extracted core |

`signoff run signoff/sahla_core.toml` judges the drawn core alone: zero DRC errors in KLayout
and Magic, an LVS match, 398.8 fF of extracted wiring, an area of 1406.8 um², and the
bulk-driven mirror's current ratio at 70 C (row mirror_ratio, 0.95 to 1.05), 1.017 at tt and
ss_cold and 1.018 at ff_hot on the extraction (1.017 on the schematic at tt).

The rows that moved with the extraction are below, at their worst corner, against a run of the
same configuration with sahla_core simulated from its schematic, which has no wire loads. The
other rows moved by less than 1 % or, for the output common-mode rows, by 0.11 mV or less.

| row | corner | schematic core | extracted core |
|---|---|---|---|
| junction_current | ss_cold | 0.032 % | 0.0069 % |
| output_cm_mismatch | tt, 3 sigma | -7.5 mV | -6.2 mV |
| gain_error_g8_mismatch | tt, 3 sigma | -1.21 % | -1.12 % |
| offset_sigma | tt | 1.23 mV | 1.47 mV |
| dm_phase_margin | ff_hot | 70.6 | 68.9 |
| cm_phase_margin | ff_hot | 67.8 | 65.3 |
| cm_step_overshoot | ff_hot | 3.1 % | 4.5 % |
| startup | ss_cold | 1.55 us | 1.63 us |
| cm_step_settling | ff_hot | 0.52 us | 0.57 us |
| dm_step_ringing | ff_hot | 0.008 % | 0.028 % |

The mismatch figures move because the extraction splits each pair into its fingers, each with
a mismatch draw of its own, so the 20 samples fall differently. The junction figure follows the
mirror's source junctions: the extraction carries their drawn areas and perimeters (24 um² and
175 um for the three devices on nw), while the schematic carries the estimate from nf in its
size lines, which reads higher. The phase margins fall with the wiring capacitance on the
first-stage outputs (about 55 fF each).

The same rows at four crossings beyond the corners (slow and cold at high supply, fast and hot
at low supply, and passives against transistors both ways) are in doc/crossings.rst, made by
`make crossings`. Every row with a bench is met there.

The noise figure is from `.noise` with the ADC switch held closed; ngspice has no periodic noise
analysis, so the noise of the clocked circuit is an estimate from it.

## Model

model/sahla_ota.va is a Verilog-A model of the OTA (sahla_core, sahla_stage2, sahla_cmsense and
sahla_bias together), compiled by OpenVAF. It carries a transconductor with a tanh limit into the
dominant pole (the limit current over the pole capacitance is the slew rate), a second pole, a
cubic term, soft clipping of each output, an output resistance, the input capacitance, a
common-mode loop that holds the outputs on vcm, and input-referred white and 1/f noise. In
model/sahla.spice it is closed by the real sahla_feedback and sahla_switch cells and the ADC
load, so its closed loop is set by the kit's resistors exactly as the transistors' is.

The bench `model` (python3 -m model.bench, a command bench of signoff) fits it at each corner.
It runs the block benches of benches/model on the transistors (open-loop ac with the real load,
a dc sweep for the output limits, the open-loop HD3 run at 0.2 V per side and 20 kHz, a large
step for the slew rate, .noise for the white level and the 1/f corner), starts the model from
those figures, reruns the same benches on the model and corrects its parameters until each
figure agrees (four rounds at every corner), and checks that .noise sees both noise sources.
It then runs the closed-loop ac, noise and loop benches on both. measure/fit.py holds the
fitting code. The figures below come from that bench in the last `signoff run
signoff/sahla.toml`, with the extracted core on the transistor side.

| figure, at gain 8 unless stated | tt | ss_cold | ff_hot |
|---|---|---|---|
| bandwidth, transistors / model | 986.7 / 986.9 kHz | 883.5 / 883.1 kHz | 1062.6 / 1064.5 kHz |
| input-referred noise, transistors / model | 12.22 / 12.23 uV | 12.07 / 12.08 uV | 12.77 / 12.77 uV |
| phase margin at gain 2, transistors / model | 72.5 / 72.2 | 76.4 / 76.3 | 68.9 / 68.8 |
| OTA open-loop HD3, transistors / model | -64.16 / -64.16 dB | -61.54 / -61.53 dB | -64.88 / -64.88 dB |
| dynamic range on the model | 69.3 dB | 69.4 dB | 69.0 dB |

The gain-8 THD at 20 kHz and 0.8 Vpp reads -86.9 dB on the model at tt, as on the transistors.
`make model-sweeps` runs THD against output amplitude (0.1 to 1.0 Vpp), frequency (1 to 100
kHz) and gain on the model at tt into build/model/thd_sweep.csv, which takes about 16 minutes
and is outside CI. The datasheet plots it.

## Layout

sahla_core is drawn by a short Magic Tcl script (layout/sahla_core.tcl) that places the kit's
devices and wires them by hand. The OTA pair (left) and the error pair (right) are each two rows
of two-finger units in common centroid (ABBAABBA over BAABBAAB) with a dummy finger at both ends
of every row, inside substrate rings on vss. Above them the four mirror devices sit in wells of
their own, M3 M7 M8 M4 from left to right, point-symmetric about the cell centre, each ringed by
its n-tap and ended by poly dummies. The wells of M3, M7 and M4 are strapped to nw and that of
M8 to its own drain. The cell is 56.2 x 25.0 um.

![sahla_core layout](doc/sahla_core_layout.png)

The picture is made by `make layout-plot` (layout/plot.py, with KLayout's Python module).

## Planted faults

Each is a patch applied to a copy of the project by signoff, and each must fail its check.

| fault | slip | configuration | caught by |
|---|---|---|---|
| wells_to_vdd | the mirror wells tied to vdd instead of the diode node | sahla.toml | output_cm: 525 to 649 mV off |
| clamp_open | the start-up clamp's gates left on vss | sahla.toml | startup: 40 us at ss_cold |
| dummy_well_on_nw | the dummy diode's well drawn with the strap of the other mirror wells | sahla_core.toml | lvs |
| miller_cap_quarter | the Miller capacitors drawn at the sense capacitors' 22 x 22 um, a quarter of their value | sahla.toml | model_phase_margin: 39.4 degrees at ff_hot |
| pulse_filter_dropped | the gain pin's third synchroniser stage taken without the agreement of the second | sahla.toml | logic_bench: 20375 failures |

## Use

```
make               # netlists, the logic's lint and benches, the d_cosim build, the drawn core and the model
make layout        # the drawn sahla_core into build/layout/sahla_core.gds (Magic)
make layout-plot   # doc/sahla_core_layout.png from that GDS (KLayout)
make logic         # lint of sahla_gainctl (Verilator, Yosys) and its Icarus benches
make cosim         # the logic compiled for ngspice's d_cosim
make model         # the Verilog-A model compiled by OpenVAF into build/model
make flow          # the logic through the stock OpenROAD flow, printing its four figures
make sim           # the whole-circuit function bench at tt, printing its figures
make check         # pytest, then signoff run on every configuration in signoff/
make crossings     # every row at the four crossings, into doc/crossings.rst (outside CI)
make model-sweeps  # THD against amplitude, frequency and gain on the model at tt (outside CI)
make datasheet     # the datasheet's table and curves from sign-off runs (outside CI)
```

`make check` is what `.ci/run` calls; a whole run takes about 4 minutes on 8 cores. The project
needs these tools, which are not installed by the project:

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
curves.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a file: sahla_core, sahla_stage2, sahla_bias, sahla_cmsense, sahla_feedback, sahla_switch |
| spice/ | sahla_amp (the blocks with each probe pair brought out) and sahla (the product, which joins the pairs) |
| benches/ | ngspice decks, one per bench, the ADC load (adc_load.spice), the model's block decks (benches/model/) and the logic's Icarus benches |
| measure/ | measurement code used as the benches' post scripts |
| layout/ | the Magic script of sahla_core, its make rules and the plot script |
| rtl/ | sahla_gainctl in SystemVerilog and its make rules |
| flow/ | the OpenROAD flow of sahla_gainctl: configuration, constraints, hooks, the script and its report |
| model/ | the Verilog-A model of the OTA, the model bench, the sweeps and their make rules |
| datasheet/ | the generator of the datasheet's table and curves |
| tests/ | pytest tests of the measurement, fitting and datasheet code; tests/faults holds the planted faults |
| signoff/ | the configurations (sahla.toml for every locked row, sahla_core.toml for the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossings and the script that writes doc/crossings.rst |
| doc/ | the datasheet with its table and curves, design notes, the design review, the crossings table and the layout picture |

`tests/cases/rlc_step.txt` and `tests/cases/divider_noise.txt` are written by ngspice from
`tests/cases/ngspice_cases.sp` (`make cases`).
