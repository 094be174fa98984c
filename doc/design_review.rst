===========================
lantern-sense design review
===========================

1 Findings
==========

The plan was reviewed before design by reviewers who had only the
specification and the plan, working concrete cases by hand. Each finding
below names its failing case, its severity, the fix taken into the plan and
the run or test that covers it in this project. A cover marked "not built
yet" stands in signoff/pending until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Injecting at the OUT pin of lantern_sense sees the load on one side
       and the closed amplifier on the other, so the double-injection loop
       gain is zero at every frequency and no phase margin can be read.
     - serious
     - The amplifier is its own level, ls_amplifier. The loop bench wires
       ls_amplifier and ls_network itself and injects between the amplifier
       output and the node that joins R4 and the load.
     - benches/loop.sp (phase_margin row at every corner, sense 0.5 and
       1.1 V); tests/test_measure_loop.py, which checks the margin
       extraction on two-pole loops of known margin and on an ngspice loop
       wired like the bench, and catches a factor of 2 and a swapped sign.
   * - 2
     - The constant-gm bias moves the crossover with 1/RC, 1.47 times higher
       at fast_hot than at slow_cold, while the output pole does not follow.
       A design at 60 degrees at slow_cold reads 41 to 54 degrees at
       fast_hot.
     - serious
     - The phase margin is budgeted at fast_hot with SENSE_P = 0.5 V. The
       output pole must be at least 4.5 MHz there.
     - phase_margin row at every corner with sense 0.5 and 1.1 V. The loop
       bench prints the crossover and the frequency where the phase lag
       reaches 135 degrees as the output-pole figure.
   * - 3
     - Comparing bias voltages with their own later values reads 0% for a
       reference that never starts and for a start-up that never releases.
     - serious
     - The figure compares the reference current and the IP's quiescent
       current at 2 ramp times with an operating point solved at full
       supply (per-stage currents until the assembly was drawn, design
       note 37). It reads 100% when the reference current at 6 ramp
       times leaves its corner window, when the start-up device still
       carries more than 1% of the reference current, or when a current is
       zero, negative or not a number.
     - startup row at every corner; tests/test_measure_startup.py; the
       planted fault tests/faults/startup_never_releases.patch, which must
       fail the startup row.
   * - 4
     - At SENSE_P = 1.1 V the output PMOS and the floating source run out
       of headroom at ss, 0 C, and the GN and GP stacks at ff, 100 C, once
       weak-inversion saturation is taken as 4 UT at 100 C.
     - serious
     - VGS of the output NMOS and VSG of the output PMOS at least 0.31 V at
       their minimum currents at ff, 100 C. The output PMOS is sized for
       about 0.3 uA per square at its largest current.
     - aol and loop benches print the saturation margin of every cascode,
       sink and floating source at SENSE_P = 0.5 and 1.1 V; open_loop_gain
       row at both ends at every corner.
   * - 5
     - A weak-inversion pair gives a slew rate of 2 n UT 2 pi f_u, which is
       half the slew rate first budgeted.
     - serious
     - Slew budget of 0.75 V/us at slow_cold, settling budgeted as slew
       then linear settling, about 20 pF of MIM.
     - settling row at every corner, each edge printed.
   * - 6
     - The offset budget took a per-device spread for the pair's and left
       out the PMOS current sources. At 2 sigma a seed set passes 39 of 40
       samples only 45% of the time.
     - minor
     - Sinks of at least 70 um2 in strong inversion, pair and PMOS sources
       of at least 40 um2, budget written with the sqrt(2) factor and
       2.6 sigma.
     - transfer_mismatch row (40 samples at slow_cold). The transfer bench
       prints INP - INN at mid-scale as the offset figure.
   * - 7
     - A planted fault reruns its row at every corner. One aimed at the
       40-sample row adds 13 to 15 minutes of CPU.
     - minor
     - Faults are aimed at short benches. The CI time is printed and
       recorded.
     - .ci/run prints its own run time; the README records it.
   * - 8
     - The reference current spreads by 37 to 67% at fast_hot, not 30%.
     - minor
     - Bias and current budgets are taken at fast_hot.
     - startup row with a window for each process corner; make crossings.

2 Cases from the second review
==============================

