=======================================================
lantern-sense remote-sense difference amplifier, SG13G2
=======================================================

1 Description
=============

lantern-sense reads a core rail at the die against its remote ground,
halves the difference about a 0.1 V reference and drives an on-die monitor
ADC of 20 pF in parallel with 10 kohm. It runs from 1.14 to 1.26 V and from
0 to 100 C on the kit's 1.2 V MOS devices (sg13_lv), rppd resistors and MIM
capacitors.

::

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

A beta-multiplier reference (ls_reference) feeds a wide-swing cascode bias
generator (ls_bias). A PMOS-input folded cascode (ls_gain) drives a class-AB
output stage held apart by floating current sources and compensated by two
5 pF MIM units from OUT to the cascode node CN, which follows VSS
(ls_output). Four strings of one 25 kohm
rppd unit set the gain of 1/2 (ls_network). The circuit follows the
Low-Voltage Op-Amp Design Report (Part 1: Biasing Circuit, Part 2: Op-Amp
Design).

::

    SENSE_P --R1 100k--+--R2 50k-- VREF
                       |
                      INP --+------------------------------------------+
                      INN --+  ls_amplifier                            |
                       |    |  ls_reference --PBIAS--> ls_bias         |
                       |    |  ls_bias --VP1 VP2 VN2 VN1 VPF VNF-->    |
                       |    |  ls_gain --GP GN CN--> ls_output --------+-- OUT --> ADC
                       |    +------------------------------------------+    |
    SENSE_N --R3 100k--+--R4 50k--------------------------------------------+

Every figure below names the run that made it and its view. "Extracted"
means the five leaf blocks simulated from netlists extracted from their
built GDS (device junctions and wire capacitance, no wire resistance).
"Model" means the Verilog-A model of section 10. No figure comes from the
schematic. The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command, 2026-12-25
     - View
     - Result
   * - A
     - ``signoff run signoff/lantern_sense.toml`` (15:51)
     - extracted, model
     - SIGNOFF PASS
   * - B
     - ``signoff sim signoff/lantern_sense.toml noise --corner typical,slow_cold,fast_hot``
     - extracted
     - figures only
   * - C
     - ``make supply-noise``
     - model, extracted at typical
     - figures only
   * - D
     - ``signoff sim signoff/ls_network.toml ratio --corner slow_cold --samples 40``,
       before the compensation change, on the same network
     - extracted network
     - figures only
   * - E
     - ``signoff sim signoff/lantern_sense.toml ground margins --at ground_freq=1e3``
       and ``make crossings``
     - extracted
     - figures only, SIGNOFF PASS

2 Pins
======

The IP has the six pins below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - local ground, also the substrate
   * - SENSE_P
     - input
     - rail at the die, through 100 kohm to INP
   * - SENSE_N
     - input
     - remote ground, through 100 kohm to INN
   * - VREF
     - input
     - 0.1 V reference, sinks up to 7 uA from R2
   * - OUT
     - output
     - to the ADC

3 Operating conditions
======================

3.1 Absolute maximum ratings
----------------------------

No stress condition of the IP has been simulated. The ratings of the kit's
1.2 V MOS devices, rppd resistors and MIM capacitors in the SG13G2 process
specification apply to every pin.

3.2 Recommended operating conditions
------------------------------------

The IP meets section 4 under the conditions below, which are those of the
three sign-off corners and of every bench.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.26
     - V
   * - Temperature
     - 0
     - 100
     - C
   * - Sensed voltage SENSE_P - SENSE_N
     - 0.5
     - 1.1
     - V
   * - Remote ground SENSE_N against VSS
     - -50
     - +50
     - mV
   * - VREF
     - 0.1
     - 0.1
     - V
   * - Source impedance of SENSE_P, SENSE_N and VREF
     -
     - 50
     - ohm
   * - Load at OUT
     - 10 kohm in parallel with 20 pF
     -
     -

The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs
passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives). Input edges are
10 ns.

4 Electrical characteristics
============================

