==========================
lantern-sense design notes
==========================

Each failure met while building the IP is kept here with its cause and its
fix, newest last.

1 Reference starts without its start-up device
===============================================

The start-up fault first planted was XMSU3 with its drain left off PBIAS.
The startup row still passed at every corner. In simulation the beta
multiplier leaves its zero-current state by itself during a 10 us supply
ramp: subthreshold current flows at low supply and the K = 4 loop gain
grows it. A start from the zero-current state with the supply already up
stayed dead only at slow_cold in the reference's own testbench (eight mirror
loads on PBIAS), and started when a similar state was set in the startup
bench with other loads, so that case depends on the load and the integrator
and cannot carry a planted fault.

Fix: the planted fault is a start-up that never releases (the gate of XMSU1
on VSS), which the startup row catches at every corner through the start-up
device current and the reference window. A missing injection device is not
shown by any simulated row, and this is stated here rather than covered.

2 Transfer levels read on the next edge
=======================================

The first transfer run on a stand-in amplifier gave errors of -5 and -10 mV
at some levels, while the waveform was within 0.1 mV of truth. The segment
of each level ended on the first sample of the next edge, where SENSE_P had
already moved by up to a tenth of its step. Settling times read their final
value on the same sample.

Fix: a segment now ends on the last flat sample before the next edge. A
test with 20-sample ramps and a lagging output fails on the old rule.

3 Measures evaluated twice
==========================

A `.meas ... param=` line outside the control block was evaluated again
after the control block ended, found its operands gone and printed
"failed", so the rejection figures read as missing.

Fix: the AC benches measure inside the control block. The condition is
brought into the circuit as a constant vector with `.csparam`, which the
sign-off tool accepts as a use of the condition.

4 Output PMOS denser than planned
=================================

The plan sizes the output PMOS for about 0.3 uA per square at its largest
current, so that the output branch fits 1.14 V at ss, 0 C. At that density
the VSG of the output PMOS at fast_hot and SENSE_P = 0.5 V falls below what
the PMOS current source and cascode above GP need, and they leave
saturation.

Fix: the output PMOS is 65u/0.5u in ten fingers and runs at 0.77 uA per
square at its largest current (100 uA, slow_cold, SENSE_P = 1.1 V), with
0.42 V of VSG at its least current at fast_hot. The ss, 0 C stack was
checked directly instead of through the density rule. The least saturation
margin of the floating sources is 21 mV (ss, 0 C, 1.14 V, bcs passives,
SENSE_P = 1.1 V, make crossings), and 23 mV for all devices at slow_cold in
the sign-off run.

5 Unity-gain frequency below its budget
=======================================

The plan budgets about 2 MHz at slow_cold and 3 MHz at fast_hot. The
amplifier reaches 1.69 and 2.78 MHz (aol bench, sign-off run, schematic).
The loop still settles to 1 mV in 0.82 us at slow_cold against 1.5 us, and
the phase margin is at least 75 degrees, so the budget is left as missed by
15% and nothing was changed.

6 Output NMOS close to its floor under mismatch
===============================================

With the output NMOS at five times the VNF stack current, mismatch runs of
the development testbench (20 fixed seeds, MOS mismatch only) at slow_cold
took its quiescent current down to 21.7 uA, against a
floor of 20 uA. The floating-source loop copies the stack only to the
matching of short devices.

Fix: the ratio is six (7.8u/0.5u in six fingers, each a copy of XNF1 in
ls_bias). The same runs then keep it at 25.2 uA or more.

7 Phase margin counted from the first point of the sweep
========================================================

The loop bench sweeps from 10 Hz, and the loop gain already lags there by
about 2 degrees, because its dominant pole sits near 300 Hz.
measure.loop counted the lag from the first point and so read the margin
about 2 degrees high (80.5 instead of 78.2 degrees at typical, loop bench
run by signoff sim on the schematic).

Fix: the lag is counted from 0 degrees, the phase of T at DC under negative
feedback. A test with a sweep that starts a decade above the dominant pole
fails on the old rule.

8 Rejection read at the first point of the sweep
================================================

The psrr and ground benches read their figure with `at=$&frequency` after
`ac`. Inside the control block `frequency` is then the AC plot's own scale,
so the read landed on the first point of the sweep (10 Hz) whatever the
condition said. Runs with ripple_freq at 1 kHz, 100 kHz and 1 MHz all gave
83.9 dB at typical.

Fix: the condition is carried as `.csparam read_hz` and read as
`const.read_hz`, and each bench prints the frequency at which it read
(at_hz). Read at 1 kHz, the supply rejection is 68.8 dB at typical,
66.9 dB at slow_cold and 71.0 dB at fast_hot, and it falls to 26.9 dB at
100 kHz at slow_cold (psrr bench, signoff sim on the schematic). The
ground rejection stays near 69 dB up to 100 kHz. The other `at=` and `when`
reads were checked: aol reads the DC gain at 10 Hz, far below its 300 Hz
dominant pole, and its unity-gain crossing by `when`; the transient benches
read at fixed or ramp-scaled times that lie inside their own stimulus.

9 Three source units of each side share no centroid in one row
===============================================================

The PMOS current sources of the gain stage are three units a side, in one
row. No order of three A and three B units in six slots puts both centroids
on the same point, so the row kept a centroid offset of one slot, which the
offset budget does not allow for.

Fix: the row has seven slots, ABB.AAB, with a dummy unit in the middle
slot. Both sides then sit at slot 3 (layout/ls_gain.py).

10 nBuLay of the output PMOS ties too close
===========================================

The first output-stage layout placed its n-well ties side by side, and the
nBuLay that the kit draws under each tie came closer than 1.5 um to the
next one on the same net (rule NBL.b), so DRC failed.

Fix: the ties of a well stand at a pitch of 3.5 um (layout/ls_output.py).

11 Network ties joined only through the substrate
=================================================

The first network layout had one substrate-tie row above the rppd units
and one below, each with its own Metal1 bar, and the dummy units tied to
them. Nothing but the substrate joined the two bars, so LVS saw two VSS
nets in the layout against one in the schematic.