A second reading of the plan found the cases below. Each was checked
against the benches as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With SENSE_N held at 0 V in every binding bench, R3 wired to VSS
       instead of SENSE_N passes every row, although a 50 mV ground shift
       then gives a 50 mV sensed error. The 0.45 V input common mode of a
       shifted ground is never simulated.
     - serious
     - The transfer staircase runs three times, with SENSE_N at 0, +50 and
       -50 mV and SENSE_P shifted with it. error_mv and within take the
       worst level of all three, in the mismatch run too.
     - function_typical, function and transfer_mismatch rows; the planted
       fault tests/faults/r3_to_vss.patch, which must fail
       function_typical.
   * - 10
     - Gain, phase margin and settling are judged on schematics, so a
       layout that adds capacitance at INN can lose several degrees
       unseen.
     - serious
     - Drawn blocks get configurations of kind analog, and aol, loop and
       settle are run with the extracted ls_gain, ls_output and ls_network.
     - signoff/lantern_sense.toml gives the drawn ls_amplifier and
       ls_network their built GDS with parasitics = "c", so every bench,
       the mismatch run included, simulates the extracted assembly with the
       wiring between blocks; open_loop_gain, phase_margin and settling met
       at every corner in the run of 2026-12-25 (19:29). Each level's own
       configuration holds it to DRC and LVS.
   * - 11
     - An AC signal on SENSE_P moves the input common mode by 2/3 of OUT,
       so the aol reading mixes in the common-mode gain and can pass a
       56 dB amplifier as 60.7 dB.
     - serious
     - The aol bench puts the AC signal on SENSE_N, with SENSE_P and VREF
       at AC ground.
     - benches/aol.sp, open_loop_gain rows.
   * - 12
     - The psrr and settle rows pass no input level, so rejection and
       settling could be read away from the top of the range, where the
       headroom is least.
     - serious
     - psrr runs two copies, at SENSE_P = 0.5 and 1.1 V, and reports the
       worse. settle steps 0.5 to 1.0 V and 0.6 to 1.1 V, both directions,
       and reports the worst edge.
     - benches/psrr.sp and benches/settle.sp, supply_rejection and
       settling rows.
   * - 13
     - A model whose supply coupling is fitted at 1 kHz alone predicts
       0.3 mV at OUT for 100 mV of 1 MHz ripple, where the transistors pass
       tens of millivolts.
     - serious
     - The model's supply coupling is to be fitted to a VDD-to-OUT sweep
       of the transistors from 1 kHz to 10 MHz at each corner, and the model
       bench is to fail beyond a stated error over that band.
     - model bench (model/fit.py): kin and kout are fitted to the VDD-to-OUT
       sweep of the transistors at SENSE_P = 0.8 V, and the model's own
       sweep is compared with the transistors' at SENSE_P = 0.5, 0.8 and
       1.1 V over 1 kHz to 10 MHz. The bench prints supply_error_db and
       exits non-zero beyond 3 dB, which fails model_settling at that
       corner. tests/test_model_fit.py recovers both terms from a known
       response.

3 Cases from the review of the first circuit
============================================

The first circuit was read again against its own runs. The case below was
found in that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The psrr and ground benches read their figure at the first point of
       the AC sweep (10 Hz), not at the condition's frequency, because
       `frequency` inside the control block is the sweep's own scale. A run
       at 1 kHz, 100 kHz and 1 MHz read 83.9 dB each time, where 1 kHz gives
       66.9 dB at slow_cold.
     - serious
     - The condition is read as `const.read_hz` and each bench prints the
       frequency that it read (at_hz) beside the figure.
     - benches/psrr.sp and benches/ground.sp print at_hz in every run of
       the supply_rejection and ground_rejection rows;
       tests/test_bench_read.py runs the control block of each bench on
       two first-order high-pass filters of known response at 1 kHz and
       100 kHz, and shows that the old read lands 40 dB away; signoff sim
       on the extracted blocks with ripple_freq at 1 kHz, 100 kHz and
       1 MHz gives 68.8, 28.9 and 10.0 dB at typical.

4 Cases from the review of the supply-rejection, power-down and assembly changes
================================================================================

