=======================================================
lantern-sense remote-sense difference amplifier, SG13G2
=======================================================

1 Description
=============

lantern-sense reads a core rail at the die against its remote ground,
halves the difference about a 0.1 V reference and drives an on-die monitor
ADC of 20 pF in parallel with 10 kohm. It runs from 1.14 to 1.26 V and from
0 to 100 C on the kit's 1.2 V MOS devices (sg13_lv), rppd resistors and MIM
capacitors. An enable pin (EN) turns every current of the IP off while the
monitor is idle (section 11).

::

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

A beta-multiplier reference (ls_reference), which also buffers EN into the
switch lines ENABLE and DISABLE, feeds a wide-swing cascode bias generator
(ls_bias). A PMOS-input folded cascode (ls_gain) drives a class-AB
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
                       |    |  EN --> ls_reference --PBIAS--> ls_bias  |
                       |    |  ls_reference --ENABLE DISABLE-->        |
                       |    |          ls_bias, ls_output              |
                       |    |  ls_bias --VP1 VP2 VN2 VN1 VPF VNF-->    |
                       |    |  ls_gain --GP GN CN--> ls_output --------+-- OUT --> ADC
                       |    +------------------------------------------+    |
    SENSE_N --R3 100k--+--R4 50k--------------------------------------------+

Every figure below names the run that made it and its view. "Extracted"
means the flat extracted ls_amplifier (its four blocks and the wiring
between them) and the extracted ls_network, both from their built GDS,
under the hand-written lantern_sense level (device junctions and wire
capacitance, no wire resistance). The wiring between ls_amplifier and
ls_network is covered by the macro's own row in section 9. "Model" means
the Verilog-A model of section 10. The EN buffer's thresholds and the
switches' leakage and capacitance in section 11 come from the schematic
and say so. No other figure does. The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command, 2026-12-25 unless stated
     - View
     - Result
   * - A
     - ``signoff run signoff/lantern_sense.toml`` (19:29)
     - extracted, model
     - SIGNOFF OPEN, shutdown pending, 4 of 4 planted faults caught
   * - B
     - ``signoff sim signoff/lantern_sense.toml noise --corner typical,slow_cold,fast_hot`` (19:39)
     - extracted
     - figures only
   * - C
     - ``make supply-noise`` (2026-12-26, 09:38 to 09:46), with the model of
       design note 52; it first runs the model bench at every corner
       (``signoff sim signoff/lantern_sense.toml model``), which fits the
       model it uses
     - model, extracted
     - model_settling, model_start_settling and model_start_level met at
       every corner; figures
   * - D
     - ``signoff sim signoff/ls_network.toml ratio --corner slow_cold --samples 40``,
       before the compensation change, on the same network
     - extracted network
     - figures only
   * - E
     - ``make crossings``,
       ``signoff sim signoff/lantern_sense.toml ground --corner typical,slow_cold,fast_hot --at ground_freq=1e3``,
       ``signoff sim signoff/lantern_sense.toml margins`` and
       ``signoff sim crossings/crossings.toml margins``, each with ``--corner``
       set to one corner or crossing (19:35)
     - extracted
     - figures only, SIGNOFF OPEN with the shutdown row pending at the ff crossings
   * - F
     - ``signoff sim signoff/lantern_sense.toml mode`` (2026-12-26, 10:43 to
       10:45) in copies of the tree whose mode bench takes EN from VDD to
       VSS: the 100 ns pulse at every corner, and pulses of 0.2, 0.3, 0.4,
       0.5 and 0.6 us at slow_cold, one copy each
     - extracted
     - figures only

2 Pins
======

The IP has the seven pins below.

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
     - to the ADC, undriven with EN low
   * - EN
     - input
     - enable, active high, CMOS levels referred to VDD and VSS

The xschem symbol ``ip/lantern_sense.sym`` has the seven pins in the order
of the subcircuit, which ``tests/test_symbol.py`` checks by netlisting a
schematic that places it with xschem.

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
   * - EN high
     - 0.7 VDD
     - VDD
     - V
   * - EN low
     - 0
     - 0.3 VDD
     - V

The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs
passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives). Input edges are
10 ns.