Fix: a Metal1 strap along the right side of the array joins both bars
(layout/ls_network.py).

12 Device probes lost in the extracted netlist
==============================================

The benches read the reference current with a device probe on XMP2 of
ls_reference and the start-up device current with one on XMSU3. Magic
renumbers the devices of an extracted cell (X0, X1, ...), so once
ls_reference was drawn the probes named no device and the benches could
not run on the extracted view.

Fix: the currents are read on replicas. A unity VCVS copies the labelled
degeneration node onto a kit rppd of the geometry of XR1, and a 0 V source
reads the copy's current; the start-up bench copies the gate, source and
drain nodes of XMSU3 onto an NMOS of its geometry the same way. The labels
degeneration, nbias and startup are on metal in the top cell, so the names
stand in the extracted netlist. The replicas draw nothing from the circuit.
In a mismatch run each replica draws its own sample, so the copy can differ
from the drawn device by the mismatch of one rppd or one small NMOS; no row
reads these currents in the mismatch run.

13 Start-up fault patched only in the schematic
===============================================

The planted start-up fault edited ip/ls_reference.spice. Once
ls_reference was drawn, every bench simulated its extracted netlist, which
the schematic edit no longer reached, so the fault would have passed
unseen.

Fix: the patch makes the same slip in the schematic and in the layout
script (the gate of XMSU1 taken to the VSS rail), and the fault rebuilds
the GDS before its run. LVS matches the faulted pair, and the startup row
fails on it.

14 Dummy devices extracted with the tie diffusion as their junction
===================================================================

The extracted netlists give dummy transistors whose source shares a
diffusion with a substrate or well tie junction areas of tens to a hundred
square micrometres (for example as=113.6p in ls_reference). Magic counts
the whole connected diffusion as the dummy's junction. Every terminal of
such a dummy is on VSS or VDD, so the oversized junction loads only a
supply; nothing was changed.

15 Network tracks placed in hash order
======================================

Two builds of layout/ls_network.py from the same source gave different
Metal1 and Metal2 geometry. The script sorted the set of top-side nets on
one key only, whether the net is a port, so nets of equal key kept the
order of Python's string hashing, which changes from process to process.
DRC and LVS passed either way; the extracted wire capacitance did not stay
the same, and the fast_hot phase margin moved in the second decimal
(75.64 and 75.62 deg, loop bench, signoff sim on the extracted blocks).

Fix: the net name breaks ties. Builds with PYTHONHASHSEED 1, 2 and 3 now
give the same geometry, and the four other block scripts gave the same
geometry under two seeds.

16 Model slowed by its own output limit
=======================================

The first model put its soft output limits in series with the output, with
each knee width read where the transistors' open-loop DC slope has fallen
to half its value at 0.5 V (148 and 282 mV at typical). The transistors'
slope falls gently over most of the range through their output
conductance, so these knees are wide, and at 0.5 V the limiter's own slope
was 0.84. That scaled the model's gain-bandwidth down by 1.5 dB, and the
model settled 24 to 47 % later than the transistors (model bench at
typical, first attempt, settle_error_pct 46.5).