The plan's sections on supply rejection above the crossover, the
power-down mode and the top-level assembly were reviewed by reading and
hand calculation. The cases below were found. Those whose part is not built
yet are said to be so, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A flat top cell removes the ls_amplifier level that the loop bench
       injects beside and that the model bench replaces, so phase_margin
       and model_settling cannot run, and probes such as
       xdut.xamp.xref.degeneration find no net.
     - serious
     - ls_amplifier is drawn as its own cell and listed in the sign-off in
       place of its four leaves, so every bench keeps its wiring level and
       probes follow the flat net names.
     - Covered. signoff/lantern_sense.toml lists the drawn ls_amplifier,
       extracted flat with its wiring, and ls_network. phase_margin
       (78.6 deg least) and model_settling (14.5 % at worst) are met at
       every corner, and every bench's reference probe
       (xdut.xamp.xref_degeneration) reads 4.71, 3.55 and 7.23 uA, inside
       the corner windows (signoff run of 19:29, extracted assembly).
   * - 16
     - A fault that patches a leaf rebuilds only that leaf's GDS, while an
       assembly GDS would keep its stale copy, so the fault would read as
       not caught.
     - serious
     - Each assembly GDS depends on the GDS that it places, and a fault's
       build names the level that the sign-off simulates.
     - Covered. The Makefile rebuilds ls_amplifier after any GDS that it
       places and lantern_sense after ls_amplifier, and the faults that
       patch a layout script build make build/gds/ls_amplifier.gds. All
       four circuit faults are caught on the assembled netlist in the
       signoff run of 19:29, the tail fault after the assembly learned to
       follow ls_gain's column (design note 35). The planted layout fault
       of ls_amplifier is caught by its LVS.
   * - 17
     - A plain inverter on EN draws about 4 uA per square at 0.3 VDD at
       fast_hot, four times the shutdown limit, and toggles on a slow or
       noisy edge.
     - serious
     - The EN buffer starts with a Schmitt trigger of long-channel devices
       that draws under 0.2 uA anywhere in the legal low and high ranges.
     - Covered. The shutdown row at every corner with EN at 0.3 VDD and the
       enable row with EN at 0.7 VDD (run of 19:29, extracted assembly).
       The buffer draws about 70 nA at EN = 0.3 VDD and 35 nA at 0.7 VDD at
       fast_hot (schematic), and the enable row is met at 1.76 us at worst. The
       shutdown row itself is missed at fast_hot, 1.28 uA, by leakage of
       the bias devices and not of the buffer (design note 28).
   * - 18
     - The dynamics budget still assumed 20 pF of compensation. With 10 pF
       the crossover nearly doubles, the simple pole rules admit about
       38 deg, and the feedback pole at INN costs 13.5 deg before any
       assembly wiring.
     - minor
     - The compensation is 10 pF from OUT to CN alone, chosen on the
       extracted blocks at every corner. The loop bench prints the
       crossover, the 135 deg lag frequency and the INN pole with its ratio
       to the crossover and its lag there. The datasheet gives the
       unity-gain frequency, slew rate and crossover at each corner.
     - phase_margin (78.6 deg least, run of 19:29, extracted assembly) and
       unity_gain_frequency rows; the loop bench's inn_pole_ratio. The INN
       pole lies at 3.3 times the crossover at fast_hot, short of the eight
       times asked, with 15.8 deg of lag that the phase margin includes,
       the INP and INN runs of the assembly included (design note 34). The matched capacitors across
       R2 and R4 are not built (design note 21).
   * - 19
     - When EN falls at SENSE_P = 1.1 V the compensation pushes the floating
       CN below VSS until the NMOS sink and cascode clamp it.
     - minor
     - No circuit change. The shutdown bench prints the lowest CN voltage
       after EN falls.
     - Covered. The shutdown bench prints cn_min_v at every corner: -0.18,
       -0.23 and -0.10 V at typical, slow_cold and fast_hot (run of 19:29,
       extracted assembly), shallower than the -0.25 to -0.45 V estimated, and no row
       moved.

5 Current channel reviews
=========================