4 Electrical characteristics
============================

Every row of the specification is listed below with its limit and its
figure at each corner, from run A on the extracted view except where the
last column names run C, followed by the project's own rows. A blank corner is one at which the specification does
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
     - 0.070 mV
     -
     -
     - extracted
   * - function, transfer error referred to the sensed voltage, 0.5 to 1.1 V
     - at most 20 mV
     - 0.070 mV
     - 0.057 mV
     - 0.114 mV
     - extracted
   * - transfer_mismatch, share of 40 samples within 20 mV, untrimmed
     - at least 0.975
     -
     - 1.0
     -
     - extracted
   * - open_loop_gain, loaded, worse of SENSE_P = 0.5 and 1.1 V
     - at least 60 dB
     - 77.6 dB
     - 79.9 dB
     - 73.4 dB
     - extracted
   * - open_loop_gain_typical (stretch)
     - at least 72 dB
     - 77.6 dB
     -
     -
     - extracted
   * - phase_margin, difference configuration, worse of SENSE_P = 0.5 and 1.1 V
     - at least 60 deg
     - 84.3 deg
     - 88.3 deg
     - 78.6 deg
     - extracted
   * - settling, 0.25 V output step to 1 mV, worst of five edges
     - at most 1.5 us
     - 0.36 us
     - 0.50 us
     - 0.23 us
     - extracted
   * - supply_rejection, VDD to OUT at 1 kHz
     - at least 50 dB
     - 83.7 dB
     - 84.8 dB
     - 95.0 dB
     - extracted
   * - ground_rejection at 100 kHz (stretch)
     - at least 40 dB
     - 69.3 dB
     - 70.2 dB
     - 68.3 dB
     - extracted
   * - startup, reference and quiescent current after a 10 us supply ramp against the operating point
     - at most 1 %
     - 2.9e-5 %
     - 5.6e-6 %
     - 8.7e-6 %
     - extracted
   * - quiescent_current, less load and network
     - at most 240 uA
     - 131 uA
     -
     -
     - extracted
   * - model_settling, model against transistors, settling time
     - at most 15 %
     - 1.97 %
     - 2.23 %
     - 4.62 %
     - model against extracted, run C
   * - model_start_settling (own), model against transistors, every edge of the start runs
     - at most 15 %
     - 1.97 %
     - 4.68 %
     - 4.80 %
     - model against extracted, run C
   * - model_start_level (own), model against transistors, OUT at the operating point and every level's end of the start runs
     - at most 1 mV
     - 0.019 mV
     - 0.013 mV
     - 0.42 mV
     - model against extracted, run C
   * - supply_rejection_100k (own), VDD to OUT at 100 kHz
     - at least 50 dB
     - 59.9 dB
     - 57.5 dB
     - 60.7 dB
     - extracted
   * - supply_rejection_1m (own), VDD to OUT at 1 MHz
     - at least 30 dB
     - 40.2 dB
     - 38.1 dB
     - 41.4 dB
     - extracted
   * - supply_step (own), OUT excursion after 60 mV of VDD in 10 ns, SENSE_P = 1.1 V, worse edge
     - at most 10 mV
     - 6.5 mV
     - 7.2 mV
     - 5.8 mV
     - extracted
   * - unity_gain_frequency (own), worse of SENSE_P = 0.5 and 1.1 V
     - at least 3 MHz
     - 5.20 MHz
     - 3.96 MHz
     - 7.07 MHz
     - extracted
   * - enable (own), EN from 0.3 to 0.7 VDD until OUT stays within 1 mV, worse of SENSE_P = 0.5 and 1.1 V
     - at most 10 us
     - 1.32 us
     - 1.76 us
     - 1.11 us
     - extracted
   * - enable_after_pulse (own), EN from 0.7 to 0.3 VDD for 100 ns and for 1 us, SENSE_P = 1.1 V, worse
     - at most 10 us
     - 1.17 us
     - 1.08 us
     - 1.03 us
     - extracted
   * - enable_during_ramp (own), EN rising halfway up a 10 us supply ramp, SENSE_P = 1.1 V
     - at most 10 us
     - 2.56 us
     - 3.35 us
     - 1.49 us
     - extracted
   * - shutdown (own), VDD current with EN at 0.3 VDD, 20 us after EN falls
     - at most 1 uA
     - 0.062 uA
     - 0.013 uA
     - 1.28 uA, missed
     - extracted

