SAHLA programmable-gain amplifier
=================================

SAHLA is a fully differential programmable-gain amplifier for a sensor readout chip on SKY130.
It runs from a 1.2 V rail, takes a 1 kOhm differential sensor biased near 0.6 V, and drives the
2 pF sampling capacitors of a SAR ADC with a gain of 2, 4 or 8. The output common mode follows the
vcm pin through a common-mode loop whose error amplifier is loaded by a bulk-driven PMOS current
mirror, which keeps the loop working at 1.14 V without the threshold voltage that a gate-driven
mirror would cost. The gain-control logic sahla_gainctl runs on the ADC's conversion clock and
changes the feedback taps make-before-break.

Function
--------

The amplifier is inverting. Each side has one res_high_po string from the sensor to the opposite
OTA output, and a transmission gate connects one of its three taps to the OTA input. Tap A gives a
gain of 8, tap C a gain of 4 and tap B a gain of 2, all from the sensor's open-circuit voltage, so
the sensor's own 500 Ohm per leg is part of the gain::

   voutp - voutn = gain x (vinp - vinn at the sensor's open-circuit voltage)

The OTA is a two-stage Miller amplifier with an nfet_01v8_lvt input pair. The tap switches carry
only gate current, so their on-resistance sets neither the gain nor the distortion. The switch
drivers run from vdig. Between the OTA outputs and the pins, 20 kOhm in series with each output
and 3 pF across them make a differential pole near 1 MHz, outside the loop. It filters the noise
that the ADC would fold into its band and holds the charge that the ADC's track switch draws,
while the common-mode loop, which senses the OTA outputs, sees only the ADC's 2 pF.

Pins
----

================  =========  ==============================================================
pin               direction  function
================  =========  ==============================================================
vdd, vss          supply     analog rail and ground
vdig              supply     logic supply of the switch drivers and of sahla_gainctl
ibias             input      reference current into the IP
vcm               input      output common-mode reference
vinp, vinn        input      from the sensor
voutp, voutn      output     to the ADC
sel2, sel4, sel8  input      tap selects at vdig level, active high, from sahla_gainctl
================  =========  ==============================================================

Gain-control logic
~~~~~~~~~~~~~~~~~~

sahla_gainctl (rtl/sahla_gainctl.sv) is synthesised to sky130_fd_sc_hd cells and runs from vdig.

==========  =========  ================================================================
port        direction  function
==========  =========  ================================================================
clock       input      the ADC's conversion clock, 4.096 MHz (16 clocks a conversion)
reset_n     input      active low, asserts at once, released through two register stages
gain[1:0]   input      asynchronous gain pin: 0 for gain 2, 1 for gain 4, 2 for gain 8, 3 holds
sel2        output     to sel2 of the amplifier, high at reset
sel4        output     to sel4 of the amplifier
sel8        output     to sel8 of the amplifier
ready       output     high once the selected tap has settled
==========  =========  ================================================================

A change on the gain pin passes two synchroniser stages and must then be seen on two successive
clock edges on both bits, so a pulse on either bit shorter than one clock period never changes
the gain. Both bits must change less than one clock period apart. Code 3 keeps the gain that
stands, since the string has three taps. On every change the new select and the old one are
high together for OVERLAP clocks, the old one goes low, and ready rises SETTLE clocks later. A
change asked for during the overlap is taken up when the overlap ends, and a change during the
settle count restarts the change. Reset puts the amplifier at gain 2 with ready low until the
first settle count ends.

=================================================  ==========================================
interval                                           clocks (OVERLAP = 2, SETTLE = 16)
=================================================  ==========================================
gain pin change to two selects high                4 to 5, by the pin's phase to the clock
two selects high                                   2
old select low to ready                            16
reset release to ready                             18
pin pulse rejected at every phase                  up to 1 clock period
pin pulse taken at every phase                     2 clock periods or longer
=================================================  ==========================================

Operating conditions
--------------------

=====================================  ========  ========  ========  =====
condition                              min       typ       max       unit
=====================================  ========  ========  ========  =====
vdd                                    1.14      1.2       1.26      V
vdig                                   1.6       1.8       1.95      V
temperature                            0                   70        C
ibias                                            5                   uA
vcm                                              0.6                 V
sensor common mode                     0.50      0.6       0.75      V
sensor resistance, differential                  1                   kOhm
input, differential, gain 2            -0.2                0.2       V
input, differential, gain 4            -0.1                0.1       V
input, differential, gain 8            -0.05               0.05      V
load per side, through the ADC switch            2                   pF
=====================================  ========  ========  ========  =====

The full scale of the ADC is 0.8 V peak to peak, differential, so each output swings from 0.4
to 0.8 V. The tail current sources are held by replica loops against their drain voltage, so
the sensor's common mode may be as low as 0.50 V, where the OTA tail runs below its Vdsat at the
slow corner; near 0.45 V the replica loop runs out of headroom (the README gives the figures).

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The table is generated by ``make datasheet`` (datasheet/generate.py) from the values of the last
``signoff run signoff/sahla.toml``. Min and max are the extremes over the corners tt (1.2 V, 27 C),
ss_cold (ss, 1.14 V, 0 C, passives high) and ff_hot (ff, 1.26 V, 70 C, passives low), and typ is
tt. For a mismatch row, min and max are the mean minus and plus 3 sigma of 20 seeded samples at tt,
or the least and greatest sample where the row holds every sample. "extracted" means the whole
amplifier with every leaf cell simulated from its extraction (capacitance only), and "model" means the Verilog-A model closed by the real feedback cells and ADC load.
The noise is from .noise with the ADC switch held closed. ngspice has no periodic noise analysis,
so the noise of the clocked circuit is an estimate from it. The in-band row covers 100 Hz to
100 kHz, the band of the specification. The sampled row covers the whole output noise from
100 Hz to 100 MHz over the gain of 8, which the ADC folds into its first Nyquist band at
256 kS/s; the kT/C noise of the ADC's own sampling capacitors is the ADC's and is not included.
The dynamic range is given both ways: in the specification's band on the model (row
dynamic_range, bench model), and as the ADC samples it, a full-scale sine of 0.8 Vpp at the
output against the sampled noise of the transistors (row sampled_noise, bench noise). The figures of the subsections below
come from the same run and are extracted figures.