A second attempt read the knees where the slope has fallen to a tenth,
which made them narrow (18 and 36 mV) and brought typical to 6.1 %,
slow_cold to 4.2 % and fast_hot to 12.4 % (slow_cold and fast_hot from
signoff sim of the model bench, typical from model/fit.py run directly on
the same corner's header and extracted netlists). Those knees were computed with a wrong relation between
slope and distance from the limit, and a limit in series with the output
still scales the gain-bandwidth wherever its slope is below one.

Fix: the limit acts on the integrating node. Its conductance is the inverse
of the soft limit, so the DC transfer is the soft limit of the linear gain
while the gain-bandwidth holds up to the knees, as with the transistors'
output conductance. The knees are read at half slope again, and the fit
divides the gain and multiplies the pole by the limit's slope at 0.5 V, so
the model's small-signal gain there is the measured one.

17 Model late on every edge at fast_hot
=======================================

With the limit fixed, fast_hot still settled 8 to 12 % later in the model,
also on a 1 mV step, where nothing slews. The open-loop gain and the
closed-loop response from SENSE_P matched within 0.7 dB up to 10 MHz. A
run with INP and INN saved showed the cause: in the transistors INP rises
above its final value as INN moves and falls back while the output
settles. The pair's gate-source capacitance couples the two inputs through
the tail, and the model had a capacitance to VSS alone on each input.

Fix: the model has a capacitance from each input to VSS and one between
the inputs, fitted from both input currents at the loop crossover (0.09 and
0.15 pF at typical). The worst edge error fell to 0.86 % at typical and
2.81 % at fast_hot (signoff sim of the model bench at the three corners).

18 A compensation unit left unconnected is caught by no row
===========================================================

The fault first tried for the model was one of the four 5 pF compensation
units with its CN side left open. The loop crossover rose from 1.4 to
1.9 MHz at typical and the phase margin fell to 73.8 deg at fast_hot
(loop bench on the schematic), so every row still passed. With both CN
units open the margin read 40 deg at typical with SENSE_P = 1.1 V alone
and 82 deg elsewhere, too uneven to carry a fault.

Fix: the planted circuit fault that moves the model is the tail current
source with two units in place of six, in the schematic and the layout
script alike. The fitted gain-bandwidth falls from 2.14 to 0.79 MHz and the
slew rate from 0.96 to 0.35 V/us at typical, and the settling row fails at
typical (1.85 us) and slow_cold (2.39 us), while the model still agrees
with the transistors within 2.6 % (signoff sim on the extracted blocks
with the patch applied).

19 Two fault builds delete each other's PCell module
====================================================

With a second planted fault that rebuilds a GDS, a whole sign-off run
failed the start-up fault as "no catch": its build of ls_reference stopped
with a missing /tmp/via_stack_code_pre.py. The kit's PCell library writes
each preprocessed module under one fixed name in the temporary folder and
deletes it once loaded, and signoff builds the two faults' copies at the
same time, so one build removed the other's file.

Fix: layout/kit.py loads the library with a temporary folder of its own.
Five blocks built at once by make -j 5 gave layouts that KLayout's
LayoutDiff finds identical to the ones built one at a time before.

20 Supply ripple carried onto OUT through CP
============================================

With 10 pF from OUT to CP and 10 pF from OUT to CN, the supply rejection
fell with the loop gain from 1 kHz, to 26.9 dB at 100 kHz and 8.7 dB at
1 MHz at slow_cold, and a 60 mV supply step in 10 ns moved OUT by 47 mV
(psrr and supply_step benches, signoff sim on the extracted blocks). CP
sits a VSG below VP2, which the bias generator derives from VDD, so CP
follows VDD. Above the crossover OUT is held by the compensation against
the load, and the capacitor to CP couples the ripple onto OUT.

Fix: every compensation unit returns to CN, which sits on the NMOS sinks
and follows VSS, and ls_output loses its CP port. The capacitance was
chosen from two, three and four 5 pF units to CN, each drawn and run on
the extracted blocks (loop, psrr, settle and noise benches, signoff sim at
the three corners). The worst figure of the three corners is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - To CN
     - Rejection, 100 kHz
     - Rejection, 1 MHz
     - Phase margin
     - Crossover, fast_hot
     - Settling, slow_cold
     - Noise, 10 Hz to 10 MHz
   * - 10 pF
     - 58.3 dB
     - 38.2 dB
     - 79.0 deg
     - 3.83 MHz
     - 0.47 us
     - 360 uV
   * - 15 pF
     - 55.2 dB
     - 36.2 dB
     - 88.6 deg
     - 2.63 MHz
     - 0.75 us
     - 321 uV
   * - 20 pF
     - 53.0 dB
     - 35.2 dB
     - 93.8 deg
     - 1.99 MHz
     - 1.02 us
     - 301 uV

10 pF gives the most rejection and the fastest settling, keeps 19 deg of
phase margin in hand, and halves the MIM area, which takes ls_output from
18752 to 10888 um2. The noise referred to the sensed voltage grows with the
bandwidth but stays under 0.4 mV RMS against the 20 mV limit. The
capacitor sets no DC figure, so the saturation margins (22.9 mV least, at
slow_cold) and the least output NMOS current (29.4 uA, signoff run of the
ls_output configuration) are unchanged. With 10 pF the supply step moves
OUT by 8.9 mV at slow_cold, against 47 mV before.

21 Feedback pole at INN below eight crossovers
==============================================

The plan keeps the pole of R3 parallel with R4 against the INN
capacitance above about eight times the loop crossover. The loop bench now
reads it from v(INN)/v(OUT) of its voltage-injection copy: 12.9 MHz at
fast_hot, 3.4 times the 3.83 MHz crossover, with 15.5 deg of lag at the
crossover (11.6 MHz and 4.9 times at slow_cold). Halving the compensation
doubled the crossover, while the pole stayed where the input pair's gate
capacitance puts it.

The phase margin that the loop bench reads includes this lag and is
79.0 deg at fast_hot, 19 deg above its limit. Capacitance added from INN
and INP to VSS in a copy of the fast_hot loop deck cost 3.5 deg for every
100 fF (75.5, 72.3 and 66.7 deg with 100, 200 and 400 fF), so the INP and
INN wiring of an assembly can take about 400 fF before the margin comes
near 65 deg. The loop gain also shows a resonance near 30 MHz, and the
gain margin at the first lag of 180 deg is 13.0 dB at slow_cold and 13.8
and 14.3 dB at typical and fast_hot (loop bench, signoff sim). The matched
capacitors across R2 and R4 that would cancel the pole are not built. The ratio stays a printed figure of the loop bench, and
the phase_margin row judges its effect.

22 Tail fault hidden by the faster loop
=======================================

With 10 pF of compensation the planted tail fault (two tail units in place
of six) settles in 0.94 us at typical and 1.25 us at slow_cold, inside the
1.5 us of the settling row, so that row no longer catches it (settle bench,
signoff sim on the extracted blocks with the patch applied). Its supply
rejection at 100 kHz falls to 49.8 dB at slow_cold, too close to 50 dB to
carry a fault, and the supply step barely moves (8.6 mV).

Fix: the fault is aimed at a new own row, unity_gain_frequency, at least
3 MHz at every corner from the aol bench. The design gives 4.17 MHz or more
there, and the fault 1.24 to 2.12 MHz. The row guards the supply rejection
above the crossover, which rests on the loop gain at 100 kHz and 1 MHz.
The fault still cuts the gain-bandwidth and slew rate that the model bench
fits.

23 First command of the README failed on a fresh clone
======================================================

`make setup transfer` on a fresh clone stopped with "layout of ls_network:
there is no file build/gds/ls_network.gds". The transfer and sim targets
ran signoff without building the GDS and the model that the configuration
names, and CI built both before any bench, so it never saw the gap. The
same target also ran the 40 mismatch samples.

Fix: every make target that runs a bench depends on the GDS and the model
that its configuration needs, `make transfer` passes `--samples 0`, and
.ci/run runs `make setup transfer` on its clean checkout before anything
else is built.

24 Two poles cannot follow the compensation to CN
=================================================

With the compensation on CN alone the model bench stopped at its
open-loop fit, which was 0.68, 0.73 and 0.60 dB RMS off its band at
typical, slow_cold and fast_hot against a bound of 0.5 dB (model bench,
signoff sim on the extracted blocks). Compensation to the cascode node
puts a left-half-plane zero near the crossover, and the open-loop phase
climbs back from -89 deg at 100 kHz to -70 deg at 10 MHz at typical.

Fix: the model has two poles and a zero, (1 + s/wp2) V(n2) = (1 + s/wz)
V(n1), fitted over the same band with the same bound. The fit is now 0.064,
0.046 and 0.087 dB RMS, with the zero at 5.8, 5.0 and 6.6 MHz and the second
pole near 11.5 MHz.

25 Flat supply terms miss the rising rejection
==============================================

With constant kin and kout the model's supply coupling was 10.0 dB off the
transistors at typical (model bench, after the fix of note 24). The
rejection now rises from about -85 dB at 1 kHz, kout fell from 0.51 to
0.028, and the transistors' coupling to the output grows above about 2 MHz.
A zero alone in the supply path, kout (1 + s/wzs), brought the error to
2.07, 2.02 and 2.26 dB but read 1 to 2 dB low from 2 to 10 MHz, and under
supply noise the model gave 0.95 mV RMS against the transistors' 1.14 mV.

Fix: the supply path to the output has a zero and a pole, (1 + s/wps)
V(n3) = kout (1 + s/wzs) (VDD - vsup). The error is 0.89, 1.84 and 0.89 dB
against the bound of 3 dB, and the model differs from the transistors by
0.084 mV RMS under supply noise at typical (make supply-noise). The
1.84 dB at slow_cold lies at 1 kHz and SENSE_P = 0.5 V, where the DC
coupling depends on the level.

26 OpenVAF dropped the input capacitance between the inputs
===========================================================

With the zero first written as two ddt terms, the compiled model's AC
matrix had no cdif entries in the INN column. An AC source on INN alone
drove no current into INP, and INN read 0.123 pF (ccm alone) where 0.246 pF
was expected. The model then settled 17.9 % away from the transistors at
typical. The defect depends on the exact source, since the same two-ddt line
compiled correctly once the supply term was added.

Fix: both derivatives are taken in one ddt, which brought typical to
5.8 %. tests/test_model_va.py compiles the model with OpenVAF and holds its
open-loop, supply and input responses to the equations, and it fails on the
defective source.

27 Large steps settle apart from the model
==========================================

The model now settles 5.8, 9.1 and 13.6 % away from the transistors at
typical, slow_cold and fast_hot, against 0.9 to 2.8 % with the earlier
compensation (model bench, signoff sim on the extracted blocks). The 15 %
of model_settling still holds, with 1.4 % to spare at fast_hot. The 0.1 V
step agrees within 0.6 % at typical and slow_cold and 3.5 % at fast_hot,
and the closed loop from SENSE_P agrees within 0.05 dB up to 5 MHz at
typical, so the gap lies in the move from slewing into linear settling. In
the transistors GP stays about 73 mV below its start from 30 to 70 ns of a
rising edge and recovers over about 200 ns, which the model's single slew
limit before the zero does not reproduce.

A complex pole pair fitted over the same band (29 MHz, Q of 3.2) moved the
errors to 9.5, 11.2 and 7.6 %, and an input coupling term with the
transistors' unsymmetrical input capacitance left typical at 5.8 %, so
neither was kept. Fitting the slew rates to the settling time itself would
make the comparison circular, and was not done. This stays open as a
weakness of the model, not of the circuit.

The gap was closed later, in three recorded attempts (note 45).

28 Shutdown current above 1 uA at fast_hot
==========================================

With every switch of the plan in place, EN at 0.3 VDD drew 2.34 uA at
fast_hot (shutdown bench, signoff sim on the schematic), against 0.11 uA at
typical and 0.017 uA at slow_cold. The EN buffer's share is about 0.07 uA.
The rest is subthreshold leakage of the sg13_lv NMOS that the switches
leave at VGS = 0 with the whole supply across them, 20 to 40 nA per um of
width at ff and 100 C. An operating point of the disabled IP at fast_hot,
read device by device, gave 1.31 uA in the four XMN2 units of the
reference (PBIAS at VDD, nbias at VSS), 0.38 uA in the right floating NMOS
XFLOATN (GP at VDD, GN at VSS), 0.24 uA in XN5 (VPF at VDD), 0.10 uA in
each of the XN3 and XN4 stacks and 0.13 uA in the left half of the gain
stage.

Three attempts were recorded, each by the shutdown bench at fast_hot on
the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Shutdown current
   * - 1
     - first cut, reference NMOS 16u/2u, XR1 94u
     - 2.34 uA
   * - 2
     - reference NMOS 4u/2u, XR1 124u for the same 4.9 uA at typical
     - 1.28 uA
   * - 3
     - attempt 2 with the floating NMOS (XFLOATN, XFLOATNL, XNF2) at twice
       the width and twice the length
     - 1.80 uA

A longer channel at the same W/L leaks more in this kit, because the
threshold falls with length. Attempt 2 was kept, with XR1 later set to
128u (note 32), and the extracted blocks then read 1.28 uA at fast_hot
(signoff run of 17:50). Attempt 3 was not kept. The devices left leaking
are replicas of the gain and output stages (XN5, XN3, XN4) or the floating
sources, whose sizes set the amplifier's bias, and the plan puts their
gate and drain nodes on opposite rails. Meeting 1 uA would need those
branches stacked or the low-threshold devices replaced, which moves every
row. The shutdown row therefore stands in signoff/pending with its best
figure.

29 The EN buffer filters a 100 ns pulse down to 0.3 VDD, not one to VSS
========================================================================

The plan expects an EN pulse low of 100 ns to restart the amplifier. In
the mode bench, whose pulses fall from 0.7 to 0.3 VDD, the 100 ns pulse
moved OUT by 0.44, 0.37 and 3.8 mV at typical, slow_cold and fast_hot
(signoff run of 17:50, extracted), because the Schmitt trigger's long input
devices charge the DISABLE line (about 150 fF of switch, pull-up and
feedback gates) too slowly to reach its threshold in 100 ns. Pulses from
0.7 to 0.3 VDD of 0.2 to 0.6 us (signoff sim on the schematic, SENSE_P =
1.1 V) turned the IP partly off, and OUT was back within 1 mV within 0.9 us
of EN's return at every corner.

A pulse that reaches VSS drives the trigger's input devices harder and is
not filtered. The mode bench run with EN from VDD to VSS in copies of the
tree (signoff sim, 2026-12-26 10:43 to 10:45, extracted, SENSE_P = 1.1 V)
gave:

- 100 ns pulse: OUT moved by 17.1, 0.85 and 72.2 mV at typical, slow_cold
  and fast_hot, back within 1 mV 0.17, 0 and 0.30 us after EN's return;
- pulses of 0.2, 0.3, 0.4, 0.5 and 0.6 us at slow_cold: OUT back within
  1 mV after 0.64, 1.07, 1.16, 1.20 and 1.21 us;
- 1 us pulse: back within 1 mV after 1.00, 1.24 and 0.83 us, against 1.17,
  1.08 and 1.03 us for the pulse to 0.3 VDD.

Fix: none in the circuit, since the filtering suits a noisy EN line and
every time stays far inside the 10 us of the enable_after_pulse row. The
mode bench runs a 1 us pulse beside the 100 ns one, which turns the IP off
and restarts it, and the enable_after_pulse row takes the worse of the two.
Its figures hold for pulses from 0.7 to 0.3 VDD, and the mode tables name
those levels.

30 Reads at the last time point found nothing
=============================================

The first enable and shutdown benches read the reference current with
`meas ... at=` the transient's stop time, where ngspice's measure finds no
point and the figure is void.

Fix: both read 10 ns before the stop and print the time read.

31 A dead reference can pass a settling figure
==============================================

With the start-up pull-down switch on the wrong phase of the buffer, the
reference stays in its all-off state at slow_cold, OUT rests near 0 V on
the network, and a settling time taken against OUT's own end value would
read as almost zero. At typical and fast_hot the same fault starts by
leakage, in 7.3 and 0.8 us (schematic, with XR1 at 124u).

Fix: measure.enable holds OUT's end value to VREF + SENSE_P / 2 within
10 mV, half the transfer limit referred to the sensed voltage, and
otherwise gives the whole window as the figure. The planted fault
startup_switch_wrong_phase is caught by the enable row at slow_cold.

32 Model settling past its limit with the narrower reference
============================================================

With the reference NMOS at 4u and XR1 at 124u (note 28), the reference
current read 4.90, 3.70 and 7.54 uA, 3.7 % more than before at fast_hot,
and model_settling read 16.2 % at fast_hot against its 15 % (signoff run
on the extracted blocks). The same switches with the earlier 16u reference
gave 12.4 % (model bench on the schematic), so the gap follows the
reference current, through the slew-to-linear transition of note 27.

Fix: XR1 is 128u, which sets the reference current back near its earlier
value at fast_hot. The extracted blocks read 4.71, 3.55 and 7.23 uA and
model_settling 5.7, 9.4 and 13.4 % at typical, slow_cold and fast_hot
(signoff run of 17:50). The slow_cold current is 5 % below its earlier
value, which left the unity-gain frequency at 3.96 MHz against the 3 MHz
of its row and the least saturation margin at 21.1 mV.

33 The off state has no converged operating point
=================================================

The sign-off tool notes that the enable bench's operating point, with EN at
0.3 VDD, converged only by ngspice's transient fallback. With every device
off, nodes such as the PMOS mirror gate of ls_gain and CN have no DC path,
so the state from which EN rises is the one the fallback reached, not a
solved one.

Check: a variant of the bench that starts enabled from a converged
operating point, takes EN to 0.3 VDD for 21 us and then raises it to
0.7 VDD gave enable times of 1.33 and 1.55 us at slow_cold, 1.07 and 1.21 us
at typical and 0.92 and 1.02 us at fast_hot (SENSE_P = 0.5 and 1.1 V,
signoff sim on the extracted blocks), within 0.06 us of the enable row's
figures. The bench is left as it is, and the variant was not committed.

34 The input pair's wiring lowers the feedback pole
===================================================

With ls_amplifier drawn, the first loop runs on the flat extracted
assembly put the feedback pole at INN at 11.8 MHz at typical and 12.4 MHz
at fast_hot, against 12.3 and 12.9 MHz with the five leaf blocks under
ideal wiring, and the phase margin fell by about 0.9 deg (signoff sim of the
loop bench, SENSE_P = 0.5 V). The extracted netlist gave INN 17.9 fF more
than ls_gain alone. Of that, 10.4 fF was coupling to INP, because the two
runs lay 1.0 um apart on Metal3 and 1.2 um apart on Metal4 for about
200 um, and most of the rest was the run's own capacitance to the
substrate.

Fix: INN steps 2.5 um right above the bias band, the two Metal4 rows lie
3 um apart, and both runs are 0.3 um wide. At the top level the
amplifier's OUT rises 5 um clear of INP. The coupling between the inputs
fell to 5.6 fF, of which 2.2 fF is inside ls_gain, and INN's wiring share
to about 12 fF. The pole came back to 12.0 and 12.6 MHz and the phase
margin to 84.3 and 78.6 deg at typical and fast_hot (same bench). The
remaining 2.5 % is the run's length, which is set by the distance from the
ls_gain column to the network's pins.

35 A planted fault moved the ls_gain column under the assembly
==============================================================

The first sign-off run on the assembly did not catch the tail fault: with
two tail units ls_gain is 4.3 um narrower, so its Metal3 column moved left,
while layout/ls_amplifier.py had the track positions typed in. The bias
and gate straps then landed beside their tracks, the patched assembly had
open nodes, and the aol bench stopped with 'timestep too small', which is
no catch.

Fix: the assembly script reads each track's position and top from the
labels of the built ls_gain GDS. The assembly drawn this way equals the
earlier one shape for shape (XOR of the two GDS), and the sign-off run
with only the faults caught all four planted faults.

36 A second ls_amplifier definition is ignored
==============================================

The sign-off netlist now defines ls_amplifier itself, as the flat
extracted assembly, ahead of the fitted model's card, which defines a
subcircuit of the same name. ngspice keeps the first definition of a
subcircuit and ignores a later one with no more than a warning in its log
(a two-resistor deck shows it), so the model runs of the model bench and
the supply-noise records would have simulated the transistors and shown a
perfect fit.

Fix: model/fit.py and model/supply_noise.py give the model runs a copy of
the sign-off netlist without ls_amplifier, and tests check that every view
defines ls_amplifier exactly once.

37 The flat assembly has one supply
===================================

The startup bench wired the four amplifier blocks itself, each on a supply
branch of its own, and compared the reference, gain-stage and output-stage
currents after the ramp with the operating point. With ls_amplifier
extracted flat, its blocks share one VDD net and can no longer be given
branches, and a bench that instantiates the leaves finds no such
subcircuits in the sign-off netlist.

Fix: the startup bench places the whole IP and compares the reference
current, read on its replica as before, and the IP's quiescent current,
the VDD current less what OUT sends into the load and the network. A gain
or output stage that starts in a wrong state still moves the quiescent
current. The start-up device is checked as before. The figure read
2.9e-5, 5.6e-6 and 8.7e-6 % at typical, slow_cold and fast_hot (signoff run
of 19:29, extracted assembly), and the start-up fault still reads 100 %.
The per-stage supply currents are given instead by the gain stage's own
configuration and by ls_amplifier's, which reads 131 uA at typical.

38 A resonance near 30 MHz sets the gain margin
===============================================

The loop gain of the extracted assembly falls through 180 deg of lag near
23 MHz and then rises again, from -13.2 dB at 20 MHz to a peak of -11.0 dB
at 28 MHz, so the gain margin is set by that peak and not by the roll-off
(12.9 dB at slow_cold and SENSE_P = 0.5 V). The loop bench writes the
responses of GP, GN, CN and OUT of its voltage-injection copy beside the
loop gain. In that run (signoff sim of the loop bench, slow_cold, extracted
assembly) all four peak at the same 28.2 MHz against the 1 V injection:
GP at +22.2 dB (+4.2 dB at 10 MHz), GN at +15.6 dB (-13.2 dB), CN at
+11.8 dB (-12.1 dB) and OUT at +12.2 dB (-8.8 dB). A scratch copy of the
same run that also wrote the input stage's fold node, mirror, tail and INN
and every bias line found none of them above +0.7 dB there, and VPF, the
highest, only follows GP through the floating source.

The resonance is therefore the local loop of the cascode compensation:
OUT drives CN through the compensation capacitors, which are a short at
28 MHz, the NMOS cascode carries that current to GN and across the
floating source to GP, and the output devices close the loop on OUT
against the load. The poles of GP and of CN form the pair. The own row
gain_margin holds at least 10 dB from the loop bench, the worse of SENSE_P
= 0.5 and 1.1 V, at every corner. The circuit was left as it is, since the margin already
reads 12.9 to 14.3 dB over the corners.

39 Break-before-make gaps opened the folded branches
====================================================

The first current channel cut drove CH2 and CH2L break-before-make, like
CH1. In each gap of about 4 ns both switches of a fold node were open, so
the fold sources and the sinks lost their paths into the cascodes, and
about 50 fC a transition was pumped into the compensation node. The
averaged OUT_I moved by about +3.5 mV (140 uV at the shunt) and carried a
24 mV p-p spike train (scratch run with ideal phase lines, typical).

Fix: CH2 and CH2L are wired to the opposite phase's lines, a straight switch
conducting while X2 is low and a crossed one while S2 is low, so both sets
conduct in the gap and the two fold nodes are briefly shorted instead of
left open. CH1 stays break-before-make, since shorting the pair's gates
would short INP to INN through the network. The shift fell to about
+30 uV at OUT_I and the spikes to 1.7 mV p-p in the same run.

40 Cascode bias from a resistor drop failed at fast_hot
=======================================================

The first cut set VP2 and VN2 with an I x R drop in rppd. The drop grows with
the PTAT reference current at fast_hot while every VGS falls, so all four
cascodes of lc_gain ran in triode there (PMOS VSD 0.09 V, NMOS 0.06 V) and
the first stage gave 27 to 32 dB.

Fix: VP2 comes from a stack of a cascode replica, a PMOS in triode whose drop
rises with temperature and a wide NMOS diode whose drop falls, and the NMOS
load cascodes are regulated by a common-source NMOS each, whose VGS sets the
sink's VDS and follows the devices. The cascodes are saturated at every
corner (margins bench). The sinks themselves are still in triode at fast_hot
(the open items of the current channel list it).

41 The ripple loop closed with the wrong sign
=============================================

With lc_ripple's FA port on lc_gain's FA, the ripple loop was positive and
ran into its integrator's clamp within about 15 us (scratch run around the
amplifier with a 1 mV pair offset, typical). lc_ripple raises its FA
current for a triangle that rises while S3 is high, and in lc_gain's
straight state FA feeds the output side.