The own rows come from the plan's sections on supply rejection above the
loop crossover and on the power-down mode, and are judged like the
specification's. The shutdown row is missed at fast_hot and stands in
signoff/pending with its best figure after three recorded attempts
(section 11). The startup row compares the reference current and the IP's
quiescent current after the ramp with the operating point, because the four
blocks of the flat assembly share one supply (design note 37). The
supply-step bench prints OUT's time back within 1 mV beside the excursion,
0.051, 0.088 and 0.046 us at the three corners. The further figures below
come from the same run unless stated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Run, view
   * - Reference current
     - 4.71 uA
     - 3.55 uA
     - 7.23 uA
     - A, extracted
   * - Unity-gain frequency of the amplifier, SENSE_P = 0.5 V
     - 5.20 MHz
     - 3.96 MHz
     - 7.07 MHz
     - A, extracted (aol bench)
   * - Slew rate, rising and falling
     - 2.60, 2.14 V/us
     - 2.07, 1.63 V/us
     - 3.44, 3.06 V/us
     - A, extracted (model bench)
   * - Loop crossover, SENSE_P = 0.5 V
     - 2.90 MHz
     - 2.27 MHz
     - 3.80 MHz
     - A, extracted (loop bench)
   * - Phase lag of 135 deg (output pole estimate), SENSE_P = 0.5 V
     - 13.7 MHz
     - 13.6 MHz
     - 13.6 MHz
     - A, extracted (loop bench)
   * - Feedback pole at INN, ratio to the crossover, lag at the crossover
     - 12.0 MHz, 4.1, 12.9 deg
     - 11.3 MHz, 5.0, 10.8 deg
     - 12.6 MHz, 3.3, 15.8 deg
     - A, extracted (loop bench)
   * - Gain margin and its frequency, worse of SENSE_P = 0.5 and 1.1 V
     - 13.8 dB, 24.2 MHz
     - 12.9 dB, 22.6 MHz
     - 14.3 dB, 25.9 MHz
     - A, extracted (loop bench)
   * - Input offset at SENSE_P = 0.8 V, no mismatch
     - -30 uV
     - -23 uV
     - -1 uV
     - A, extracted (model bench)
   * - Output limits below VDD and above VSS, 10 kohm load
     - 16, 0 mV
     - 16, 0 mV
     - 19, 1 mV
     - A, extracted (model bench)
   * - Ground rejection at 1 kHz
     - 69.2 dB
     - 70.1 dB
     - 68.3 dB
     - E, extracted
   * - Least saturation margin, SENSE_P = 0.5 and 1.1 V
     - 28.5 mV
     - 21.1 mV
     - 24.8 mV
     - E, extracted

The compensation is 10 pF from OUT to CN, so the slew rate is the tail
current over 10 pF in both directions and the unity-gain frequency is
about gm1 over 2 pi times 10 pF. The feedback pole at INN, R3 parallel with
R4 against the input pair's capacitance, lies 3.3 crossovers out at
fast_hot, short of the eight crossovers that the plan asks for. The INN run
of the assembly lowers it by about 2.5 % (design note 34). The phase margin
includes its lag, and matched capacitors across R2 and R4 are not built.

The crossings of run E (ff at 100 C and 1.14 V with bcs passives, ss at
0 C and 1.26 V, and both process extremes against the opposite passives)
met every row of the aol, loop, psrr, supply_step, startup and enable
benches, with at least 73.0 dB of gain, 79.4 deg of phase margin, 83.7 dB
of supply rejection at 1 kHz, 58.5 dB at 100 kHz and 39.5 dB at 1 MHz, at
most 6.9 mV of supply step and at most 1.54 us of enable time. The
reference current ranged from 3.75 to 6.95 uA over the crossings. The
shutdown row was missed at both ff crossings (1.20 and 1.27 uA), for the
cause given in section 11, and met at the ss ones (0.021 and 0.013 uA). The
least saturation margin at the crossings was 20.3 mV.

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
     - least open-loop gain 73.4 dB (fast_hot, run A)
     - 0.42 mV at OUT = 0.65 V
   * - Source and VREF impedance
     - 0.7 mV bound
     - systematic transfer error with every nominal part, 50 ohm sources
       included (function row, run A)
     - 0.114 mV at most
   * - Ground shift of 50 mV
     - 0.1 mV sigma
     - the transfer staircase at SENSE_N = +50 and -50 mV (run A) and the
       ground rejection of 68.3 dB or more at 1 kHz (run E)
     - 0.04 mV