Overload recovery
~~~~~~~~~~~~~~~~~

At gain 8 the sensor is held at twice full scale (0.1 V) of each sign for 10 us and then
released (benches/overload.sp, ADC switch closed). The differential output clips at 0.792 to
0.803 V, the output common mode moves by 7.6 mV or less, and the output is back within 1 % of
full scale after 0.88 to 1.25 us, well inside one conversion (row overload_recovery).

Sensor common-mode range
~~~~~~~~~~~~~~~~~~~~~~~~

The gain errors and the output common mode hold their limits with the sensor biased anywhere
from 0.50 to 0.75 V (benches/cmrange.sp, the sensor_cm rows of the table). The tap switches
stay below 2 kOhm at both ends (rows tap_switch_resistance_low and _high), and the common-mode
loop gain at 10 Hz stays positive and above 10 at both ends (rows cm_loop_gain_low and _high),
also with the OTA tail's replica inputs offset by 5 mV either way against the pair (rows
cm_loop_gain_offset_*, benches/tailoffset.sp). The common-mode loop's phase margin, the
common-mode supply rejection and the gain-change overshoot are rows at both ends as well.

Supply rejection
~~~~~~~~~~~~~~~~

Ripple on vdd at 10 kHz reaches the differential output only through asymmetry, so the
differential rejection is given over 20 mismatch samples (row psrr_mismatch). At the nominal
netlist it reads 112.6 to 113.5 dB, set only by the asymmetry of the extracted cells. The common-mode
output follows the ripple with the attenuation of row psrr_common_mode (benches/psrr.sp), which
is least with the sensor at 0.50 V and ss_cold (row psrr_common_mode_low).

Gain change
~~~~~~~~~~~

With the logic driving sel2, sel4 and sel8 through d_cosim (Icarus) and the kit's cells, the
gain changes from 2 to 4, from 4 to 8 (both pin bits at once) and from 8 to 2. The output settles
to 0.1 % of full scale 2.29 to 2.74 us after the gain pin changes, at worst over the three
changes, while ready rises after 5.45 us (two taps are on together for 0.488 us). Row
gain_change_settling gives the margin, and row gain_change_overshoot the excursion past the final
value with the sensor at gain 8's full scale (benches/gainchange.sp, sensor at 50 mV, ADC switch
closed). The reservoir filters the switching transient, so the excursion is 0.007 % of full scale
or less, and 0.008 % or less with the sensor at 0.50 or 0.75 V or over mismatch (rows
gain_change_overshoot_low, _high and _mismatch). In the whole-circuit function bench the ADC keeps converting through all three changes,
and every sample tracked while ready is high is within the error of row function.

Typical curves
--------------

Each picture is generated by ``make datasheet`` (datasheet/generate.py) from ``signoff sim
signoff/sahla.toml BENCH`` runs at the three corners, with every cell extracted.