Fix: lc_amplifier connects the ripple block's FA port to FB and its FB port
to FA. The ripple then fell from 16.1 to 0.58 mV p-p with the same offset.

42 A second co-simulation in one ngspice run crashes it
=======================================================

The start-up and clock-stop benches first held two and four copies of the
channel in one deck. ngspice can hold only one Icarus co-simulation a
process, and the second d_cosim instance crashed it. The co-simulation also
cannot be restarted, so an operating point ahead of a transient, a second
transient or an alterparam leaves RUN low and ngspice only warns.

Fix: every deck that places the clock logic holds one copy and runs one
transient. The two reset cases of the start-up row and the four stops of
the clock-stop row are runs of their own, chosen by conditions of the row,
and the AC benches hold the choppers with fixed phase lines
(benches/lc_held.spice) and place no logic.

43 RESET_N released on a CLK edge
=================================

The first decks released RESET_N from 1.000 to 1.001 us, while CLK rises at
every multiple of 250 ns, so the release and a CLK edge crossed half of VDD
within a picosecond of each other, and which edge the synchroniser saw
first was left to the step control. The read windows of two otherwise
equal transfer runs differed by one CLK period.

Fix: RESET_N is released at 1.1 us, in the middle of a CLK high phase. RUN
then rises at 5.5 us and CHOP first rises at 6.5 us in every bench, and the
clock-stop bench places its stops from these times.