Every row of the specification is listed below with its limit and its
figure at each corner, from run A on the extracted blocks, followed by the
project's own rows. A blank corner is one at which the specification does
not set the row. Two rows are stretch rows, which are printed and gate
nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - View
   * - function_typical, transfer error referred to the sensed voltage, 0.5 to 1.1 V
     - at most 20 mV
     - 0.066 mV
     -
     -
     - extracted
   * - function, transfer error referred to the sensed voltage, 0.5 to 1.1 V
     - at most 20 mV
     - 0.066 mV
     - 0.051 mV
     - 0.073 mV
     - extracted
   * - transfer_mismatch, share of 40 samples within 20 mV, untrimmed
     - at least 0.975
     -
     - 1.0
     -
     - extracted
   * - open_loop_gain, loaded, worse of SENSE_P = 0.5 and 1.1 V
     - at least 60 dB
     - 77.7 dB
     - 79.9 dB
     - 73.5 dB
     - extracted
   * - open_loop_gain_typical (stretch)
     - at least 72 dB
     - 77.7 dB
     -
     -
     - extracted
   * - phase_margin, difference configuration, worse of SENSE_P = 0.5 and 1.1 V
     - at least 60 deg
     - 84.2 deg
     - 87.9 deg
     - 79.0 deg
     - extracted
   * - settling, 0.25 V output step to 1 mV, worst of five edges
     - at most 1.5 us
     - 0.35 us
     - 0.47 us
     - 0.24 us
     - extracted
   * - supply_rejection, VDD to OUT at 1 kHz
     - at least 50 dB
     - 83.9 dB
     - 85.1 dB
     - 84.4 dB
     - extracted
   * - ground_rejection at 100 kHz (stretch)
     - at least 40 dB
     - 69.3 dB
     - 70.2 dB
     - 68.3 dB
     - extracted
   * - startup, bias error after a 10 us supply ramp
     - at most 1 %
     - 4.6e-5 %
     - 4.8e-6 %
     - 2.1e-5 %
     - extracted
   * - quiescent_current, less load and network
     - at most 240 uA
     - 135 uA
     -
     -
     - extracted
   * - model_settling, model against transistors, settling time
     - at most 15 %
     - 5.8 %
     - 9.1 %
     - 13.6 %
     - model against extracted
   * - supply_rejection_100k (own), VDD to OUT at 100 kHz
     - at least 50 dB
     - 60.6 dB
     - 58.3 dB
     - 61.8 dB
     - extracted
   * - supply_rejection_1m (own), VDD to OUT at 1 MHz
     - at least 30 dB
     - 40.3 dB
     - 38.2 dB
     - 41.4 dB
     - extracted
   * - supply_step (own), OUT excursion after 60 mV of VDD in 10 ns, SENSE_P = 1.1 V, worse edge
     - at most 10 mV
     - 8.0 mV
     - 8.9 mV
     - 7.4 mV
     - extracted
   * - unity_gain_frequency (own), worse of SENSE_P = 0.5 and 1.1 V
     - at least 3 MHz
     - 5.37 MHz
     - 4.17 MHz
     - 7.11 MHz
     - extracted

The own rows come from the plan's section on supply rejection above the
loop crossover and are judged like the specification's. The supply-step
bench prints OUT's time back within 1 mV beside the excursion, 0.064, 0.087
and 0.046 us at the three corners. The further figures below come from the
same run unless stated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Run, view
   * - Reference current
     - 4.87 uA
     - 3.74 uA
     - 7.27 uA
     - A, extracted
   * - Unity-gain frequency of the amplifier, SENSE_P = 0.5 V
     - 5.37 MHz
     - 4.17 MHz
     - 7.11 MHz
     - A, extracted (aol bench)
   * - Slew rate, rising and falling
     - 2.66, 2.19 V/us
     - 2.13, 1.69 V/us
     - 3.45, 3.07 V/us
     - A, extracted (model bench)
   * - Loop crossover, SENSE_P = 0.5 V
     - 2.99 MHz
     - 2.38 MHz
     - 3.83 MHz
     - A, extracted (loop bench)
   * - Phase lag of 135 deg (output pole estimate), SENSE_P = 0.5 V
     - 14.0 MHz
     - 13.8 MHz
     - 13.9 MHz
     - A, extracted (loop bench)
   * - Feedback pole at INN, ratio to the crossover, lag at the crossover
     - 12.3 MHz, 4.1, 12.9 deg
     - 11.6 MHz, 4.9, 11.0 deg
     - 12.9 MHz, 3.4, 15.5 deg
     - A, extracted (loop bench)
   * - Gain margin and its frequency, worse of SENSE_P = 0.5 and 1.1 V
     - 13.8 dB, 24.7 MHz
     - 13.0 dB, 23.2 MHz
     - 14.3 dB, 26.2 MHz
     - loop bench by signoff sim after run A, extracted
   * - Input offset at SENSE_P = 0.8 V, no mismatch
     - -29 uV
     - -22 uV
     - -32 uV
     - A, extracted (model bench)
   * - Output limits below VDD and above VSS, 10 kohm load
     - 16, 0 mV
     - 16, 0 mV
     - 19, 1 mV
     - A, extracted (model bench)
   * - Ground rejection at 1 kHz
     - 69.3 dB
     - 70.1 dB
     - 68.3 dB
     - E, extracted
   * - Least saturation margin, SENSE_P = 0.5 and 1.1 V
     - 29.5 mV
     - 22.9 mV
     - 24.7 mV
     - E, extracted

