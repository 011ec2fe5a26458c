Design review
=============

The plan was reviewed by reading it against the specification and the locked limits, once before
design work, once more afterwards (cases 8 and 9) and once after reading the waveforms of the
closed design (cases 10 to 12). The gain-control logic and the benches that run it through d_cosim
were read and simulated against the same requirements after they were built (cases 13 to 16). The
signed-off design was reviewed once more from its drawn core, the extraction, the benches, their
waveforms and the model (cases 17 to 23). The third gain, the strings at half their resistance
and the output reservoir were reviewed by simulation against the same requirements after they
were built (cases 24 to 26). The set-up from a clean clone was reviewed by running it with
both pythons of this machine (case 27). The common-mode loop was reviewed once more by running
its benches with small changes (an offset on the replica inputs, the sensor at both ends of its
range) and by reading the schematics' comments (cases 28 to 34), and the planted faults were run
again on the result (case 35). The table keeps each fault that was shown, the fix in the design,
and the run that covers it. Every figure in the fix and covered-by columns of cases 1 to 27
comes from ``signoff run signoff/sahla.toml`` of the design before the OTA pair's body bias (as
at commit 2f59a0e), and of cases 28 to 35 from the same run with the drawn sahla_core extracted
and the other cells from their schematics (as at commit 1082944), or from ``signoff run
signoff/sahla_core.toml`` where the row is the core's. The drawing of every other cell and of the
IP was reviewed by running the sign-off and its planted faults on the extracted cells, and by
reading the assembled layout's wiring (cases 36 to 39); their figures come from ``signoff run
signoff/sahla.toml`` with every leaf cell extracted, from its faults check, and from ``signoff
sim`` runs of a copy with a fault applied. The README's results give the present figures of
every row. Failing cases of 13 to 16 come from ``signoff sim`` runs at tt on the same
netlists, of the benches as they then were and of variants of them (another sensor level, a
mutated copy of the logic); those of 17 to 23 from the design as it was reviewed. Those of case
27 come from the make runs that it names, those of cases 28 to 34 from ``signoff sim`` runs of
the design before the pair's body bias, of the benches and of copies of them, and that of case 35
from the faults check of ``signoff run signoff/sahla.toml`` and a ``signoff sim`` run of a copy
with the fault applied. Where a fix column names a run of a bench copy, the figure is that run's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, tap at 0.6 V, switch gates driven from 1.14 V: the lvt NMOS has no overdrive and the
       switch resistance of 50 to 75 kOhm puts a pole near the gain-2 crossover and adds
       14 to 17 uVrms of noise.
     - serious
     - The drivers in sahla_switch run from vdig. Each tap switch is an nfet_01v8_lvt of
       4/0.15 um with a pfet_01v8_lvt of 4/0.35 um (case 22).
     - Rows tap_switch_resistance_low and tap_switch_resistance_high (bench tapswitch, every
       corner): 1.30 kOhm at worst (ss_cold, sensor at 0.75 V) against 2 kOhm. Rows noise_g8
       (11.9 uV at ss_cold) and dm_phase_margin (73.5 degrees at ss_cold).
   * - 2
     - Gain 8, 20 kHz, 0.8 Vpp: the distortion budget took the loop gain at the fundamental, and
       with an open-loop HD3 of -40 dB the closed-loop HD3 reaches -58.5 dB.
     - serious
     - The OTA's open-loop HD3 at 0.2 V per side must be -50 dB or better, so the loop gain at 3f
       brings the closed-loop HD3 below -60 dB.
     - Row ota_open_loop_hd3 (bench ota, every corner): -61.2 dB at ss_cold. Row thd: -71.1 dB at
       ss_cold.
   * - 3
     - A differential step with the ADC clocked reads as 80 % ringing, and .ac, .noise and the loop
       bench freeze the ADC switch in whatever state the operating point found.
     - serious
     - The ADC switch is driven from vdig and held closed in ac, noise, loop, step, dc and
       junction. It is clocked only in thd and function.
     - The bench decks. Rows dm_step_ringing, dm_phase_margin and bandwidth_g8.
   * - 4
     - ss_cold, gain 2, both outputs at vss after the ramp: the taps sit at 0.40 V, the OTA pair is
       starved, the diode node rises to vdd and the loads hold the first-stage outputs high.
     - serious
     - A start-up clamp in sahla_stage2 pulls both first-stage outputs down while cms is below
       0.37 V at tt (0.42 V at ss_cold, 0.30 V at ff_hot).
     - Row startup (four runs: gain 2 and 8, from rest and with the OTA outputs held at vss
       through the ramp): 1.67 us at ss_cold. Fault clamp_open, which leaves the outputs latched
       near vss at ss_cold, fails that row (40 us).
   * - 5
     - tt, 20 mismatch samples: an lvt mirror small enough for the diode-node pole leaves 12 mV of
       output common-mode error at 3 sigma from the mirror alone.
     - serious
     - The mirror is pfet_01v8. The diode-node pole is raised by the size of the diode, not by
       degenerating the error pair (case 9).
     - Rows output_cm_mismatch (-9.4 mV at 3 sigma), cm_phase_margin (64.5 degrees at ff_hot) and
       cm_step_ringing (0.09 % at ss_cold).
   * - 6
     - The diode runs at 0.25 V and the loads at 0.5 to 0.63 V, so channel-length modulation puts
       the mirror ratio off by 5 to 7.6 % and the output common mode off by up to 7.6 mV.
     - serious
     - The loads were 55 um wide against the diode's 56 um, trimmed at tt. Drawn as a common
       centroid (case 17), every mirror device is two units of 5 x 5.5/0.7 um, with no trim.
     - Row output_cm at every corner: -2.26, -2.41 and -1.76 mV at tt, ss_cold and ff_hot. Row
       mirror_ratio of signoff/sahla_core.toml (the extracted core alone at 70 C): 1.028 to 1.029.
   * - 7
     - A two-pole loop at 50 degrees swings back 3.2 % after its first peak, so the 2 % ringing
       rows fail while the phase-margin rows pass.
     - minor
     - Both loops target 60 degrees at every corner.
     - Rows dm_phase_margin and cm_phase_margin (64.5 degrees or more), dm_step_ringing and
       cm_step_ringing (0.14 % or less).
   * - 8
     - The start-up figure is the time to settle within 5 mV of the final values. An amplifier
       latched near 0 or 0.25 V has reached its final values at once, so the row reads near 0 us
       and passes.
     - serious
     - The settle time counts only a run that ends in the correct state: output common mode within
       15 mV of vcm and differential output within 10 mV of gain times input. A run that ends
       elsewhere reads the whole window (40 us after the ramp).
     - Row startup through measure.settle, whose tests include a run latched at 0.25 V. Fault
       clamp_open.
   * - 9
     - Degenerating the error pair to lower the common-mode crossover by 1.5 lowers its gm by 1.5,
       so the mirror and tail errors reach the output 1.5 times larger (17.8 mV against 15 mV).
     - serious
     - No degeneration. The error tail is 20 uA and the diode is the size of a load (mirror ratio
       k = 1), so the diode-node pole rose to about 20 MHz (estimated from the operating point)
       while the crossover and the error gain stayed put.
     - Rows output_cm_mismatch and cm_phase_margin, as for case 5.
   * - 10
     - A 20 mV step on vcm overshoots the output common mode by 19.1 % at tt and 21.7 % at ff_hot
       and then creeps in without swinging back, so the ringing row reads near zero. The sense
       divider's feedback factor falls to 0.68 above 1 MHz against the error pair's gate, while
       vcm reaches the other gate directly.
     - serious
     - 1 pF sense capacitors, and a replica of the sense network between vcm and the error pair's
       reference gate (design notes, common-mode step overshoot).
     - Rows cm_step_overshoot (10 % or less: 2.8 % at ff_hot) and cm_step_settling (1 us or less:
       0.22 us at ff_hot), bench step, every corner.
   * - 11
     - The OTA tail drain sits at 0.11 V at ss_cold and the error tail at 0.10 V. A sensor biased
       below 0.6 V lowers the taps and the OTA tail drain with them, so the tail current falls
       below the share that the mirror assumes and the output common mode drops: -26 mV at a
       sensor common mode of 0.50 V at ss_cold.
     - serious
     - The accepted sensor common-mode range was first 0.57 to 0.75 V. The replica loops of case
       18 hold each tail's current against its drain voltage, and the range is now 0.50 to
       0.75 V, stated in the README. Vds minus Vdsat of every current source is in the design
       notes (17 mV for the error replica tail at ss_cold, the least, at 0.6 V).
     - Rows sensor_cm_low_* (0.50 V) and sensor_cm_high_* (0.75 V), bench cmrange, every corner:
       output common mode -2.68 to +0.67 mV, gain error -1.22 % at worst.
   * - 12
     - Tian's method at the sense node reads the common-mode loop gain as -37 at dc at ss_cold:
       the loop opened there holds an inner positive loop through the feedback taps and the OTA
       tail's output conductance, and with the sense node held the outputs latch at vss.
     - minor
     - None at first: the closed loop is stable while its dc gain stays above 1 in magnitude, and
       the start-up clamp covers the latched state (case 4). Case 18 showed this fault serious
       and fixed its cause.
     - Case 18.
   * - 13
     - The whole-circuit bench took the largest differential output from the gain pin's change to
       the next sensor level. The taps change inside the ADC's reset phase, so the figure read
       the track phase's normal overshoot (0.326 V, 71 ns after track opened), and with the
       sensor at gain 8's full scale a correct circuit read 0.408 V and failed 0.4 V.
     - minor
     - The excursion is taken in the gain-change bench with the ADC switch closed and the sensor
       at 50 mV, from the pin's change to ready, past the final value in % of full scale.
     - Row gain_change_overshoot (1 % or less), bench gainchange, every corner.
   * - 14
     - Both whole-circuit benches took the expected gain from the logic's own selects. A logic
       that swapped the selects at the end of the overlap kept gain 2 when the pin asked for 8
       and still read 0.13 % in the function bench.
     - minor
     - The function bench takes the expected gain from the gain pin, and the gain-change bench
       holds the gain after each change to 2 %.
     - Rows function, gain_change_gain_error_g8 and gain_change_gain_error_g2.
   * - 15
     - The logic bench passed OVERLAP and SETTLE to the logic, while d_cosim, the reset test and
       the flow build the RTL's defaults. A default of SETTLE = 4 passed every row, with ready
       0.98 us after the old tap's release instead of 3.9 us.
     - minor
     - The bench builds the logic with its defaults and keeps the counts only on the reference
       model. The same change now gives 68849 failures.
     - Row logic_bench.
   * - 16
     - The gain-change margin was the later ready less the later settling, taken over the two
       changes apart, which can hide the worse change by the difference of their ready delays
       (9.8 ns here).
     - minor
     - The margin is ready less settling for each change, and the row takes the smaller.
     - Row gain_change_settling.
   * - 17
     - The drawn loads M3 and M4 were single 10-finger blocks 43.2 um apart, with the diode M7
       7.2 um off their centroid, so a gradient between the loads reached the offset and one
       between diode and loads the output common mode. nd, nw and ndp were three core ports
       joined ideally one level up, so the diode node was neither drawn nor extracted; stage1n ran
       49 um against stage1p's 18 um; the wells were extracted as 37.7 fF of area capacitance
       against about 75 fF from the kit's well diode.
     - serious
     - Each mirror device is two units of 5 x 5.5/0.7 um, each unit in a well of its own, in two
       rows (M7 M4 M3 M8 over M8 M3 M4 M7) on one centroid. nd is one drawn net, the first-stage
       outputs run as mirror images with a vss line between, and a p-tap ring surrounds the
       mirror (design notes, the mirror as a common centroid).
     - ``make centroids``: M1/M2, M5/M6 and M3/M4/M7 each on one point, listed in the design notes.
       signoff/sahla_core.toml (DRC, LVS, mirror_ratio 1.028 to 1.029). Row cm_phase_margin_well,
       the loop bench with the kit's n-well diode on nd: 62.7 degrees at ff_hot.
   * - 18
     - Tian's method at the sense node read the common-mode loop gain at 10 Hz as -37 at ss_cold
       (sensor at 0.6 V), -22 at 0.57 V and -7 at 0.50 V, phase -180 degrees: an inner positive
       loop through the OTA tail's output conductance gave the opened loop a right-half-plane
       pole, and no row measured the magnitude of T(0). At a sensor common mode of 0.40 V the
       bench read a margin of 345 degrees, which passed.
     - serious
     - Each tail's current is held against its drain voltage by a replica loop in sahla_bias, whose
       input devices sit on the OTA inputs and on the reference (design notes, three recorded
       attempts). The loop bench wraps every margin into (-180, 180] degrees.
     - Rows cm_loop_gain_low and cm_loop_gain_high (signed, 10 or more) and
       cm_loop_gain_magnitude_low and _high, sensor at 0.50 and 0.75 V, every corner: +56.0 at
       tt, +60.4 at ss_cold and +130.8 at ff_hot at 0.50 V; +1694 or more at 0.75 V.
   * - 19
     - Gain 8, tt: 97 uV of differential output noise over 100 Hz to 100 kHz but 340 uV to
       100 MHz, all of which the ADC folds into its first Nyquist band: 42.5 uV input-referred,
       a dynamic range of 58.4 dB as the ADC samples it.
     - serious
     - The strings at half their resistance (Ra = 10 kOhm, 2.85 um wide) and sahla_reservoir
       outside the loop: 20 kOhm a side and 3 pF across the outputs, a differential pole near
       1 MHz (design notes, noise that the ADC samples).
     - Row sampled_noise (bench noise, 100 Hz to 100 MHz over the gain of 8, every corner):
       27.7 uV at ff_hot against 30 uV. Rows bandwidth_g8 (538 kHz at ss_cold) and function.
   * - 20
     - The model was compared with the transistors on the gain-8 bandwidth alone, which its fit
       fixes. Off the fit, at tt on the extracted core before the reservoir, it read -73.7 dB of
       THD at gain 8, 100 kHz and 0.8 Vpp against -80.0 dB (its static cubic put the third
       harmonic at -175 degrees against +122), a gain-2 slew rate of 4.76 against 4.16 V/us, and
       a 1 % settling of a 20 mV vcm step of 0.157 against 0.557 us, with no overshoot against
       2.8 %. The sweeps ran at tt only, and the bench run by hand, without signoff's .spiceinit,
       moved the transistors' THD by 2.3 dB.
     - serious
     - A cubic term in the leak of the model's dominant pole beside the output's, both fitted to
       the open-loop third harmonic at 20 and 100 kHz; the slew rate fitted on a closed-loop step
       at gain 2; a common-mode loop with a pole, a zero and a doublet, fitted to the loop gain
       of the block bench. The bench writes its own .spiceinit, and ``make model-sweeps`` runs
       tt and ss_cold (README, model; design notes, the model).
     - Rows model_settling (0.1 % settling at gain 2, within ±10 %: +0.45 % at ff_hot),
       model_thd_100k (within ±2 dB: -0.73 dB at ff_hot) and model_cm_settling (within ±25 %:
       +3.6 % at ff_hot), bench model at every corner, from ``signoff sim signoff/sahla.toml
       model``. tests/test_agreement.py, tests/test_fit.py and tests/test_model_bench.py.
   * - 21
     - The function bench judged a sample only after a whole steady period, so the first sample
       after every sensor step and the two after the gain change were dropped.
     - minor
     - measure.samples judges every sample whose expected output stays within 1 mV, and whose
       ready stays high, through its track phase. Two of 23 are left out, each named in the
       README.
     - Row function (21 samples judged): 0.54 % at ff_hot. tests/test_samples.py.
   * - 22
     - Sensor at 0.75 V, gain-8 tap at 0.733 V: the 1.8 um tap switch read 3.48 kOhm at ss_cold
       against 2 kOhm; the row ran at a 0.6 V tap only.
     - minor
     - 4/0.15 um lvt NMOS and 4/0.35 um lvt PMOS; the complement inverter of sahla_switch
       resized for skew (0.54/1.6 um).
     - Rows tap_switch_resistance_low (0.50 V: 0.49 kOhm at ss_cold) and
       tap_switch_resistance_high (0.75 V: 1.30 kOhm at ss_cold).
   * - 23
     - The nbias filter of sahla_bias (100 kOhm, 0.5 pF) has its corner near 3.2 MHz, against a
       comment saying it filters the reference's noise in band, and every bench fed ibias from a
       noiseless source.
     - minor
     - The comment says what the filter does; the filter is unchanged.
     - One run of the noise bench with 5 uA of shot noise on the reference, at tt and over 10
       mismatch samples: at most 0.0054 uV added to the input-referred figure (design notes,
       reference noise).
   * - 24
     - At Ra = 10 kOhm the sensor's 500 Ohm leg, which does not follow the kit's resistor corners,
       is 5 % of Ra: with the ratios drawn at their nominal values the gain-8 error read -1.88 %
       at ff_hot and -2.07 % at ss_passives_low.
     - serious
     - The ratios are drawn above nominal by the centre of the spread over the corners and
       crossings (1.17, 0.69 and 0.46 % at gains 8, 4 and 2), and the budget is in the design
       notes (gain-error budget).
     - Rows gain_error_g2, _g4, _g8 and their mismatch rows: gain 8 from -0.75 % (ff_hot) to
       +0.74 % (ss_cold), and -0.20 to +0.43 % at 3 sigma at tt. ``make crossings``.
   * - 25
     - A reservoir of 6 pF from each output to vss behind 20 kOhm also filters the output common
       mode, so a 20 mV step on vcm settled to 1 % in 0.98 us at ss_cold against 1 us.
     - serious
     - The reservoir is 3 pF across the outputs, which filters the differential signal only.
     - Row cm_step_settling: 0.30 us at ff_hot, the worst corner.
   * - 26
     - The gain pin's bits change exactly one clock period apart, each on a clock edge: both
       samples of the intermediate code can resolve from metastability to that code, and the
       logic then takes it as a request.
     - minor
     - None in the logic. The README asks the driver of the pin to change both bits within one
       clock period of each other; sahla_gainctl's own bench changes them up to one period apart
       with ideal sampling only.
     - Logic bench (both bits 1/16 to 16/16 of a period apart, in both orders, at 16 phases).
       Metastability is not simulated.
   * - 27
     - A clean clone, an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin: ``.ci/run`` stopped at
       ``python3 -m pip install`` with externally-managed-environment, since Debian 13's python3
       (3.13) refuses pip outside a virtual environment. On the default PATH, python3 is pyenv's
       3.11.7, which has numpy but neither pytest nor matplotlib. No two commands led from the
       clone to a result: ``make sim`` built the netlists only, though the function bench runs the
       logic compiled for d_cosim and extracts the drawn core. With apt's numpy 2.2.4,
       test_white_only failed: the fit of a white density gave a 1/f term of -3.7e-30 against a
       white term of 6.4e-17, rounding that measure.fit rejected as a negative corner.
     - serious
     - make makes build/python, a virtual environment on ``python3`` that sees its packages, runs
       pip there only for what it lacks, and puts its bin first on PATH for every target that
       runs Python and for the benches' post scripts. ``.ci/run`` installs python3-venv,
       python3-numpy, python3-pytest and python3-matplotlib with apt instead of pip. ``make sim``
       builds the netlists, the logic for d_cosim, the drawn core and the environment (README,
       use). measure.fit gives a corner above -1e-9 of the lowest fitted frequency as zero, as
       rounding; test_white_and_flicker_falling_power keeps a -1 mHz corner rejected.
     - Clean clones with an empty HOME, two on each PATH: ``make test`` then ``make sim`` in one,
       ``make sim`` alone in the other. On pyenv's python3, pip added pytest and matplotlib.
       Every ``make sim`` built what it needs, the environment too where ``make test`` had not,
       and read row function at 0.057556 % at tt (20 samples judged). After the fit's change,
       pytest in an environment on Debian's python3 with the apt packages: 326 passed.
       ``.ci/run`` on a clean clone with the short PATH: see the README's CI line.
   * - 28
     - Loop bench with an offset in series with the gates of the OTA replica inputs (sahla_bias
       M11 and M12), at ss_cold with the sensor at 0.50 V: the signed common-mode loop gain at
       10 Hz read +19 at -6 mV, +60 at 0, +713 at +3 mV, -177 at +4.5 mV and -81 at +6 mV, so a
       few millivolts of gradient between the replica and the pair would give the opened loop a
       right-half-plane pole again. The replica's drain sat only 1.4 mV below the tail's, not the
       5 mV that its comment gave, and the tail's drain at 48 mV (gain 2) made the cancellation
       steep. 20 mismatch samples alone read +40.6 to +262, so no row saw it.
     - serious
     - The OTA pair's body is an isolated p-well on a deep n-well, held at 0.3 vdd by a divider
       in sahla_bias (2.4 uA), which gives the tail 57 mV more drain voltage at ss_cold; the
       replica inputs (2 x 12/1 in the pair's 6 um fingers, their body on the pair's) run at
       twice the pair's current density, so they over-cancel by 22 to 32 mV of drain voltage;
       the OTA tail is lvt 200/1 in weak inversion. Four attempts are in the design notes
       (common-mode loop sign against a replica offset). Bench tailoffset shifts the replica
       inputs' threshold by 5 mV either way in the bench only.
     - Rows cm_loop_gain_offset_plus_low, _plus_high, _minus_low and _minus_high (10 or more,
       every corner), at tt, ss_cold and ff_hot: +233, +95.9 and +409 with +5 mV and +151,
       +53.7 and +304 with -5 mV at 0.50 V; +1581, +1649 and +8501 with +5 mV and +1321, +1298
       and +2426 with -5 mV at 0.75 V. Fault replica_body_on_substrate fails
       cm_loop_gain_offset_plus_low.
   * - 29
     - psrr bench with the sensor's common mode moved: the output common mode's rejection of vdd
       ripple at 10 kHz, gain 8, read 36.8 dB at ss_cold with the sensor at 0.50 V (36.3 to
       37.3 dB over 10 mismatch samples), 43.7 at tt and 50.6 at ff_hot, against the project's
       40 dB; at 0.75 V 51.2 dB. Only 0.6 V was a row.
     - serious
     - The same root as case 28: the small common-mode loop gain with the tail near triode. The
       forward-biased pair of case 28 raises it; the lvt tail alone gave 38.2 dB.
     - Rows psrr_common_mode_low and psrr_common_mode_high (40 dB or more, every corner):
       50.4, 42.5, 52.8 and 52.5, 50.0, 53.0 dB (tt, ss_cold, ff_hot).
   * - 30
     - gainchange at ff_hot read an overshoot of 0.925 % with the sensor at 0.75 V and 0.846 %
       at 0.50 V against the project's 1 %, and 0.774 to 0.970 % over 10 mismatch samples at
       0.6 V (mean plus 3 sigma near 1.06 %); only the nominal 0.6 V run was a row. The overshoot
       had risen from 0.38 to 0.87 % with the replica loops, the 4 um tap switches and the drawn
       core's wiring, and its cause was left open.
     - moderate
     - The output reservoir (case 26) takes it out: the tap change puts its step on the OTA
       outputs, and the 20 kOhm and 3 pF across the outputs keep it from the ADC's inputs, where
       the bench reads. A copy of the bench that reads the OTA outputs instead gives 0.41 % at
       ff_hot and 0.28 % at tt (schematic netlists, not kept). The bench's common part is
       included by gainchange (0.6 V), gainchange_low (0.50 V) and gainchange_high (0.75 V),
       since d_cosim runs once in an ngspice session.
     - Rows gain_change_overshoot_low, gain_change_overshoot_high (every corner) and
       gain_change_overshoot_mismatch (20 samples, 3 sigma), 1 % or less: 0.0018, 0.0004 and
       0.0033 % at 0.50 V, 0.0023, 0.0005 and 0.0047 % at 0.75 V (tt, ss_cold, ff_hot), and
       0.0023 % at 3 sigma.
   * - 31
     - The loop bench computed the common-mode phase margin with the sensor at 0.50 and 0.75 V
       but printed neither: 66.7 degrees at ss_cold and 64.2 at ff_hot at 0.50 V, with the
       crossover at 3.7 MHz, near the OTA replica loop's 4.1 MHz.
     - minor
     - The loop bench prints cm_phase_margin_low_deg and cm_phase_margin_high_deg and their
       crossovers.
     - Rows cm_phase_margin_low and cm_phase_margin_high (50 degrees or more, every corner):
       73.5, 79.0, 68.5 and 72.0, 76.9, 66.8 degrees.
   * - 32
     - The gain-change bench's gain-error figures read a 50 mV DC input, so they carry the input
       offset: -3.8 to +5.0 % over 10 mismatch samples, while their rows named only the gain.
     - minor
     - Their about texts say that they carry the offset; the gain rows of the ac bench judge the
       gain without it.
     - Rows gain_change_gain_error_g2, _g4 and _g8 (nominal, within ±2 %).
   * - 33
     - Comments that no longer held: sahla_core gave the pair gm/Id near 24 at 9 uA (it runs at
       10 uA) and the tail drain 0.1 V at ss_cold (29 mV at 0.50 V and gain 8); sahla_bias called
       its vbg replica M6 (28/0.7 in 4.67 um fingers) half the diode (55/0.7 in 5.5 um fingers)
       and put the replica tail about 5 mV below the tail (1.4 mV at ss_cold).
     - minor
     - M6 is five 5.5/0.7 fingers (27.5/0.7), a unit-matched half of the diode. The comments give
       the present figures.
     - Read in the schematics; row output_cm (vbg through M6): -1.36, -1.76, -0.52 mV.
   * - 34
     - The error replica input (sahla_bias M14, 32/1 on the reference net) loads the reference
       network alone, about 134 fF of gate capacitance at tt, which seemed to undo the capacitive
       match between the sense and reference networks that the common-mode step relies on.
     - minor
     - None. A run of the step bench with a capacitor added on the sense node to balance it made
       the step worse: with 37 fF (M14's load with its source following) the overshoot read 1.8,
       1.1 and 3.1 % and the 1 % settling 0.50, 0.45 and 0.52 us at tt, ss_cold and ff_hot; with
       134 fF 5.3, 4.0 and 7.2 % and 1.10, 1.22 and 0.96 us (``signoff sim``, extracted core,
       before the body bias of case 28, a bench copy not kept). The networks as built are closer
       to balance than either.
     - Rows cm_step_overshoot (10 % or less) and cm_step_settling (1 us or less): 0.47, 0.02, 1.52 %
       and 0.23, 0.30, 0.30 us.
   * - 35
     - After the pair's body bias of case 28, the planted fault clamp_open (the start-up clamp's
       gates on vss) no longer failed row startup: every run of the start-up bench, all with the
       sensor at 0.6 V, started without the clamp. With the sensor at 0.50 V, gain 2 and the OTA
       outputs held through the ramp, the clamp-open circuit stayed latched at ss_cold (40 us).
     - moderate
     - The start-up bench runs that case as well (g2_held_low); the clamp is unchanged.
     - Row startup (20 us or less, every corner), which takes the slowest of the five runs:
       1.41, 1.67 and 1.11 us at tt, ss_cold and ff_hot; fault clamp_open fails it.
   * - 36
     - Three planted faults (clamp_open, miller_cap_tenth, replica_body_on_substrate) changed only
       the schematic. Once every cell is simulated from its extraction, the sign-off would have
       run none of them: the first whole run with every cell drawn caught two of the five faults.
     - moderate
     - Each patch changes the cell's layout script with its schematic, so that the faulty cell
       still matches its schematic and its extraction carries the fault.
     - Faults check of signoff/sahla.toml: miller_cap_tenth fails model_phase_margin (35.8 to
       46.2 degrees), replica_body_on_substrate fails cm_loop_gain_offset_plus_low (+2.5 at
       ss_cold); clamp_open is not caught (case 37).
   * - 37
     - With every cell extracted, clamp_open (the start-up clamp's gates on vss) no longer fails
       row startup: without the clamp every run of the start-up bench settles, the slowest
       (g2_held_low) in 4.17 us at ss_cold against 1.95 us with it. Gain 2 and gain 8 from rest
       with the sensor at 0.50 V and gain 2 held at 0.75 V settle too. A first run of a copy
       seemed to show gain 8, held, at 0.50 V latched without the clamp; that copy carried the
       replica-body fault as well, and the case settles with clamp_open alone.
     - moderate
     - None in the design: the clamp stays. The start-up bench runs gain 8 held at 0.50 V as a
       sixth run (g8_held_low), a case of its own at the low end of the sensor's range. The fault
       stands in signoff/pending (sahla:faults:clamp_open) until a start-up case is found that
       the drawn design needs the clamp for. A block bench of the extracted sahla_stage2 (sense
       node at 0 V, first-stage outputs held 0.57 V below vdd, vbg 0.5 V below vdd, not kept)
       found the clamp weak at ss_cold: its pull-up M6 (1/4, gate on vbg) and the detector M5
       leave the clamp node at 0.64 V, and each clamp sinks 0.64 uA, against 115 uA at tt and
       154 uA at ff_hot. The clamp's pull-up is not resized here.
     - Row startup (20 us or less, every corner): 1.65, 1.95 and 1.33 us at tt, ss_cold and
       ff_hot; with clamp_open applied 1.66, 4.17 and 1.34 us (faults check of ``.ci/run``).
   * - 38
     - The replica-offset bench named the replica inputs by their schematic instances (xm11,
       xm12). In the extraction each is two fingers with Magic's names, and ngspice stopped on the
       unknown device, so the four offset rows gave no value (a failed check, not a pass).
     - minor
     - measure.replica names the fingers from the simulated netlist (nfets with their gates on
       inp or inn between tailgate and replica), and the bench adds the offset to each finger's
       own delvto; tests/test_replica.py tests it on both netlists.
     - Rows cm_loop_gain_offset_plus_low, _minus_low, _plus_high, _minus_high (10 or more):
       +93.6, +52.7, +1603, +1268 at ss_cold.
   * - 39
     - In the assembled IP, inn runs 32 um of metal4 inside the core to its stub against 12 um for
       inp, and crosses the stage1p and tail metal3 on the way, since the core's inn stub lies on
       its far side. The OTA inputs' wiring is unequal, and stage1p couples to inn.
     - minor
     - None yet: matching the two needs a metal4 pad for inn on the core's right edge. The
       locked rows simulate the leaf cells' extractions without the IP's wiring between them.
     - Row macro_gain_error_g8 of signoff/sahla_macro.toml, on the extraction of the whole IP:
       +0.053, +0.709 and -0.935 % at tt, ss_cold and ff_hot.