44 The AC source rode on both shunt ends
========================================

The first open-loop gain bench read 28.5 dB, the noise gain, in both phases
and at both output levels. SHUNT_P was written as a source on top of
SHUNT_N, so the AC signal moved both ends together, the input difference
at the amplifier was the network's common-mode leak, and OUT_I barely
moved.

Fix: SHUNT_P is its own source to ground. The bench then read 77.7 and
93.1 dB at OUT_I = 0.075 and 0.625 V (typical, held in either phase).

45 Model settling within 5 % of the transistors
===============================================

The model settled 5.80, 9.49 and 14.50 % away from the transistors at
typical, slow_cold and fast_hot (model bench, signoff sim on the extracted
assembly, before any change). Two causes were read from the transistor
waveforms. At fast_hot the linear tail was faster in the transistors (35 ns
against 41 ns), because the open-loop fit stopped near 3 times the crossover
and missed the resonance of note 38. At typical and slow_cold a rising edge
cuts off the left cascode of ls_gain: the node between the left cascode and
the left floating source rises by about 400 mV and recovers over 110 to
216 ns, while OUT rises at a steady slope well below its linear rate.
Falling edges barely move that node.

Three attempts were made, each a complete fit run at the three corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Term
     - Fitted from
     - typical
     - slow_cold
     - fast_hot
   * - before
     - two poles, a zero, one slew limit
     - open loop to 3 times the crossover, step slopes
     - 5.80 %
     - 9.49 %
     - 14.50 %
   * - 1
     - a third pole and the local loop's pole pair,
       (1 + s/(q0 w0) + s^2/w0^2) V(n5) = V(n4)
     - open loop to 1.25 times the first gain peak above the crossover,
       held to the same 0.5 dB bound
     - 9.29 %
     - 10.90 %
     - 7.04 %
   * - 2
     - 1, plus a rising recovery state, taur dx/dt + x = max(a0 vd - i1, 0)
       / (sr_rise c1), which takes kr sr_rise c1 x from the input stage's
       current
     - the rising edges' waveform from 75 to 99 % of the step, never their
       settling time
     - 2.10 %
     - 1.86 %
     - 5.39 %
   * - 3
     - 2, with the pair's q and w following the current that OUT sources,
       q = q0 e^(kq (iout - iq)), w = w0 e^(kw (iout - iq))
     - two more open-loop runs of the transistors with 50 uA drawn from and
       pushed into OUT
     - 2.08 %
     - 1.90 %
     - 4.75 %