The compensation is 10 pF from OUT to CN, so the slew rate is the tail
current over 10 pF in both directions and the unity-gain frequency is
about gm1 over 2 pi times 10 pF. The feedback pole at INN, R3 parallel with
R4 against the input pair's capacitance, lies 3.4 crossovers out at
fast_hot, short of the eight crossovers that the plan asks for. The phase
margin includes its lag, and matched capacitors across R2 and R4 are not
built.

The crossings of run E (ff at 100 C and 1.14 V with bcs passives, ss at
0 C and 1.26 V, and both process extremes against the opposite passives)
met every row of the aol, loop, psrr, supply_step and startup benches, with
at least 73.2 dB of gain, 79.8 deg of phase margin, 82.7 dB of supply
rejection at 1 kHz, 59.8 dB at 100 kHz and 39.5 dB at 1 MHz, and at most
8.6 mV of supply step.

5 Typical performance curves
============================

Each curve is drawn by ``doc/curves.py`` (``make curves``) from the folder
of run A, and its caption names the bench, the corners and the view.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Curve
     - Content
   * - doc/curve_transfer.png
     - transfer error referred to the sensed voltage over 0.5 to 1.1 V, at
       SENSE_N = 0 V (lines) and at +50 and -50 mV (markers), extracted
   * - doc/curve_open_loop.png
     - open-loop gain and phase, loaded, SENSE_P = 0.8 V, extracted
   * - doc/curve_loop_gain.png
     - loop gain and phase in the difference configuration at SENSE_P =
       0.5 V, with the crossover marked, extracted
   * - doc/curve_step.png
     - first rising 0.25 V step of the settle bench, extracted and model
   * - doc/curve_supply.png
     - VDD to OUT from 1 kHz to 10 MHz at SENSE_P = 0.8 V, extracted and
       model
   * - doc/curve_mismatch.png
     - histogram of the worst transfer error of each of the 40 mismatch
       samples at slow_cold, extracted

.. image:: curve_transfer.png
.. image:: curve_open_loop.png
.. image:: curve_loop_gain.png
.. image:: curve_step.png
.. image:: curve_supply.png

6 Error budget
==============

The transfer error referred to the sensed voltage is twice the error at
OUT. The budget was written before sizing for 39 of 40 samples within 20 mV
at slow_cold. Each part is set against the figure that measures it in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 34 24

   * - Part
     - Budget, sensed
     - Measured part
     - Measured, sensed
   * - Input offset
     - 4.5 mV sigma (1.5 mV times 1.5 times 2)
     - offset sigma 1.00 mV over 40 samples at slow_cold (INP - INN at
       mid-scale, run A)
     - 3.0 mV sigma
   * - Resistor ratios R2/R1 and R4/R3
     - 0.8 mV sigma at 0.1 % each
     - ratio sigma 0.077 % and 0.070 % over 40 samples at slow_cold (run D)
     - 0.6 mV sigma, scaled from the budget's mechanism
   * - Finite loop gain
     - 2.0 mV bound at 60 dB
     - least open-loop gain 73.5 dB (fast_hot, run A)
     - 0.41 mV at OUT = 0.65 V
   * - Source and VREF impedance
     - 0.7 mV bound
     - systematic transfer error with every nominal part, 50 ohm sources
       included (function row, run A)
     - 0.073 mV at most
   * - Ground shift of 50 mV
     - 0.1 mV sigma
     - the transfer staircase at SENSE_N = +50 and -50 mV (run A) and the
       ground rejection of 68.3 dB or more at 1 kHz (run E)
     - 0.04 mV

The 40-sample run gives a worst sample of 7.82 mV and a sigma of 3.20 mV for
the signed worst error of each sample, against the budget's 4.6 mV sigma.
All 40 samples lie within 20 mV.

.. image:: curve_mismatch.png

7 Output noise
==============