The 40-sample run gives a worst sample of 6.33 mV and a sigma of 3.09 mV for
the signed worst error of each sample, against the budget's 4.6 mV sigma.
All 40 samples lie within 20 mV.

.. image:: curve_mismatch.png

7 Output noise
==============

The noise figures come from ngspice's .noise of run B, on two copies at
SENSE_P = 0.5 and 1.1 V, and give the worse copy. They are referred to the
sensed voltage (twice the output noise). The ADC's sample rate is not set,
so the integral runs from 10 Hz to 10 MHz, past the loop's crossover of
2.3 to 3.8 MHz. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, referred to the sensed voltage
     - typical
     - slow_cold
     - fast_hot
   * - Density at 1 kHz
     - 513 nV/rtHz
     - 510 nV/rtHz
     - 550 nV/rtHz
   * - Density at 10 kHz
     - 195 nV/rtHz
     - 195 nV/rtHz
     - 208 nV/rtHz
   * - Density at 100 kHz
     - 125 nV/rtHz
     - 125 nV/rtHz
     - 132 nV/rtHz
   * - Density at 1 MHz
     - 114 nV/rtHz
     - 113 nV/rtHz
     - 122 nV/rtHz
   * - RMS, 10 Hz to 10 MHz
     - 322 uV
     - 310 uV
     - 366 uV
   * - Share of the network's 12 rppd units in the integrated noise
     - 41.3 %
     - 36.1 %
     - 46.3 %

The kit's rppd units make noise in .noise. One unit alone (24.8 kohm at
typical) gives 20.3 nV/rtHz, which is its 4kTR density to within the
printed digits at every corner, and the network's units carry 36 to 46 %
of the integrated output noise. The wider loop bandwidth of the 10 pF
compensation accounts for the rise from the 240 to 286 uV RMS of the
earlier compensation.
The RMS noise is below 2 % of the 20 mV error limit.

8 Supply-noise records
======================

Run C adds band-limited white noise of 10 mV RMS from 1 kHz to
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
     - 0.79 mV
     - 3.92 mV
     - model
   * - typical
     - 1.1 V
     - 0.79 mV
     - 3.90 mV
     - model
   * - slow_cold
     - 0.5 V
     - 0.87 mV
     - 4.29 mV
     - model
   * - slow_cold
     - 1.1 V
     - 0.86 mV
     - 4.26 mV
     - model
   * - fast_hot
     - 0.5 V
     - 0.73 mV
     - 3.63 mV
     - model
   * - fast_hot
     - 1.1 V
     - 0.72 mV
     - 3.61 mV
     - model

The peak error stays under 4.4 mV at every corner, within the 20 mV error
limit of the specification, where the compensation to CP gave 10.1 to
10.2 mV RMS and 43.9 to 45.1 mV of peak. The supply rejection above the
crossover (38 dB or more at 1 MHz, section 4) keeps most of a disturbance
above 1 MHz off OUT. The records of the circuit before the power-down
change gave 5.5 to 6.0 mV of peak. Since the power-down change the fitted
supply path's zero lies at 4.27 MHz at typical, against 2.3 MHz before,
and its pole at 16.3 MHz, against 10.6 MHz (section 10), so less of the
noise between 2 and 10 MHz reaches OUT.

The first 50 us of the same record were run on the extracted view at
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
     - 0.818, 2.89 mV
     - 0.801, 2.92 mV
     - 0.066 mV
     - 8.1 %
   * - 1.1 V
     - 0.821, 2.92 mV
     - 0.796, 2.90 mV
     - 0.067 mV
     - 8.2 %

9 Layout and area
=================