The third term is what the transistors show on a falling step at fast_hot:
the output PMOS nearly turns off, the local loop of note 38 loses gain and
its ringing almost disappears, while the model had rung alike on both
edges. In the load sweep the pair's Q rose from 2.39 with 80 uA pushed into
OUT to 6.01 with 120 uA drawn at fast_hot, at either output level. The fit
keeps attempt 3. Its least margin is 0.25 % at fast_hot, where the falling
edges still settle about 10 ns late, because the model leaves out the
compensation current that the output devices also carry. OpenVAF dropped
the cdif entries again when the pair's nodes were added (note 26), and
each input's charge is now written in one ddt. tests/test_model_va.py and
tests/test_model_fit.py hold the new terms to their equations.


46 Clock edges set the current channel's run time
=================================================

A 74 us transfer run of the first complete channel took 6.4 minutes at
typical with reltol 1e-4, and a first estimate of the whole sign-off came to
about 50 minutes on 8 cores, against its 15. A 10 us run with rusage showed
4276 accepted time points: each CLK edge (8 a microsecond) cost about 41
and each CHOP edge about 116, and lc_watch alone added about 26 to every
CLK edge, because it discharged its ramp capacitors hard on each one.

Fix: lc_watch drives only the gates of two weak reset devices from CLK, so
no node of it switches while CLK runs, and lc_driver serves its three
groups from one gap generator with 70 devices in place of 138. The same
10 us run takes 2603 points and about 10 s in place of 24 s. The
configuration also runs at reltol 1e-3, where the typical transfer run of
the first cut gave the same levels within 0.02 uV as at 1e-4 and took two
thirds of the time, and at chgtol 1e-13. The typical transfer run of the
final circuit (86 us of record, common mode 0.5 V) took 1 min 47 s with the
default chgtol and 1 min 11 s with 1e-13, and its seven levels moved by at
most 0.5 uV and its ripple by 0.02 mV (signoff sim, 23:35). chgtol 1e-12
would halve the time again but moved the first cut's levels by up to
0.7 uV and its ripple by 0.1 mV, and was not taken. The whole sign-off of
the channel took 16 min 6 s on 8 cores with the default chgtol.