The noise figures come from ngspice's .noise of run B, on two copies at
SENSE_P = 0.5 and 1.1 V, and give the worse copy. They are referred to the
sensed voltage (twice the output noise). The ADC's sample rate is not set,
so the integral runs from 10 Hz to 10 MHz, past the loop's crossover of
2.4 to 3.8 MHz. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, referred to the sensed voltage
     - typical
     - slow_cold
     - fast_hot
   * - Density at 1 kHz
     - 511 nV/rtHz
     - 507 nV/rtHz
     - 549 nV/rtHz
   * - Density at 10 kHz
     - 194 nV/rtHz
     - 193 nV/rtHz
     - 208 nV/rtHz
   * - Density at 100 kHz
     - 124 nV/rtHz
     - 125 nV/rtHz
     - 132 nV/rtHz
   * - Density at 1 MHz
     - 113 nV/rtHz
     - 112 nV/rtHz
     - 121 nV/rtHz
   * - RMS, 10 Hz to 10 MHz
     - 317 uV
     - 304 uV
     - 360 uV
   * - Share of the network's 12 rppd units in the integrated noise
     - 43.6 %
     - 38.8 %
     - 48.1 %

The kit's rppd units make noise in .noise. One unit alone (24.8 kohm at
typical) gives 20.3 nV/rtHz, which is its 4kTR density to within the
printed digits at every corner, and the network's units carry 39 to 48 %
of the integrated output noise. The wider loop bandwidth of the 10 pF
compensation raised the RMS noise from 240 to 286 uV to the figures above.
The RMS noise is below 2 % of the 20 mV error limit.

8 Supply-noise records
======================

Run C (15:55) adds band-limited white noise of 10 mV RMS from 1 kHz to
10 MHz to VDD (numpy default_rng(1), 100,000 samples at 20 ns, 2 ms, a seeded
PWL source) and runs the fitted model of each corner with the extracted
network for the whole 2 ms at SENSE_P = 0.5 and 1.1 V. The error is referred
to the sensed voltage with the DC error of the same deck removed. The
results are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Corner
     - SENSE_P
     - Error RMS
     - Error peak
     - View
   * - typical
     - 0.5 V
     - 1.12 mV
     - 5.60 mV
     - model
   * - typical
     - 1.1 V
     - 1.12 mV
     - 5.60 mV
     - model
   * - slow_cold
     - 0.5 V
     - 1.22 mV
     - 6.02 mV
     - model
   * - slow_cold
     - 1.1 V
     - 1.22 mV
     - 6.02 mV
     - model
   * - fast_hot
     - 0.5 V
     - 1.09 mV
     - 5.49 mV
     - model
   * - fast_hot
     - 1.1 V
     - 1.09 mV
     - 5.49 mV
     - model

The peak error stays under 6.1 mV at every corner, within the 20 mV error
limit of the specification, where the compensation to CP gave 10.1 to
10.2 mV RMS and 43.9 to 45.1 mV of peak. The supply rejection above the
crossover (38 dB or more at 1 MHz, section 4) now keeps most of a
disturbance above 1 MHz off OUT.

The first 50 us of the same record were run on the extracted transistors at
typical and on the model. The table below compares them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - SENSE_P
     - Extracted, RMS and peak
     - Model, RMS and peak
     - Difference, RMS
     - Share of the error
   * - 0.5 V
     - 1.138, 4.21 mV
     - 1.130, 4.21 mV
     - 0.084 mV
     - 7.4 %
   * - 1.1 V
     - 1.138, 4.19 mV
     - 1.130, 4.21 mV
     - 0.088 mV
     - 7.7 %

9 Layout and area
=================

Each leaf block is drawn by one KLayout script from the kit's PCells and
passes DRC and LVS in its own sign-off configuration. The areas are the
bounding boxes of the built GDS, from each block's own sign-off run of
2026-12-25, and are listed below. A top-level assembly of the five blocks is
not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 40

   * - Block
     - Script
     - Area
     - View
   * - ls_reference
     - layout/ls_reference.py
     - 3385 um2
     - doc/layout_ls_reference.png
   * - ls_bias
     - layout/ls_bias.py
     - 2688 um2
     - doc/layout_ls_bias.png
   * - ls_gain
     - layout/ls_gain.py
     - 6090 um2
     - doc/layout_ls_gain.png
   * - ls_output
     - layout/ls_output.py
     - 10888 um2
     - doc/layout_ls_output.png
   * - ls_network
     - layout/ls_network.py
     - 11097 um2
     - doc/layout_ls_network.png

The blocks add up to 34148 um2, of which the two MIM units take about
6,700 um2. Returning the compensation to CN alone removed two of the four
units that ls_output had and 7864 um2 of its area. The input pair is a common-centroid array with dummies in its
own n-well, and the network's units are interdigitated with a dummy at
each end.

10 Model
========