Each leaf block is drawn by one KLayout script from the kit's PCells. The
two assembly levels place the built GDS of the levels below and draw
straight Metal3 and Metal4 runs between them, with no router. ls_amplifier
places the four amplifier blocks, and lantern_sense places ls_amplifier
against ls_network and carries the pins to its top edge. Every level passes
DRC and LVS in its own sign-off configuration. The areas are the bounding
boxes of the built GDS, from each level's own sign-off run of 2026-12-25,
and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 25 22 35

   * - Level
     - Script
     - Area
     - View
   * - ls_reference
     - layout/ls_reference.py
     - 2665 um2
     - doc/layout_ls_reference.png
   * - ls_bias
     - layout/ls_bias.py
     - 2827 um2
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
   * - ls_amplifier
     - layout/ls_amplifier.py
     - 32002 um2
     - doc/layout_ls_amplifier.png
   * - lantern_sense
     - layout/lantern_sense.py
     - 45653 um2, 213.51 by 213.82 um
     - doc/layout_lantern_sense.png

The macro takes 0.0457 mm2 of the 0.05 mm2 budget of the IP. The leaf
blocks add up to 33567 um2, of which the two MIM units take about
6,700 um2, and the rest of the macro is wiring and spacing between the
blocks. The power-down change shrank ls_reference, whose 16 um NMOS units
became 4 um ones, although the EN buffer and the start-up switch added a
row of long thin devices, and the six switches of ls_bias made it 4 um
taller. Returning the compensation to CN alone removed two of the four
units that ls_output had and 7864 um2 of its area. The input pair is a
common-centroid array with dummies in its own n-well, and the network's
units are interdigitated with a dummy at each end.

The wiring of the assembly levels follows three rules:

- INP and INN run as a pair of equal length, 218.98 um each from the top
  of ls_gain to the edge of ls_network, and ``layout/lantern_sense.py``
  stops with an error if the two lengths differ.
- R4 returns from OUT at the OUT pin. The amplifier's output and the
  network's OUT reach the pin on two separate Metal3 runs.
- ls_output's supply enters on its own strap, which meets the strap of the
  other three blocks only in the VDD and VSS pins.

The macro's pins are listed below. All lie on Metal3 at the top edge,
0.8 um deep, as in the LEF abstract ``build/gds/lantern_sense.lef``, and
the x position is the centre of the pin from the macro's left edge. OUT
is wider than the other signal pins, because the amplifier's output and R4
both land on it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Pin
     - x centre
     - Width
   * - VDD
     - 37.35 um
     - 3.5 um
   * - VSS
     - 41.65 um
     - 3.5 um
   * - EN
     - 80.03 um
     - 0.4 um
   * - OUT
     - 155.36 um
     - 4.5 um
   * - SENSE_N
     - 158.61 um
     - 0.4 um
   * - SENSE_P
     - 159.81 um
     - 0.4 um
   * - VREF
     - 161.01 um
     - 0.4 um

Each assembly level has a row of its own in its configuration, and the
macro's configuration also checks the LEF abstract. The rows are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Row, configuration
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - View
   * - amplifier_current, supply current of ls_amplifier alone at a noise
       gain of 1.5 and OUT at 0.6 V, ``signoff run signoff/ls_amplifier.toml``
     - 87 to 242 uA
     - 130.7 uA
     - 90.8 uA
     - 215.7 uA
     - ls_amplifier extracted flat
   * - top_error, transfer error referred to the sensed voltage at
       SENSE_P = 0.8 V, ``signoff run signoff/lantern_sense_top.toml``
     - at most 20 mV
     - 0.030 mV
     - 0.013 mV
     - 0.058 mV
     - whole macro extracted flat

Both runs end in SIGNOFF PASS. The planted layout fault
``tests/faults/cn_strap_on_cp.patch`` is caught by the LVS of
ls_amplifier's run, and the LEF check of the macro's run finds seven pins,
a size of 213.51 by 213.82 um and no metal outside a pin or an
obstruction. top_error is the only figure that includes the INP, INN and
OUT runs between ls_amplifier and ls_network, which the hand-written
lantern_sense level of run A joins ideally.

10 Model
========