47 A tied RESET_N left the clock logic unknown
==============================================

With RESET_N tied to VDD on a 10 us supply ramp, CHOP never toggled (startup
bench, typical). The bridges' thresholds sit at half the corner's VDD, so
CLK reached the logic only once the ramping supply passed 0.6 V, and RESET_N,
tied to that supply, crossed the same threshold at the same moment. The
logic never saw a CLK edge with its reset asserted and kept unknown
states.

Fix: lc_watch holds the logic's reset (RESETQ, RESET_N and a ready flag)
until a capacitor charged from the reference crosses an inverter's
threshold. The first delay, about 5 us after the reference starts, released
too early at fast_hot, where the reference starts at a lower supply and
charges faster, and CHOP again never toggled there (signoff run). At 0.6 pF
the delay is about 10 us, and the tied case starts in 23.3, 31.1 and
16.0 us at typical, slow_cold and fast_hot (signoff run of 23:33). With the supply up from the start the capacitor is charged at the
operating point and RESETQ follows RESET_N.

48 Cascode regulators carried an unchopped offset
=================================================

The regulated NMOS load cascodes of the second cut gave 30.4 and 20.1 uV
sigma at the shunt at common modes 0.5 and 1.15 V (unchopped bench,
typical), against a budget of 5 uV. A regulator's offset moved the VDS of
whichever sink CH2L had connected, so it followed the column, not the sink,
and was never chopped.

Fix: each regulator senses its own sink's drain, and a switch set (CH2G),
driven like CH2L, hands its output to the cascode connected to that sink,
so the regulator is chopped with its sink. A second set (CH2S) holds the
regulators' inputs during the gap, in which both halves of CH2L conduct and
the sink drains step by 10 mV, which had raised the ripple from 0.50 to
2.1 mV p-p. The unchopped sigma is now 3.2 and 4.6 uV at typical, 2.8 and
4.8 uV at slow_cold and 7.2 uV at fast_hot, where the PMOS cascodes of
1500 um2 each dominate because the sinks run in triode.

