Design review
=============

The plan was reviewed by reading it against the specification and the locked limits, once before
design work, once more afterwards (cases 8 and 9) and once after reading the waveforms of the
closed design (cases 10 to 12). The gain-control logic and the benches that run it through d_cosim
were read and simulated against the same requirements after they were built (cases 13 to 16). The
table keeps each fault that was shown, the fix in the design, and the run that covers it. Every
figure below comes from ``signoff run signoff/sahla.toml`` with the drawn sahla_core extracted and
the other cells from their schematics, except the failing cases of 13 to 16, which come from
``signoff sim`` runs at tt on the same netlists, of the benches as they then were and of variants
of them (another sensor level, a mutated copy of the logic).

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
       1.8/0.15 um with a pfet_01v8_lvt of the same width.
     - Row tap_switch_resistance (bench tapswitch, every corner): 1.50 kOhm at ss_cold against
       2 kOhm. Rows noise_g8 (12.1 uV at ss_cold) and dm_phase_margin (76.4 degrees at ss_cold).
   * - 2
     - Gain 8, 20 kHz, 0.8 Vpp: the distortion budget took the loop gain at the fundamental, and
       with an open-loop HD3 of -40 dB the closed-loop HD3 reaches -58.5 dB.
     - serious
     - The OTA's open-loop HD3 at 0.2 V per side must be -50 dB or better, so the loop gain at 3f
       brings the closed-loop HD3 below -60 dB.
     - Row ota_open_loop_hd3 (bench ota, every corner): -61.5 dB at ss_cold. Row thd: -70.7 dB at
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
     - Row startup (four runs: gain 2 and 8, from rest and with the outputs held at vss through
       the ramp): 1.63 us at ss_cold. Fault clamp_open, which leaves the outputs latched near vss
       at ss_cold, fails that row (40 us).
   * - 5
     - tt, 20 mismatch samples: an lvt mirror small enough for the diode-node pole leaves 12 mV of
       output common-mode error at 3 sigma from the mirror alone.
     - serious
     - The mirror is pfet_01v8. The diode-node pole is raised by the size of the diode, not by
       degenerating the error pair (case 9).
     - Rows output_cm_mismatch (6.2 mV at 3 sigma), cm_phase_margin (65.3 degrees at ff_hot) and
       cm_step_ringing (0 %).
   * - 6
     - The diode runs at 0.25 V and the loads at 0.5 to 0.63 V, so channel-length modulation puts
       the mirror ratio off by 5 to 7.6 % and the output common mode off by up to 7.6 mV.
     - serious
     - The loads are 55 um wide against the diode's 56 um, trimmed at tt.
     - Row output_cm at every corner: -0.93, -0.66 and -0.54 mV at tt, ss_cold and ff_hot. Row
       mirror_ratio of signoff/sahla_core.toml (the extracted core alone at 70 C): 1.017 to 1.018.
   * - 7
     - A two-pole loop at 50 degrees swings back 3.2 % after its first peak, so the 2 % ringing
       rows fail while the phase-margin rows pass.
     - minor
     - Both loops target 60 degrees at every corner.
     - Rows dm_phase_margin and cm_phase_margin (65.3 degrees or more), dm_step_ringing and
       cm_step_ringing (0.03 % or less).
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
     - Rows cm_step_overshoot (10 % or less: 4.5 % at ff_hot) and cm_step_settling (1 us or less:
       0.57 us at ff_hot), bench step, every corner.
   * - 11
     - The OTA tail drain sits at 0.11 V at ss_cold and the error tail at 0.10 V. A sensor biased
       below 0.6 V lowers the taps and the OTA tail drain with them, so the tail current falls
       below the share that the mirror assumes and the output common mode drops: -26 mV at a
       sensor common mode of 0.50 V at ss_cold.
     - serious
     - The accepted sensor common-mode range is 0.57 to 0.75 V, stated in the README. Vds minus
       Vdsat of every current source is in the design notes (23 mV for the error tail at
       ss_cold, the least).
     - Rows sensor_cm_low_* and sensor_cm_high_* (bench cmrange, every corner): output common
       mode -3.8 to +3.6 mV, gain error -1.23 % at worst.
   * - 12
     - Tian's method at the sense node reads the common-mode loop gain as -37 at dc at ss_cold:
       the loop opened there holds an inner positive loop through the feedback taps and the OTA
       tail's output conductance, and with the sense node held the outputs latch at vss.
     - minor
     - None. The closed loop is stable while its dc gain stays above 1, which it does by 31 dB or
       more at every corner, and the start-up clamp covers the latched state (case 4).
     - Rows cm_phase_margin and startup. The design notes give the dc loop gains.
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