``model/ls_amplifier_model.va`` models ls_amplifier (pins VDD, VSS, INP, INN
and OUT, and no enable pin) with continuous-time equations only, since OpenVAF compiles
cross, timer, transition, idtmod and absdelay but runs them wrong. ``make
model`` compiles it into build/model with OpenVAF, and ``[spice] osdi``
loads it. The input is a tanh transconductor limited at the slew rate times
the first pole's capacitance, with the input offset and a supply term
``kin`` added to its input. A rising-edge recovery state follows the
overdrive past the slew limit, taur dx/dt + x = max(u - tanh u, 0) with
u = a0 vd/imax the drive in units of that limit, and kr x is taken from the
drive inside the limit, i1 = imax tanh(u - kr x), as the left cascode of
ls_gain recovers from its cut-off. kr lies between 0 and 1, so at DC the
drive u - kr (u - tanh u) rises with u, no overdrive turns the stage's
current against the input, and the model has one operating point. The
current drives an integrating node whose
conductance is the inverse of a soft limit toward each rail, so the DC
transfer bends into the output limits while the gain-bandwidth holds. A
second pole and a left-half-plane zero follow, (1 + s/wp2) V(n2) =
(1 + s/wz) V(n1), since the compensation to the cascode node CN puts a zero
near the crossover, then a third pole and the pole pair of the local loop
of design note 38, (1 + s/(q w) + s^2/w^2) V(n5) = V(n4), whose q and w
follow the current that OUT sources, q = q0 e^(kq (iout - iq)) and
w = 2 pi f0 e^(kw (iout - iq)). The supply reaches the output through a zero and a
pole, (1 + s/wps) V(n3) = kout (1 + s/wzs) (VDD - vsup), and OUT is
vo0 + V(n5) + V(n3). Each input has a capacitance to VSS and one to the
other input.