49 The open-loop gain falls short at the low output end
=======================================================

The open-loop gain with the choppers held is 82 dB at OUT_I = 0.075 V
against 90 dB (aol bench, typical), although the first stage gives about
78 dB. At 75 mV the output NMOS cannot saturate, so its gm/gds is about 5
at any length and the output stage gives -7 to +7 dB there. At fast_hot the
sinks of lc_gain also run in triode, by about 0.1 V, and the first stage
loses gain, which leaves 62 dB. Saturating the output NMOS needs a VGS of
about 0.2 V while GN must stay near 0.4 V for sink, CH2L and cascode, so
the fix is a change of topology (a level shift between GN and the output
gate, or a third stage), not sizing. The row stays open with its figure.

50 A very low dominant pole moved the loop gain's first phase
=============================================================

With the regulated cascodes the loop gain at 10 Hz already lagged by
12.9 deg at slow_cold, and measure.loop refused the sweep, as it must for a
phase that is not near 0 at its start. The dominant pole lies near 30 Hz.

Fix: the loop bench sweeps from 0.01 Hz, and the open-loop gain bench reads
its DC gain at 1 Hz from a sweep that starts at 0.1 Hz.

51 The ripple loop's own mismatch reached the output
====================================================

The first full sign-off of the current channel passed 3 of 40 mismatch
samples at slow_cold, with offset-like errors from -1930 to +1470 uV at the
shunt and 6 to 52 mV p-p of ripple at OUT_I. In sample 17 the chopping with
the ripple loop held still left -1.1 mV at the shunt, and with the ripple
loop running the ripple grew to 45 mV p-p. Giving the mismatch to one block
at a time (the sample's deck with mm_ok=0 on every other block's MOS) left
-8 uV with lc_gain alone, +11 uV with lc_output alone and -274 uV with
lc_ripple alone, so the amplifier's chopping worked and the ripple block
did not.

Its common-gate stage had a signal branch and a dummy branch, one on each
integrating capacitor. Their DC currents differed by about 100 nA, which
CH3 turned into a square wave on the integrator, a triangle of about 30 mV
at ia - ib and about 2 uA p-p into the fold nodes. CH2 brought that back to
OUT_I as the large ripple and pushed OUT_I near 35 mV, where the output
stage is no longer linear, and the average moved.

Fix: one common-gate branch feeds both capacitors in turn, so its DC error
is common mode, and the integrator's common mode trims the branch's sink
through a loop slower than a chopping phase. The correction tail is halved.
With the mismatch of lc_ripple alone the error is within about 6 uV in three
samples, and sample 17 with every mismatch reads -34 to -72 uV in place of
-1302 to -1930 uV (scratch runs of the sample's deck, slow_cold). A first
run of three samples on the sign-off's bench still missed one sample at
118 uV. Its last level was still falling at the read, 4.5 us after a 0.5 V
step at OUT_I, and settles near 90 to 95 uV, so the bench's levels were
lengthened to 16 us.


52 The model latched with OUT at VSS past a large overdrive
===========================================================

Started from ngspice's own operating point with SENSE_P at 1.1 V, the model
of note 45 rested with OUT at VSS at typical and slow_cold, where the
transistors sit at 0.65 V; at slow_cold it stayed there after SENSE_P rose
from 0 to 1.1 V in 10 ns. The model bench's own step overdrives the input
by about 0.17 V at most, and its operating points landed on the right
state, so model_settling passed. The bench now runs three start runs on
the transistors and the model (benches/model_start.sp): from SENSE_P at
0.5 V, at 1.1 V, and at 0 V before the rail's rise, each followed by 0.5 V
steps across the range. With the model of note 45 the new rows read 137.6,
100 and 18.4 % (model_start_settling) and 650.5, 650.9 and 0.42 mV
(model_start_level) at typical, slow_cold and fast_hot (signoff sim of the
model bench at each corner, 2026-12-26 09:35, model against the extracted
assembly).

Cause: the recovery state took kr sr_rise c1 V(n7) from the input stage's
current with no bound. At DC V(n7) is u - tanh u, with u = a0 vd over the
slew limit, so it grows with the overdrive while the current it was taken
from stays at the limit. Past (1 + kr) tanh u = kr u, about 0.25, 0.23 and
0.47 V of overdrive with kr of 0.646, 0.735 and 0.263, the stage's current
turned against vd, the loop's feedback turned positive, and OUT had a
second stable state at its lower limit. With OUT at VSS the input sees
(SENSE_P + 2 VREF)/3, 0.43 V at SENSE_P = 1.1 V.

Fix: kr V(n7) is taken from the drive inside the slew limit,
i1 = imax tanh(u - kr V(n7)), and kr is fitted between 0 and 1 (a logistic
in place of the logarithm in the recovery fit). At DC the drive is
u - kr (u - tanh u), which rises with u for kr below 1, so no overdrive
reverses the current and the model has one operating point; the stage's
current stays within imax in both directions. The first form
tried was kept. The refit (make supply-noise, whose model bench ran at
each corner at 09:38) gives kr of 0.902, 0.9997 and 0.381 and taur of 33.9,
65.9 and 32.0 ns; model_settling reads 1.97, 2.23 and 4.62 %, the start
runs 1.97, 4.68 and 4.80 % and 0.019, 0.013 and 0.42 mV, and the
supply-noise records are unchanged to the digits that the datasheet
gives. At slow_cold kr lies against its bound, with a recovery residual of
0.079 against 0.080 before. The 0.42 mV at fast_hot is the operating point
at SENSE_P = 0 V, where the transistors sit 0.5 mV above the ideal output
and the model does not, as before the fix. tests/test_model_va.py sweeps
the compiled model's input 0.6 V either way open loop, with kr of 0.6 and
0.999, and fails on the form of note 45.