``model/ls_amplifier_model.va`` models ls_amplifier (pins VDD, VSS, INP, INN
and OUT) with continuous-time equations only, since OpenVAF compiles
cross, timer, transition, idtmod and absdelay but runs them wrong. ``make
model`` compiles it into build/model with OpenVAF, and ``[spice] osdi``
loads it. The input is a tanh transconductor limited at the slew rate times
the first pole's capacitance, with the input offset and a supply term
``kin`` added to its input. It drives an integrating node whose
conductance is the inverse of a soft limit toward each rail, so the DC
transfer bends into the output limits while the gain-bandwidth holds. A
second pole and a left-half-plane zero follow, (1 + s/wp2) V(n2) =
(1 + s/wz) V(n1), since the compensation to the cascode node CN puts a zero
near the crossover. The supply reaches the output through a zero and a
pole, (1 + s/wps) V(n3) = kout (1 + s/wzs) (VDD - vsup), and OUT is
vo0 + V(n2) + V(n3). Each input has a capacitance to VSS and one to the
other input.

The model bench (``model/fit.py``, row model_settling) fits the model at
each corner from the extracted transistors: the open-loop gain in the
closed loop (gain, two poles and a zero, input capacitances), the open-loop
DC sweep (offset, limits and knees), the step of the settle bench (slew
rates), and the VDD-to-OUT sweep at SENSE_P = 0.8 V from 1 kHz to 10 MHz
(kin, kout and the supply path's zero and pole). It then runs the model
with the extracted network on the same sweeps and the same step. It fails
when the open-loop fit is more than 0.5 dB RMS off its band or the supply
coupling more than 3 dB off the transistors. The fitted parameters of run A
are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - a0, gain between the limits
     - 82.3 dB
     - 85.7 dB
     - 78.3 dB
   * - fp1, first pole
     - 335 Hz
     - 178 Hz
     - 693 Hz
   * - fp2, second pole
     - 11.6 MHz
     - 11.4 MHz
     - 11.6 MHz
   * - fz, zero
     - 5.76 MHz
     - 5.01 MHz
     - 6.62 MHz
   * - Open-loop fit, RMS off the transistors
     - 0.064 dB
     - 0.046 dB
     - 0.087 dB
   * - sr_rise, sr_fall
     - 2.66, 2.19 V/us
     - 2.13, 1.69 V/us
     - 3.45, 3.07 V/us
   * - vos
     - -32.7 uV
     - -26.2 uV
     - -40.5 uV
   * - dhi, dlo, output limits from the rails
     - 16.0, 0.0 mV
     - 16.1, 0.0 mV
     - 19.4, 1.0 mV
   * - shi, slo, knee widths
     - 148, 282 mV
     - 133, 343 mV
     - 201, 318 mV
   * - ccm, cdif, input capacitances
     - 0.123, 0.124 pF
     - 0.120, 0.116 pF
     - 0.126, 0.134 pF
   * - kin, kout, supply coupling
     - -4.3e-5, 0.0269
     - -3.4e-5, 0.0277
     - -4.3e-5, 0.0308
   * - fzs, fps, supply path's zero and pole
     - 2.31, 10.6 MHz
     - 2.18, 10.7 MHz
     - 2.67, 9.67 MHz

The model reproduces the transistors' offset within 0.1 uV and their upper
limit within 1.3 mV in its own DC sweep. The agreement figures are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Worst settling time, extracted
     - 0.350 us
     - 0.474 us
     - 0.238 us
   * - Worst settling time, model
     - 0.338 us
     - 0.444 us
     - 0.242 us
   * - settle_error_pct, worst of five edges
     - 5.8 %
     - 9.1 %
     - 13.6 %
   * - Largest supply-coupling difference, 1 kHz to 10 MHz, SENSE_P = 0.5, 0.8 and 1.1 V
     - 0.89 dB
     - 1.84 dB
     - 0.89 dB

The settling agreement is within the 15 % of model_settling at every
corner, with 1.4 % to spare at fast_hot, but wider than the 0.9 to 2.8 %
of the earlier compensation. The 0.1 V step agrees within 0.6 % at typical
and slow_cold and 3.5 % at fast_hot, so the difference lies in the move
from slewing into linear settling of the 0.25 V steps, which the model's
single slew limit does not reproduce (design note 27). The planted fault
``tests/faults/tail_two_units.patch`` (two tail units in place of six)
moves the fitted gain-bandwidth at typical from 4.35 to 1.58 MHz and the
slew rate from 2.66 to 0.79 V/us (signoff sim of the model bench with the
patch applied), and fails the unity_gain_frequency row. The model has no
enable pin, since the IP has no power-down mode yet.