The current channel's plan was read by three reviews before and during
its first transistor cut, recorded in the current channel's review record.
Each finding below is given with the fix taken into the plan and what
covers it here. Figures name their run, and a part not built yet says
so and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The first plan's nulling path merged with the main loop into a
       damped pair near 38 kHz, so a 20 mV step overshot by about 70 mV
       and a slow nulling loop could not null within the 50 us start-up.
     - serious
     - Chopping moved into the main path, with a ripple-reduction loop
       that works at the chopping frequency only.
     - step_settling and transfer rows (benches/lc_step.sp,
       benches/lc_transfer.sp) at every corner, met: 5.2, 7.2 and 5.6 us against 20 us at typical, slow_cold and fast_hot (signoff run of 23:33, schematic).
   * - C2
     - The ripple figure counted gm_aux/gm1 twice and used the DC noise
       gain at 500 kHz.
     - minor
     - Ripple budgeted again from the ripple loop's attenuation.
     - ripple row (benches/lc_ripple.sp): 0.54, 0.58 and 1.26 mV against 2 mV (same run); the 40 mismatch samples read 1.3 to 8.9 mV in their read windows, spikes included, so the ripple row's limit holds only without mismatch. The mismatch samples of
       benches/lc_ends.sp print their ripple too.
   * - C3
     - The error budget did not close: the common-mode term follows the
       difference of the two ratios, and 80 dB of gain leaves 52 uV.
     - serious
     - Resistor units of twice the area, open-loop gain of 90 dB, the
       common-mode term as a ratio difference.
     - lc_network's units; open_loop_gain row; transfer_mismatch row with
       40 samples at slow_cold: 0.90 (36 of 40 samples within 100 uV, worst 163 uV; signoff sim at 23:45), missed and listed in signoff/pending (design note 51).
   * - C4
     - The tail's headroom at 0.485 V ignored the body effect.
     - serious
     - Pair and tail in weak inversion, 20 mV of margin shown at ss, 0 C,
       1.14 V.
     - own row tail_margin (benches/lc_margins.sp), least 48.2 mV (same run) at
       slow_cold.
   * - C5
     - A stopped CLK freezes a chopper in either phase and the nulling
       amplifier nulls to its own offset.
     - serious
     - lc_watch raises HOLD within 1 us of the last CLK edge, HOLD forces
       every chopper straight and holds the ripple loop.
     - clock_stop row, CLK stopped in either phase at either level (four
       runs a corner): at most 0.047 mV against 1 mV, choppers straight and the ripple loop held 0.22 to 0.63 us after the stop (same run).
   * - C6
     - The integrator winds up beyond the readable range and takes about
       75 us to recover.
     - serious
     - The ripple integrator's swing is clamped and a hold re-centres it;
       an over-range row.
     - over_range row (50 and -10 mV for 100 us): at most 8.2 us against 30 us (same run).
   * - C7
     - The nulling stage's output floats in the 250 ns gaps and holds,
       and kicks OUT_I at release.
     - minor
     - Gaps of a few ns from an analog break-before-make driver; a held
       integrator has its nodes shorted.
     - lc_driver (gaps 2.4 to 4.2 ns by its own scratch bench);
       clock_stop, step and ripple rows.
   * - C8
     - RESET_N released at 1 us of a 10 us supply ramp reaches unpowered
       logic.
     - minor
     - The start-up bench releases RESET_N after the ramp, and a case
       holds it tied to VDD.
     - startup row, both cases as runs of their own: 12.6 to 31.1 us against 50 us (same run). The tied
       case needed a power-on reset (design note 47).
   * - C9
     - The transfer bench as described costs 358 us a sample, 36 minutes
       on 8 cores for 40 samples, with the logic as standard cells.
     - minor
     - The logic runs through d_cosim; the samples read 0 and 20 mV at
       both common modes; every bench priced, a typical transfer run
       timed.
     - The channel's sign-off took 10 min 33 s on 8 cores (run of 23:33), and the README records each bench's record length and the CI run's time. Run-time work in
       design note 46.
   * - C10
     - The channel alone is about 0.05 mm2 before its integrator
       capacitors.
     - minor
     - A two-channel budget with the current channel at most 0.08 mm2 in
       its specification.
     - Not built yet: nothing is drawn, and the area stands in
       signoff/pending (lantern_current_area).
   * - C11
     - The NMOS cascode load lies after CH2, so its sinks' mismatch is
       demodulated to an offset of about 0.26 mV sigma.
     - serious
     - CH2L on the sources of the NMOS load cascodes; the ripple loop's
       range covers pair, fold sources and sinks.
     - transfer_mismatch row: 0.90 (36 of 40 samples within 100 uV, worst 163 uV; signoff sim at 23:45), missed and listed in signoff/pending (design note 51). The mismatch of lc_gain alone
       leaves -8 uV in the worst sample (design note 51).
   * - C12
     - On-chip wiring in the 5 kohm arms is a gain error.
     - serious
     - Each arm's wiring at most 0.5 ohm and matched within 0.15 ohm,
       shown on the drawn network.
     - Not built yet: the network is not drawn (signoff/pending,
       lantern_current_layout).
   * - C13
     - The post-reset hold left the ripple integrator free with CH3
       static.
     - serious
     - The integrator is held and re-centred whenever chopping is held,
       and the hold after reset is 16 CLK periods.
     - lc_driver's RH (high while RUN is low or HOLD is high); startup
       row: 12.6 to 31.1 us against 50 us (same run).
   * - C14
     - 90 dB of open-loop gain was assumed where the voltage channel's
       stages give 73.5 to 80 dB; the output current at 0.075 V was
       backwards.
     - serious
     - A gain split of about 66 dB and 24 dB or more, shown on the
       schematic first; the headroom row corrected.
     - aol bench, held in either phase at OUT_I = 0.075 and 0.625 V: 82.4, 85.7 and 62.1 dB against 90 dB (same run).
       Missed at the low end and at fast_hot (design note 49), listed in
       signoff/pending.
   * - C15
     - The PMOS cascodes and NMOS load cascodes lie between CH2 and CH2L
       and are not chopped; the full-scale budget became 122 uV.
     - serious
     - A budget of 5 uV sigma for those devices, met by large PMOS
       cascodes and fold sources with 0.2 V, shown by a run that varies
       only them.
     - own row unchopped_offset (measure/lc_unchopped.py, one sigma on
       each device in a copy of lc_gain, both held phases): 3.95 and 4.14 uV at typical and slow_cold, 5.96 uV at fast_hot against 5 uV, listed in signoff/pending
       (design note 48).
   * - C16
     - On the sink side of CH2L the compensation would be swapped onto
       the mirror's diode side in one phase.
     - minor
     - The capacitor returns to the output-side cascode's source, on the
       cascode side of CH2L.
     - lc_output's compensation to CN; phase_margin row, choppers held in
       either phase: 85.4 deg least (same run).
   * - C17
     - Charge injection of CH2 and CH2L was not budgeted.
     - minor
     - 1 uV each, about 0.3 fC.
     - CH2 and CH2L are small switches (1u and 0.6u by 0.13u), but their
       injection has no bench of its own. It is inside the transfer and
       ripple rows.
   * - C18
     - The gain with choppers held overstates the gain while chopping by
       1 to 2 dB.
     - minor
     - The finite-gain term is 20 uV, and the gain with the choppers
       running is printed too.
     - The transfer bench prints aol_running_db from the averaged input
       difference of its first and last levels: 77.0 to 96.1 dB (same run).
   * - C19
     - The bridges around the logic must follow the corner's supply.
     - minor
     - in_low equal to in_high at half of VDD, out_high at VDD.
     - lc_amplifier's bridge models take {vdd}; every transient bench
       runs the logic at the three corners.
   * - C20
     - Gaps of CH2 and CH2L that do not coincide leave about 0.9 mV of
       glitch at each transition.
     - minor
     - One gap generator drives both.
     - lc_driver drives CH2 and CH2L from the same lines (group 2);
       ripple row: 0.54, 0.58 and 1.26 mV against 2 mV (same run); the 40 mismatch samples read 1.3 to 8.9 mV in their read windows, spikes included, so the ripple row's limit holds only without mismatch.

6 Cases found in the model's runs
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Past about 0.23 V of overdrive the model latched with OUT at VSS.
     - serious
     - Recovery taken from the drive inside the slew limit, kr below 1
       (design note 52).
     - model_start rows at every corner; tests/test_model_va.py.