The model bench (``model/fit.py``, row model_settling) fits the model at
each corner from the flat extracted ls_amplifier: the open-loop gain in the
closed loop (gain, two poles and a zero up to 3 times the crossover, then
the pole pair and third pole up to 1.25 times the first gain peak above
it, input capacitances), the same open-loop run with 50 uA drawn from and
pushed into OUT (kq, kw), the open-loop DC sweep (offset, limits and
knees), the step of the settle bench (slew rates, and kr and taur from the
rising edges between 75 and 99 % of the step, never from their settling
time), and the VDD-to-OUT sweep at SENSE_P = 0.8 V from 1 kHz to 10 MHz
(kin, kout and the supply path's zero and pole). It then runs the model
with the extracted network on the same sweeps and the same step, and runs
the transistors and the model on the three start runs of
``benches/model_start.sp`` (rows model_start_settling and
model_start_level). Each start run begins from ngspice's own operating
point, with no nodeset, at SENSE_P = 0.5 V, at 1.1 V, or at 0 V before a
10 ns rise to 1.1 V as the sensed rail comes up, and walks 0.5 V steps
across the range; the rows compare the settling time of every edge and
OUT at the operating point and at the end of every level. The model
runs take a copy of the sign-off netlist without the extracted
ls_amplifier, because ngspice keeps the first definition of a subcircuit
and ignores the model's (design note 36). The bench fails when either
open-loop fit is more than 0.5 dB RMS off its band or the supply coupling
more than 3 dB off the transistors. The fitted parameters of run C are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - a0, gain between the limits
     - 82.3 dB
     - 85.8 dB
     - 78.3 dB
   * - fp1, first pole
     - 323 Hz
     - 168 Hz
     - 691 Hz
   * - fz, zero
     - 7.21 MHz
     - 5.72 MHz
     - 9.40 MHz
   * - fp2 = fp3, second and third pole
     - 38.7 MHz
     - 34.8 MHz
     - 43.9 MHz
   * - f0, q0, pole pair at iq
     - 35.0 MHz, 4.47
     - 31.4 MHz, 5.77
     - 39.1 MHz, 3.62
   * - iq, output current of the fit
     - 53.4 uA
     - 53.1 uA
     - 53.7 uA
   * - kq, kw
     - 7.70, 1.47 per mA
     - 10.2, 2.34 per mA
     - 5.05, 0.885 per mA
   * - Open-loop fit to 3 times the crossover, wide fit, RMS off the transistors
     - 0.068, 0.071 dB
     - 0.038, 0.087 dB
     - 0.090, 0.040 dB
   * - sr_rise, sr_fall
     - 2.60, 2.14 V/us
     - 2.07, 1.63 V/us
     - 3.44, 3.06 V/us
   * - kr, taur, rising recovery
     - 0.902, 33.9 ns
     - 0.9997, 65.9 ns
     - 0.381, 32.0 ns
   * - vos
     - -34.4 uV
     - -28.0 uV
     - -10.3 uV
   * - dhi, dlo, output limits from the rails
     - 15.9, 0.0 mV
     - 16.0, 0.0 mV
     - 19.4, 1.1 mV
   * - shi, slo, knee widths
     - 140, 289 mV
     - 125, 347 mV
     - 200, 324 mV
   * - ccm, cdif, input capacitances
     - 0.131, 0.126 pF
     - 0.128, 0.118 pF
     - 0.134, 0.137 pF
   * - kin, kout, supply coupling
     - -4.3e-5, 0.0283
     - -3.5e-5, 0.0290
     - -1.4e-5, 0.0339
   * - fzs, fps, supply path's zero and pole
     - 4.27, 16.3 MHz
     - 3.84, 15.9 MHz
     - 7.53, 30.6 MHz

The model reproduces the transistors' offset within 0.1 uV and their upper
limit within 1.3 mV in its own DC sweep. The model bench and the
supply-noise records drive EN high from the supply, as every other bench
does, and the model's wrapper takes the EN port and leaves it open. The agreement figures are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Worst settling time, extracted
     - 0.360 us
     - 0.498 us
     - 0.234 us
   * - Worst settling time, model
     - 0.358 us
     - 0.510 us
     - 0.237 us
   * - settle_error_pct, worst of five edges
     - 1.97 %
     - 2.23 %
     - 4.62 %
   * - start_settle_error_pct, worst of fifteen edges of the start runs
     - 1.97 %
     - 4.68 %
     - 4.80 %
   * - start_level_error_mv, worst OUT difference of the start runs
     - 0.019 mV
     - 0.013 mV
     - 0.42 mV
   * - Largest supply-coupling difference, 1 kHz to 10 MHz, SENSE_P = 0.5, 0.8 and 1.1 V
     - 0.85 dB
     - 1.84 dB
     - 2.52 dB

The settling agreement is within 5 % at every corner and within the 15 %
of model_settling, with the least margin on the falling edges at fast_hot,
which settle about 10 ns late in the model. It was 5.8, 9.5 and 14.5 %
before the terms of design note 45, which records three attempts and what
each term follows in the transistors. The largest supply-coupling
difference, 2.52 dB at fast_hot against the bound of 3 dB, lies at 1 kHz
and SENSE_P = 0.5 V, where the transistors' coupling is -95 dB and depends
on the level. The planted fault ``tests/faults/tail_two_units.patch`` (two
tail units in place of six) lowers the unity-gain frequency to 1.18 to
2.11 MHz in run A and fails the unity_gain_frequency row. On the five leaf
blocks under hand-written wiring, the model bench with the patch applied
(signoff sim at 18:03, extracted) moved the fitted gain-bandwidth at
typical from 4.22 to 1.53 MHz and the slew rate from 2.61 to 0.77 V/us.

11 Power-down mode
==================

EN high (at least 0.7 VDD) runs the IP and EN low (at most 0.3 VDD) turns
every current of it off. An inverting Schmitt trigger of long-channel
devices in ls_reference buffers EN into DISABLE, and an inverter makes
ENABLE from it. The switches sit on bias and gate nodes only, never on
INP, INN, OUT, CP or CN. The table below gives what each block does with
EN low.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - EN low
   * - ls_reference
     - PBIAS pulled to VDD and the multiplier's NMOS gate to VSS, the
       start-up node held low and its weak pull-up turned off
   * - ls_bias
     - VP1, VP2 and VPF pulled to VDD, VN1, VN2 and VNF to VSS
   * - ls_gain
     - no switch, every device is off through its gate lines
   * - ls_output
     - GP pulled to VDD and GN to VSS, so both output devices are off
   * - ls_network
     - unchanged, carrying a few microamperes from SENSE_P to VREF that
       come from the sensed rail

OUT is then not driven and rests on the load and the network, through R4
and R3 to SENSE_N. In the shutdown bench of run A it lay within 0.4 mV of
SENSE_N 20 us after EN fell. When EN falls at SENSE_P = 1.1 V the
compensation pulls the floating CN below VSS until the NMOS sink and
cascode clamp it, to -0.18, -0.23 and -0.10 V at typical, slow_cold and
fast_hot. When EN rises the switches let go together, and the start-up
restarts the reference from its all-off state as after a supply ramp.

The buffer's input levels and the switches' sizes come from the schematic
and are listed below. The thresholds are from a DC sweep of the buffer
alone at the three corners and at the two skewed process corners (sf at
1.14 V and 0 C, fs at 1.26 V and 100 C). The leakage and capacitance are
from an operating point of the enabled IP at fast_hot, read device by
device.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Rising threshold of EN
     - 0.54 to 0.61 VDD
   * - Falling threshold of EN
     - 0.37 to 0.43 VDD
   * - Buffer current, EN at 0.3 VDD and at 0.7 VDD, fast_hot
     - 70 nA and 35 nA
   * - Switch leakage, enabled, against the least branch current on its node
     - at most 0.17 % (12 nA on VNF)
   * - Switch capacitance against the node's, enabled
     - at most 0.54 % on the bias and gate lines, 2.9 % on the start-up node

The mode figures of run A, on the extracted view, are listed below. Each
time runs from EN's rising edge until OUT stays within 1 mV of its end
value, and the bench gives its whole window instead when that end value
lies more than 10 mV from VREF + SENSE_P / 2.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Enable time, EN from 0.3 to 0.7 VDD, SENSE_P = 0.5 and 1.1 V
     - 1.18, 1.32 us
     - 1.54, 1.76 us
     - 1.01, 1.11 us
   * - OUT after EN falls from 0.7 to 0.3 VDD for 100 ns: departure, time
       back within 1 mV
     - 0.35 mV, 0 us
     - 0.30 mV, 0 us
     - 2.5 mV, 0.03 us
   * - OUT after EN falls from 0.7 to 0.3 VDD for 1 us: departure, time
       back within 1 mV
     - 624 mV, 1.17 us
     - 514 mV, 1.08 us
     - 614 mV, 1.03 us
   * - EN rising at 5 us of a 10 us supply ramp, time until OUT settles
     - 2.56 us
     - 3.35 us
     - 1.49 us
   * - VDD current with EN at 0.3 VDD, 20 us after EN falls
     - 0.062 uA
     - 0.013 uA
     - 1.28 uA
   * - VDD current with EN high, before EN falls, load included
     - 200 uA
     - 160 uA
     - 286 uA

The buffer filters a 100 ns pulse down to 0.3 VDD, because its long input
devices charge the DISABLE line too slowly to reach the threshold. A 1 us
pulse turns the IP off and restarts it. A pulse that reaches VSS drives
the Schmitt trigger harder and is not filtered. In run F, on the extracted
view, a 100 ns pulse from VDD to VSS moved OUT by 17.1 mV at typical and
72.2 mV at fast_hot, far more than 1 mV, with OUT back within 1 mV 0.17
and 0.30 us after EN's return, and by 0.85 mV at slow_cold. Pulses to VSS
of 0.2 to 0.6 us turn the IP partly or fully off. At slow_cold, OUT then
took 0.64 us to return within 1 mV after a 0.2 us pulse, and more than
0.9 us, 1.07 to 1.21 us, after pulses of 0.3 to 0.6 us (run F).

The shutdown current misses its 1 uA at fast_hot. The bias NMOS that the
switches leave at zero gate voltage with the whole supply across them leak
20 to 40 nA per micrometre of width at ff and 100 C, and the reference
pair, the right floating NMOS and the VPF sink carry most of it. Three
recorded attempts brought the figure from 2.34 to 1.28 uA at best
(schematic, design note 28), and the row stands in signoff/pending with
that figure.