.. image:: datasheet_response.png

Closed-loop response at the three gains, at the IP's outputs behind the reservoir (bench ac).

.. image:: datasheet_noise.png

Input-referred noise density at gain 8 (bench noise).

.. image:: datasheet_step.png

Differential step response at gain 2 (bench step, ADC switch closed).

.. image:: datasheet_thd.png

THD of the ADC's samples against the differential output amplitude on the model at tt and
ss_cold (bench model_sweeps, ``make model-sweeps``), at 20 kHz for gains 2 and 8 and at 100 kHz
for gain 8. At gain 8, 20 kHz and 0.8 Vpp the model reads -85.2 dB at tt and -70.0 dB at
ss_cold, against -84.7 and -70.2 dB on the transistors in row thd. The specification's -60 dB
holds at 20 kHz to 1 Vpp at both corners; at 100 kHz and ss_cold it is crossed near 0.7 Vpp.

Model
-----

A Verilog-A model of the OTA (model/sahla_ota.va, compiled by OpenVAF) stands in for sahla_core,
sahla_stage2, sahla_cmsense and sahla_bias, and is closed by the real feedback cells, tap
switches, reservoir and ADC load. It carries the open-loop gain, two poles, the slew rate, a cubic
term in the dominant pole's leak and one at the output, the output limits with a soft knee, the
output resistance, the input capacitance, a common-mode loop with its pole, zero and doublet, and
white and 1/f input noise. Its parameters come from transistor block benches at the same corner
and are corrected until the model's own block figures agree with them. The bench ``model`` of
signoff/sahla.toml does this at every corner and then compares the closed amplifier on figures
that the fit does not set.

=================================================  ====================  ====================  ====================
figure, transistors / model                        tt                    ss_cold               ff_hot
=================================================  ====================  ====================  ====================
gain-8 bandwidth (kHz)                             635.2 / 638.4         539.1 / 542.4         737.0 / 740.6
gain-4 bandwidth (kHz)                             826.6 / 830.8         677.8 / 681.6         1009.6 / 1014.2
input-referred noise, 100 Hz to 100 kHz (uV)       10.35 / 10.36         10.08 / 10.10         10.96 / 10.96
phase margin at gain 2 (deg)                       70.7 / 70.4           72.7 / 72.4           69.0 / 68.7
0.1 % settling, gain 2, 0.8 V step (us)            1.227 / 1.231         1.547 / 1.548         0.940 / 0.950
THD, gain 8, 100 kHz, 0.8 Vpp (dB)                 -78.24 / -78.94       -57.43 / -57.26       -80.28 / -81.09
1 % settling, 20 mV step on vcm (us)               0.242 / 0.245         0.306 / 0.313         0.332 / 0.337
=================================================  ====================  ====================  ====================

The figures come from the model bench of ``signoff run signoff/sahla.toml`` at each corner, with
every cell extracted on the transistor side. The README gives the fitted block figures.

Layout
------

The IP is one drawn cell, sahla, 395.94 x 223.445 um (88 469 um²), with its pins on metal4 and
metal5 at its edges (the README gives their places) and a LEF abstract written by Magic. Each leaf
cell is drawn by hand in a Magic script and signed off alone (DRC in KLayout and Magic, LVS,
extraction and a row of its own), and so is the assembled IP:

===============  ===============  ==========  ==========================================
cell             size (um)        area (um²)  content
===============  ===============  ==========  ==========================================
sahla_core       37.89 x 53.57    2029.8      OTA pair, bulk-driven mirror, error pair
sahla_feedback   261.91 x 66.44   17401.3     one side's string, tap switches, lead
                                              capacitors (placed twice)
sahla_stage2     97.72 x 72.40    7074.9      second stage, Miller compensation, clamp
sahla_cmsense    111.94 x 60.70   6794.8      sense and reference networks
sahla_reservoir  94.00 x 44.67    4198.5      output resistors and capacitors
sahla_switch     25.72 x 8.60     221.2       tap-switch drivers at vdig
sahla_bias       75.80 x 61.80    4684.4      reference mirror, tails with their replicas,
                                              body divider
sahla            395.94 x 223.45  88468.8     the IP (bounding box)
===============  ===============  ==========  ==========================================

The matched devices are drawn in common centroid or interdigitated with dummies: in sahla_core
the two pairs and the mirror (loads, diode and dummy diode, each in n-wells of its own) each on
one centroid, read from the extraction; in sahla_feedback the string as 67 equal units whose
segments share the rows' centre; in sahla_bias the tails among their replica units.

.. image:: sahla_layout.png

.. image:: sahla_core_layout.png
