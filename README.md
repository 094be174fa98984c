# lantern-sense

lantern-sense is a remote-sense difference amplifier for core-rail telemetry on IHP SG13G2. It reads the core voltage at the die against the remote ground, halves it about a 0.1 V reference pin and drives the on-die monitor ADC (20 pF in parallel with 10 kohm) to within 20 mV of truth, referred to the sensed voltage. It runs from 1.14 to 1.26 V and from 0 to 100 C on the 1.2 V MOS devices (sg13_lv), rppd resistors and MIM capacitors. An enable pin (EN) turns every current of the IP off while the monitor is idle.

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

Every block is a hand-written SPICE subcircuit under `ip/`, drawn from the kit's PCells by one short KLayout script under `layout/`. Two more scripts assemble them: `layout/ls_amplifier.py` places the four amplifier blocks and draws the wiring between them, and `layout/lantern_sense.py` places the amplifier against the network. The IP is one macro, lantern_sense, of 213.51 by 213.82 um (45,653 um2 against a budget of 0.05 mm2), with its seven pins on Metal3 at the top edge, a LEF abstract written beside its GDS (`build/gds/lantern_sense.lef`) and an xschem symbol (`ip/lantern_sense.sym`) for systems drawn in xschem. Every bench of the sign-off simulates the flat extracted ls_amplifier, its wiring between blocks included, with the extracted ls_network (Magic, device junctions and wire capacitance, no wire resistance). A Verilog-A model of the amplifier, fitted at each corner from the extracted transistors, is in `model/`.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): electrical characteristics at every corner, performance curves, the error budget against its measured parts, output noise, supply-noise records on the model, layout and area, the model's fitted parameters, and the power-down mode.

## 1 Block diagram

The amplifier follows the Low-Voltage Op-Amp Design Report (Part 1: Biasing Circuit, Part 2: Op-Amp Design), moved to a 1.14 V supply. A beta-multiplier reference feeds a wide-swing cascode bias generator, a PMOS-input folded cascode drives a class-AB output stage whose gates are held apart by floating current sources, and four rppd strings set the gain of 1/2.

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

The blocks are listed in the table below. The reference current and the quiescent current (iq) come from `signoff run signoff/lantern_sense.toml` of 2026-12-25 (19:29) on the extracted assembly, and the gain-stage and ls_amplifier currents from their own configurations (`signoff run signoff/ls_gain.toml`, SENSE_P = 0.8 V in the closed IP, and `signoff run signoff/ls_amplifier.toml`, ls_amplifier alone at a noise gain of 1.5 with OUT at 0.6 V, both of 2026-12-25 and extracted, at typical). ls_bias and ls_output have no supply current of their own in the flat assembly. The areas are the bounding boxes of the built GDS, from each level's own configuration.

| Block | File | Content | Supply current, typical | Layout, area |
|---|---|---|---|---|
| ls_reference | ip/ls_reference.spice | beta multiplier on rppd, three-transistor start-up, EN Schmitt trigger and inverter, power-down switches | 2 x 4.71 uA | layout/ls_reference.py, 2665 um2 |
| ls_bias | ip/ls_bias.spice | wide-swing cascode bias, floating-source bias stacks, power-down switches | | layout/ls_bias.py, 2827 um2 |
| ls_gain | ip/ls_gain.spice | PMOS pair in its own n-well, NMOS sinks and cascodes, PMOS cascode load, left floating source | 38.4 uA | layout/ls_gain.py, 6090 um2 |
| ls_output | ip/ls_output.spice | right floating source, class-AB output, 10 pF MIM from OUT to CN, GP and GN power-down switches | | layout/ls_output.py, 10888 um2 |
| ls_network | ip/ls_network.spice | R1 to R4 as strings of one 25 kohm rppd unit | | layout/ls_network.py, 11097 um2 |
| ls_amplifier | ip/ls_amplifier.spice | the four amplifier blocks and the wiring between them | 131 uA less load and feedback | layout/ls_amplifier.py, 32002 um2 |
| lantern_sense | ip/lantern_sense.spice, ip/lantern_sense.sym | ls_amplifier and ls_network, the macro | 131 uA less load and network (iq) | layout/lantern_sense.py, 45653 um2 |

The macro has the pins below, all on Metal3 at its top edge, 0.8 um deep. The x position is the centre of the pin from the macro's left edge, as in the LEF abstract.

| Pin | Direction | Function | x, width |
|---|---|---|---|
| VDD | supply | 1.14 to 1.26 V | 37.35 um, 3.5 um |
| VSS | supply | local ground, also the substrate | 41.65 um, 3.5 um |
| SENSE_P | input | rail at the die | 159.81 um, 0.4 um |
| SENSE_N | input | remote ground | 158.61 um, 0.4 um |
| VREF | input | 0.1 V reference, sinks up to 7 uA from R2 | 161.01 um, 0.4 um |
| OUT | output | to the ADC; the amplifier's output and R4 meet only here | 155.36 um, 4.5 um |
| EN | input | enable, active high: high at least 0.7 VDD, low at most 0.3 VDD | 80.03 um, 0.4 um |

## 2 Power-down mode

EN high (at least 0.7 VDD) runs the IP. EN low (at most 0.3 VDD) turns every current of the IP off. A Schmitt trigger of long-channel devices in ls_reference buffers EN into DISABLE, and an inverter makes ENABLE from it. Its rising threshold lies at 0.54 to 0.61 VDD and its falling one at 0.37 to 0.43 VDD over the three corners and the two skewed process corners (DC sweep of the buffer alone on the kit's models, schematic), and with EN held at 0.3 or 0.7 VDD it draws 70 or 35 nA at fast_hot. The switches sit on bias and gate nodes only. None is in the signal path (INP, INN, OUT, CP, CN). The table below lists what each block does with EN low.

| Block | EN low |
|---|---|
| ls_reference | PBIAS pulled to VDD, the multiplier's NMOS gate (nbias) to VSS, the start-up node held low and its pull-up off |
| ls_bias | VP1, VP2 and VPF pulled to VDD, VN1, VN2 and VNF to VSS |
| ls_gain | no switch; every device is off through its gate lines |
| ls_output | GP pulled to VDD and GN to VSS, so both output devices are off |
| ls_network | unchanged; it carries its few microamperes from SENSE_P to VREF, from the sensed rail |

With EN low, OUT is not driven and rests on the network and the load, through R4 and R3 to SENSE_N (OUT within 0.4 mV of SENSE_N 20 us after EN falls in the shutdown bench). When EN rises, the switches let go and the start-up restarts the reference from its all-off state, as after a supply ramp. The switches are sized for leakage and capacitance: at fast_hot, enabled, each leaks at most 0.17 % of the least branch current on its node and adds at most 0.54 % to the node's capacitance, and 2.9 % on the start-up node (operating point on the schematic, read device by device).

The mode figures are listed below, from the sign-off run of section 3, on the extracted assembly.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| enable time, EN from 0.3 to 0.7 VDD, SENSE_P = 0.5 and 1.1 V | 1.18, 1.32 us | 1.54, 1.76 us | 1.01, 1.11 us |
| OUT after EN falls from 0.7 to 0.3 VDD for 100 ns: departure, time back within 1 mV | 0.35 mV, 0 us | 0.30 mV, 0 us | 2.5 mV, 0.03 us |
| OUT after EN falls from 0.7 to 0.3 VDD for 1 us: departure, time back within 1 mV | 624 mV, 1.17 us | 514 mV, 1.08 us | 614 mV, 1.03 us |
| EN rising at 5 us of a 10 us supply ramp, time until OUT stays within 1 mV | 2.56 us | 3.35 us | 1.49 us |
| VDD current with EN at 0.3 VDD | 0.062 uA | 0.013 uA | 1.28 uA |

The buffer filters a 100 ns pulse down to 0.3 VDD, because its long input devices charge the DISABLE line too slowly to reach its threshold (design note 29), so the 1 us pulse is run beside it and turns the IP fully off and back on. A pulse that reaches VSS drives the Schmitt trigger harder and is not filtered. At typical and fast_hot a 100 ns pulse from VDD to VSS moved OUT by 17.1 and 72.2 mV, far more than 1 mV, and at slow_cold pulses from VDD to VSS of 0.2 to 0.6 us left OUT 0.64 to 1.21 us to return within 1 mV (`signoff sim` of the mode bench with those levels, in copies of the tree, 2026-12-26 10:43 to 10:45, extracted assembly, design note 29). The shutdown current misses 1 uA at fast_hot. The low-threshold bias NMOS that the switches leave at zero gate voltage with the whole supply across them leak 20 to 40 nA per micrometre of width at 100 C, and three recorded attempts brought the figure from 2.34 to 1.28 uA at best (design note 28).

The enable bench starts from the off state, whose operating point ngspice reaches only through its transient fallback, because some nodes have no DC path with every device off. On the five leaf blocks under ideal wiring, before the assembly was drawn, starting instead from the enabled state and holding EN low for 21 us changed the enable times by at most 0.06 us (design note 33); that check was not repeated on the assembly.

## 3 Results

The table gives every row of the specification and the project's own rows. Each figure comes from `signoff run signoff/lantern_sense.toml` of 2026-12-25 (19:29) on the extracted assembly, except gain_margin, which comes from the run of 21:54 on the same circuit with the gain_margin row added (every other figure of that run agrees with the earlier one to the digits given here), and the three model rows, which come from the model bench at every corner (`signoff sim signoff/lantern_sense.toml model`, run by `make supply-noise` on 2026-12-26 at 09:38) with the model of design note 52: the flat extracted ls_amplifier, its four blocks and the wiring between them, and the extracted ls_network, both from their built GDS (parasitics = "c"), under the hand-written lantern_sense level. The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives). No figure below comes from the schematic; the model rows compare the model with the extracted assembly.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, transfer error (sensed) | at most 20 mV | 0.070 mV | | | met, extracted assembly |
| function, transfer error (sensed) | at most 20 mV | 0.070 mV | 0.057 mV | 0.114 mV | met, extracted assembly |
| transfer_mismatch, share of 40 samples within 20 mV | at least 0.975 | | 1 (worst sample 6.33 mV) | | met, extracted assembly |
| open_loop_gain, loaded, worse of SENSE_P = 0.5 and 1.1 V | at least 60 dB | 77.6 dB | 79.9 dB | 73.4 dB | met, extracted assembly |
| open_loop_gain_typical (stretch) | at least 72 dB | 77.6 dB | | | met, extracted assembly |
| phase_margin, worse of SENSE_P = 0.5 and 1.1 V | at least 60 deg | 84.3 deg | 88.3 deg | 78.6 deg | met, extracted assembly |
| settling, 0.25 V step to 1 mV | at most 1.5 us | 0.36 us | 0.50 us | 0.23 us | met, extracted assembly |
| supply_rejection at 1 kHz | at least 50 dB | 83.7 dB | 84.8 dB | 95.0 dB | met, extracted assembly |
| ground_rejection at 100 kHz (stretch) | at least 40 dB | 69.3 dB | 70.2 dB | 68.3 dB | met, extracted assembly |
| startup, bias error after a 10 us ramp | at most 1 % | 2.9e-5 % | 5.6e-6 % | 8.7e-6 % | met, extracted assembly |
| quiescent_current | at most 240 uA | 131 uA | | | met, extracted assembly |
| model_settling, model against transistors | at most 15 % | 1.97 % | 2.23 % | 4.62 % | met, model against extracted assembly (model bench of 09:38) |
| supply_rejection_100k (own) | at least 50 dB | 59.9 dB | 57.5 dB | 60.7 dB | met, extracted assembly |
| supply_rejection_1m (own) | at least 30 dB | 40.2 dB | 38.1 dB | 41.4 dB | met, extracted assembly |
| supply_step (own), 60 mV in 10 ns at SENSE_P = 1.1 V, worse edge | at most 10 mV | 6.5 mV | 7.2 mV | 5.8 mV | met, extracted assembly |
| unity_gain_frequency (own), worse of SENSE_P = 0.5 and 1.1 V | at least 3 MHz | 5.20 MHz | 3.96 MHz | 7.07 MHz | met, extracted assembly |
| gain_margin (own), loop bench, worse of SENSE_P = 0.5 and 1.1 V | at least 10 dB | 13.8 dB | 12.9 dB | 14.3 dB | met, extracted assembly (run of 21:54) |
| enable (own), EN from 0.3 to 0.7 VDD until OUT stays within 1 mV, worse of SENSE_P = 0.5 and 1.1 V | at most 10 us | 1.32 us | 1.76 us | 1.11 us | met, extracted assembly |
| enable_after_pulse (own), EN from 0.7 to 0.3 VDD for 100 ns and for 1 us, SENSE_P = 1.1 V, worse | at most 10 us | 1.17 us | 1.08 us | 1.03 us | met, extracted assembly |
| enable_during_ramp (own), EN rising halfway up a 10 us supply ramp, SENSE_P = 1.1 V | at most 10 us | 2.56 us | 3.35 us | 1.49 us | met, extracted assembly |
| shutdown (own), VDD current with EN at 0.3 VDD, 20 us after EN falls | at most 1 uA | 0.062 uA | 0.013 uA | 1.28 uA | **missed at fast_hot**, extracted assembly, pending |
| model_start_settling (own), model against transistors, every edge of the start runs | at most 15 % | 1.97 % | 4.68 % | 4.80 % | met, model against extracted assembly (model bench of 09:38) |
| model_start_level (own), model against transistors, OUT at the operating point and at every level's end of the start runs | at most 1 mV | 0.019 mV | 0.013 mV | 0.42 mV | met, model against extracted assembly (model bench of 09:38) |

The verdict of both runs is SIGNOFF OPEN: every row is met except shutdown at fast_hot, which stands in `signoff/pending` with its best figure after three recorded attempts (design note 28), and the four planted circuit faults are caught in the same run. The own rows come from the plan's sections on supply rejection above the crossover and on the power-down mode, from the loop gain's resonance near 30 MHz (gain_margin, design note 38), and from the model's runs away from the settle bench's steps (model_start_settling and model_start_level: from ngspice's own operating point at SENSE_P = 0.5 V, at 1.1 V, and at 0 V before the sensed rail rises to 1.1 V, then 0.5 V steps across the range, design note 52), and are not locked. The model settled 5.8, 9.5 and 14.5 % away from the transistors before the terms of design note 45. The supply step bench prints OUT's time back within 1 mV beside its excursion (0.051, 0.088 and 0.046 us).

The wiring of the assembly moved few figures against the earlier run on the five leaf blocks under ideal wiring (17:50). The phase margin lost about 0.5 deg and the feedback pole at INN 2.5 %, for the capacitance of the INP and INN runs (design note 34). The enable times grew by up to 0.16 us and the start-up figure now compares the reference current and the IP's quiescent current, since the flat assembly has one supply (design note 37).

The rejection rows read their figure at the condition's frequency, and each bench prints the frequency it read (at_hz). The ground rejection at 1 kHz, from `signoff sim` of the ground bench on the same extracted assembly with `--at ground_freq=1e3`, is 69.2, 70.1 and 68.3 dB at typical, slow_cold and fast_hot. It is a figure only: the specification sets ground rejection at 100 kHz.

Further figures from the sign-off run are listed below; the saturation margins come from `signoff sim signoff/lantern_sense.toml margins` at each corner, on the same extracted assembly.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| reference current | 4.71 uA | 3.55 uA | 7.23 uA | every bench (iref_ua) |
| amplifier unity-gain frequency, SENSE_P = 0.5 V | 5.20 MHz | 3.96 MHz | 7.07 MHz | aol |
| slew rate, rising and falling | 2.60, 2.14 V/us | 2.07, 1.63 V/us | 3.44, 3.06 V/us | model (fitted from the step) |
| loop crossover, SENSE_P = 0.5 V | 2.90 MHz | 2.27 MHz | 3.80 MHz | loop |
| phase lag of 135 deg (output pole estimate) | 13.7 MHz | 13.6 MHz | 13.6 MHz | loop |
| feedback pole at INN, and its ratio to the crossover | 12.0 MHz, 4.1 | 11.3 MHz, 5.0 | 12.6 MHz, 3.3 | loop |
| gain margin, worse of SENSE_P = 0.5 and 1.1 V, and its frequency | 13.8 dB, 24.2 MHz | 12.9 dB, 22.6 MHz | 14.3 dB, 25.9 MHz | loop |
| least saturation margin, SENSE_P = 0.5 and 1.1 V | 28.5 mV | 21.1 mV | 24.8 mV | margins |
| input offset sigma, 40 samples | | 1.00 mV | | transfer |
| VDD current with EN at 0.3 VDD, and with EN high before it falls (load included) | 0.062, 200 uA | 0.013, 160 uA | 1.28, 286 uA | shutdown |
| lowest CN voltage after EN falls, SENSE_P = 1.1 V | -0.176 V | -0.227 V | -0.098 V | shutdown |

The feedback pole at INN lies 3.3 crossovers out at fast_hot, short of the eight that the plan asks for, and lags 15.8 deg at the crossover. The phase margin includes that lag. The matched capacitors across R2 and R4 that would cancel the pole are not built (design note 21).

The macro's own configuration (`signoff run signoff/lantern_sense_top.toml`, 2026-12-25) simulates the whole top cell extracted flat, with the INP and INN runs between ls_amplifier and ls_network and the OUT pin as drawn, which the hand-written lantern_sense level of the sign-off joins ideally. Its transfer error at SENSE_P = 0.8 V is 0.030, 0.013 and 0.058 mV at typical, slow_cold and fast_hot.

`make crossings` runs the aol, loop, psrr, supply_step, startup, enable and shutdown benches at the crossings that CI does not run: ff at 100 C and 1.14 V with bcs passives, ss at 0 C and 1.26 V, ss at 0 C and 1.14 V with bcs passives, and ff at 100 C and 1.26 V with wcs passives. Its run of 2026-12-25 (19:35) on the extracted assembly ended SIGNOFF OPEN, with the shutdown row missed alone, at 1.20 uA (ff, 100 C, 1.14 V) and 1.27 uA (ff, 100 C, 1.26 V, wcs passives) against 1 uA, for the cause of design note 28, and met at 0.021 and 0.013 uA at the slow crossings. That miss is listed in `signoff/pending`. Every other row was met. The worst figures were 73.0 dB of gain (ff, 100 C, 1.26 V, wcs passives), 79.4 deg of phase margin (ff, 100 C, 1.14 V), 83.7 dB of supply rejection at 1 kHz (ss, 0 C, 1.26 V), 58.5 dB at 100 kHz and 39.5 dB at 1 MHz (ff, 100 C, 1.26 V, wcs passives), 6.9 mV of supply step (ss, 0 C, 1.14 V, bcs passives), 3.4e-5 % start-up error (ss, 0 C, 1.14 V, bcs passives) and 1.54 us of enable time (ss, 0 C, 1.26 V), with a reference current from 3.75 to 6.95 uA. The margins bench, run by `signoff sim crossings/crossings.toml margins` at each crossing, gave a least saturation margin of 20.3 mV at both ff crossings, 22.6 mV and 24.4 mV at the ss crossings, none below 20 mV.

## 4 Sign-off

`signoff` is a tool the project needs: it runs the benches at every corner and the mismatch row, checks each drawn level's layout, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The configurations are listed below.

| Configuration | Kind | What it judges | Last line, 2026-12-25 |
|---|---|---|---|
| signoff/lantern_sense.toml | models | every row of the specification and the eleven own rows on the extracted assembly (flat ls_amplifier with its wiring, and ls_network), the mismatch row, the model bench, four planted circuit faults; includes `signoff/lantern_sense.limits.toml`, an equal copy of the locked limits | SIGNOFF OPEN (shutdown pending) |
| signoff/lantern_sense_top.toml | analog | DRC, LVS and the LEF abstract of the macro, and its transfer error at SENSE_P = 0.8 V at most 20 mV on the whole top cell extracted flat (0.013 to 0.058 mV, benches/top_error.sp) | SIGNOFF PASS |
| signoff/ls_amplifier.toml | analog | DRC, LVS, ls_amplifier's supply current 87 to 242 uA at a noise gain of 1.5 (90.8 to 215.7 uA, benches/amplifier_current.sp), the planted layout fault | SIGNOFF PASS |
| signoff/ls_network.toml | analog | DRC, LVS, R2/R1 and R4/R3 ratio error at most 0.05 % (0.00016 %, benches/ratio.sp) | SIGNOFF PASS |
| signoff/ls_gain.toml | analog | DRC, LVS, gain-stage supply current 24 to 67 uA (28.8 to 60.3 uA, benches/gain_current.sp), the planted layout fault | SIGNOFF PASS |
| signoff/ls_output.toml | analog | DRC, LVS, output NMOS quiescent current at least 20 uA at SENSE_P = 0.5 and 1.1 V (least 28.0 uA, benches/output_current.sp), on the layout with the compensation on CN and the GP and GN switches | SIGNOFF PASS |
| signoff/ls_bias.toml | analog | DRC, LVS, least saturation margin of the biased devices at least 20 mV (least 21.1 mV, margins bench) | SIGNOFF PASS |
| signoff/ls_reference.toml | analog | DRC, LVS, reference current 3 to 9 uA after a supply ramp (3.55 to 7.23 uA, benches/reference_current.sp) | SIGNOFF PASS |
| signoff/lantern_current.toml | models | the current channel's own rows on its transistor schematic with the clock logic in d_cosim, the logic's Icarus bench and reset test, one planted circuit fault (section 8) | SIGNOFF OPEN (transfer_mismatch, open_loop_gain and unchopped_offset pending, parts not built listed) |

The configurations of kind analog and the current channel's share the three corners of the locked limits (`signoff/common/corners.toml`), which sets no kind of its own, so that each configuration states its kind. Their rows are the project's own checks of one level alone; their windows come from the plan's bias and current budgets, not from the specification. The faults of signoff/lantern_sense.toml that patch a block's layout script are built with `make build/gds/ls_amplifier.gds`, which rebuilds the patched block and then the assembly that the sign-off simulates.

Six planted faults are listed, each a patch that the run applies to a copy:

- `tests/faults/startup_never_releases.patch` puts the gate of the start-up sense device XMSU1 on VSS, in the schematic and in the layout script alike, and must fail the startup row (lantern_sense).
- `tests/faults/r3_to_vss.patch` wires R3 to the local ground instead of SENSE_N, and must fail function_typical through the ±50 mV ground levels of the transfer bench (lantern_sense).
- `tests/faults/tail_two_units.patch` gives the tail current source two units in place of six, in the schematic and the layout script alike, which cuts the model's fitted gain-bandwidth and slew rate to about a third, and must fail the unity_gain_frequency row (lantern_sense). With 10 pF of compensation the loop is fast enough that it no longer fails the settling row (design note 22).
- `tests/faults/startup_switch_wrong_phase.patch` drives the start-up pull-down switch XSWSU from ENABLE instead of DISABLE, in the schematic and the layout script alike, so the start-up node is held low while the IP runs. The reference then leaves its all-off state by leakage alone, which it does not at slow_cold, and the enable row must fail (lantern_sense). The startup row still passes with this fault at all three corners (signoff sim of the startup bench on the patched schematic), because a supply ramp starts the reference without its start-up device (design note 1).
- `tests/faults/pair_unit_swapped.patch` types one unit of the second input-pair row on the wrong side in `layout/ls_gain.py`, and must fail LVS (ls_gain).
- `tests/faults/cn_strap_on_cp.patch` lands the CN strap of `layout/ls_amplifier.py` on the ls_gain column track of CP, one track beside CN, and must fail LVS (ls_amplifier).

All six were caught in the runs of 2026-12-25.

## 5 Layout

Each drawn block has one KLayout Python script under `layout/` that places the kit's PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) one at a time and draws its straps, vias and port labels; `layout/kit.py` holds the few drawing calls they share. The input pair is a common-centroid array of 16 units in two rows with dummies at both ends, in its own n-well tied to the tail node; the network's twelve 25 kohm units are interdigitated so that R1 and R3 share a centroid and R2 and R4 another, with a dummy unit at each end; the reference has XMN1 between the four XMN2 units, its PMOS mirror interdigitated with dummies, and its start-up devices apart.

The two assembly levels place the built GDS of the levels below and draw straight runs on Metal3 and Metal4 that their scripts state, with no router. In ls_amplifier, ls_gain sits at the bottom left with its Metal3 column of ports facing ls_output, ls_bias above it and ls_reference across the top; the bias lines cross a band of Metal4 rows between ls_gain and ls_bias, and ls_output's inputs rise in a channel of Metal3 tracks between ls_gain and ls_output. ls_gain's column moves with the block's width, so the script reads the tracks from the labels of its built GDS. In lantern_sense, ls_network stands to the right of ls_amplifier with its pin stubs facing it. The wiring meets the plan's three needs:

- INP and INN run as a pair of equal length, 218.98 um each from the top of ls_gain to the edge of ls_network. Beyond their first 8 um above ls_gain they lie 3 um apart on Metal4 and at least 2.4 um apart on Metal3, and both cross the same wires. INN, on the inner path, takes a 1.1 um dip, and lantern_sense.py stops with an error if the two lengths differ.
- R4 returns from OUT at the OUT pin: the amplifier's output and the network's OUT reach the pin on two separate Metal3 runs.
- ls_output's supply enters on its own pair of straps, which meet the straps of the other blocks only in the VDD and VSS pins.

`make layout` writes `build/gds/{cell}.gds` of every level from source, and the LEF abstract `build/gds/lantern_sense.lef` beside the macro's GDS; no GDS or LEF is committed. Each assembly GDS depends on the GDS that it places, so a change to a block rebuilds the levels above it. `make rules` runs the project's own measure of the two rules that the specification names, on every built GDS, the two assembly levels included: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing of Metal1, Metal2 to Metal5 and TopMetal2 (`measure/layout_rules.py`, tested on small layouts written by `tests/test_layout_rules.py`). `make plots` draws `doc/layout_{cell}.png` from the built GDS with `layout/render.py`, and each picture names the script and GDS it came from. The areas below are the bounding boxes of the built GDS, from each level's own configuration (runs of 2026-12-25).

| Level | Script | Area | View |
|---|---|---|---|
| ls_reference | layout/ls_reference.py | 2665 um2 | doc/layout_ls_reference.png |
| ls_bias | layout/ls_bias.py | 2827 um2 | doc/layout_ls_bias.png |
| ls_gain | layout/ls_gain.py | 6090 um2 | doc/layout_ls_gain.png |
| ls_output | layout/ls_output.py | 10888 um2 | doc/layout_ls_output.png |
| ls_network | layout/ls_network.py | 11097 um2 | doc/layout_ls_network.png |
| ls_amplifier | layout/ls_amplifier.py | 32002 um2 | doc/layout_ls_amplifier.png |
| lantern_sense | layout/lantern_sense.py | 45653 um2, 213.51 by 213.82 um | doc/layout_lantern_sense.png |

The macro takes 0.0457 mm2 of the 0.05 mm2 budget. The xschem symbol `ip/lantern_sense.sym` has the seven pins in the order of the subcircuit, and `tests/test_symbol.py` netlists a small schematic that places it with xschem and fails if the order differs from `ip/lantern_sense.spice`.

## 6 Getting started

The project needs ngspice 45 with its d_cosim code model and Icarus's ivlng library, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, KLayout's Python module, xschem, Python 3 with numpy and pytest, and make; `make setup` installs xschem and Icarus Verilog from the distribution where they are missing. Each command below does all of its set-up on a fresh machine, as root.

    make setup transfer     # the transfer bench at typical, with its figures, no mismatch samples
    make setup test         # the tests of the measurement code and benches

`make layout` builds the GDS of the drawn blocks and both assembly levels, and the macro's LEF abstract, and `make model` compiles the Verilog-A model with OpenVAF, which every sign-off run needs; every target that runs a bench first builds those that its configuration names, when they are missing or older than their source. `make sim BENCH=loop CORNER=fast_hot` runs one bench at one corner, `make logic` compiles the current channel's clock logic for d_cosim and runs its Icarus bench and reset test, `make current BENCH=step CORNER=typical` runs one bench of the current channel, `make signoff` runs the whole sign-off of the IP, and `make crossings` runs the crossings. `make curves` draws the datasheet's curves from the last `make signoff`, and `make supply-noise` runs the seeded supply-noise records on the fitted model (about 8 minutes, outside CI). CI runs `.ci/run`, which first runs `make setup transfer` on its clean checkout, so that a bench target that misses a dependency fails CI, then runs `make test`, `make layout` and `make model` (already built by then), runs `make rules`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time. Its last run, started on 2026-12-26 at 10:48 and ended at 11:08, on a fresh clone of commit 74e5044 with the shared folder beside it, an empty HOME and CI=true, took 1180 s on an 8-core machine and exited 0: `make setup transfer` ran first on the clean checkout and built every level from source, 436 tests passed, the own rule measure passed on all seven GDS, the clock logic's Icarus bench and reset test reported no failure and no unknown output, lantern_current ended SIGNOFF OPEN (14 of 17 rows, transfer_mismatch, open_loop_gain and unchopped_offset pending, its planted fault caught, 646 s for its rows and 81 s for the fault), lantern_sense ended SIGNOFF OPEN (20 of 21 rows, the shutdown row pending, 4 of 4 planted faults caught, 291 s for its rows and 68 s for the faults), lantern_sense_top and ls_amplifier ended SIGNOFF PASS with DRC, LVS and, for the macro, the LEF check passing, the five blocks ended SIGNOFF PASS, the lock compared 2 of 2 items for lantern_sense and 1 of 1 for every other configuration, and `signoff/pending` listed the two shutdown misses, the current channel's three misses and its five parts not built. Its mode bench printed the figures of section 2 at every corner. With no shared folder beside a clone the lock check reads N/A.

## 7 Benches

Every bench of the IP is a plain ngspice deck under `benches/`. The sources reach SENSE_P, SENSE_N and VREF through `{rsource}` with `{edge}` edges, OUT is loaded with `{rload}` and `{cload}`, and the supply is `{vdd}`. EN is driven through `{rsource}`, from the bench's supply source wherever the IP runs enabled, and from a source of its own in the enable, mode and shutdown benches. The currents of ls_reference are read on replicas (a unity VCVS copying a labelled node onto a kit device of the drawn geometry), because an extracted netlist renumbers its devices. The table below lists them.

| Bench | Figure | Method |
|---|---|---|
| transfer | error_mv, within | seven-level staircase of SENSE_P, repeated with SENSE_N at 0, +50 and -50 mV; OUT read at the end of each level by `measure.transfer` |
| aol | gain_db | OUT / (INP - INN) with the AC signal on SENSE_N |
| loop | pm_deg, crossover_mhz, lag135_mhz, gain_margin_db, inn_pole_mhz | double injection between the amplifier output and the node of R4 and the load, `measure.loop`, which also reads the gain margin at the first lag of 180 deg and the feedback pole at INN from v(INN)/v(OUT) with its ratio to the crossover |
| settle | settle_us | 0.5 V steps at SENSE_P, up and down from 0.5 V and from 0.6 V, every edge timed by `measure.settle` |
| margins | margin_min_mv | `measure.margins` finds the cascodes, sinks, sources and floating sources in the simulated netlist by model, gate and terminals, and prints VDS - VDSAT of each at SENSE_P = 0.5 and 1.1 V |
| psrr | rejection_db, at_hz | AC on VDD, read at ripple_freq (1 kHz in the row), SENSE_P = 0.5 and 1.1 V |
| supply_step | step_mv, recover_us | VDD steps down by supply_step and back up, each in `{edge}`, at SENSE_P = sense, and `measure.supply_step` reads OUT's largest excursion from its value at the end of each 4 us dwell and the time until OUT stays within 1 mV of it |
| ground | rejection_db, at_hz | AC common to SENSE_P and SENSE_N, read at ground_freq (100 kHz in the row), SENSE_P = 0.5 and 1.1 V |
| startup | error_pct | 10 us VDD ramp against an operating point at full supply; `measure.startup` compares the reference current and the IP's quiescent current at two ramp times, and checks the reference and the start-up device at six |
| iq | iq_ua | supply current less the load and network currents, from a transient |
| model | settle_error_pct, start_settle_error_pct, start_level_error_mv, fitted parameters | `model/fit.py`: transistor runs of `benches/model_ac.sp`, `benches/model_dc.sp` and the settle bench's step (`benches/model_step.sp`), the fit, and the same runs on the fitted Verilog-A model with the extracted network; then the three start runs of `benches/model_start.sp` on both, each from ngspice's own operating point (SENSE_P at 0.5 V, at 1.1 V, and at 0 V before a 10 ns rise to 1.1 V), with the settling time of every edge and OUT at the operating point and at every level's end compared; fails beyond 3 dB of supply-coupling error from 1 kHz to 10 MHz |
| noise | noise_rms_uv, spot densities | `.noise` at SENSE_P = 0.5 and 1.1 V, referred to the sensed voltage by `measure.noise`, with the network's share; no row, run by `signoff sim` |
| enable | enable_us | EN from 0.3 VDD (off, the operating point) to 0.7 VDD in `{edge}` at SENSE_P = sense; `measure.enable` times OUT from EN's edge until it stays within 1 mV of its end value, and gives the whole 14 us window when the end value lies more than 10 mV from VREF + SENSE_P / 2 |
| mode | pulse_us, ramp_us | three copies at SENSE_P = sense: EN from 0.7 to 0.3 VDD for 100 ns and for 1 us, and EN rising to 0.7 of a 10 us supply ramp at its midpoint; `measure.mode` times each as the enable bench does, from EN's last rise |
| shutdown | shutdown_ua, cn_min_v | two copies at SENSE_P = 0.5 and 1.1 V start enabled; EN falls to 0.3 VDD, and the VDD current is averaged from 20 to 21 us after the edge; the lowest CN voltage after the edge is printed |
| amplifier_current | amplifier_ua | ls_amplifier alone (signoff/ls_amplifier.toml), closed by two resistors to the noise gain of 1.5 with OUT at 0.6 V; supply current less what OUT sends out, averaged over 10 to 20 us |
| top_error | error_mv | the whole macro extracted flat (signoff/lantern_sense_top.toml) at SENSE_P = 0.8 V, OUT averaged over 15 to 20 us and referred to the sensed voltage |

The Python measurements in `measure/` are tested in `tests/` on signals with known answers and on an ngspice loop of known phase margin; `tests/test_bench_read.py` runs the control blocks of the psrr and ground benches on first-order high-pass filters of known response and fails if the read lands on another point of the sweep.

## 8 Current channel

The current channel reads the voltage across a shunt resistor that sits on the package in the core rail, and drives the same monitor ADC as the voltage channel. Its figures are the project's own (the lantern-sense current channel specification), since the IP's specification names the channel as later work and gives none. It is a chopper amplifier of gain 25 in a resistive difference configuration, built at first cut: every analog block is transistors on the kit, the clock logic runs beside them in ngspice through d_cosim with Icarus, and nothing is drawn yet.

    OUT_I = VREF + 25 (SHUNT_P - SHUNT_N)        SHUNT_P - SHUNT_N = -1 to 21 mV, common mode 0.5 to 1.15 V

An NMOS input pair in weak inversion takes the amplifier's input common mode of 0.485 to 1.11 V. CH1 chops the pair's gates, CH2 its fold nodes and CH2L the sources of the NMOS load cascodes, so the offsets and 1/f noise of the pair, the fold sources and the sinks move to the chopping frequency of 500 kHz. A ripple-reduction loop senses the triangle that chopping leaves at OUT_I, demodulates it with CH3 and feeds a correcting current into the fold nodes ahead of CH2. The clock logic divides the 4 MHz CLK by 8 into CHOP and holds RUN low for 16 CLK periods after reset, and lc_watch forces every chopper straight and holds the ripple loop when CLK stops for 1 us.

    SHUNT_P --R1 5k--+--R2 125k-- VREF
                     |
                    INP --+--------------------------------------------------+
                    INN --+  lc_amplifier                                    |
                     |    |  ls_reference --PBIAS--> lc_bias, lc_ripple,     |
                     |    |          lc_driver, lc_watch                     |
                     |    |  lc_gain: CH1, NMOS pair, fold sources, CH2,     |
                     |    |     PMOS cascodes, regulated NMOS load, CH2L     |
                     |    |  lc_output: class-AB stage, 5 pF to CN ----------+-- OUT_I --> ADC
                     |    |  lc_ripple: sense C, CH3, integrator, into FA FB |
                     |    |  CLK --> lc_clock (d_cosim) --CHOP RUN--> lc_driver --S X RH-->
                     |    |  CLK, RESET_N --> lc_watch --HOLD, RESETQ-->     |
                     |    +--------------------------------------------------+    |
    SHUNT_N --R3 5k--+--R4 125k-----------------------------------------------------+

The blocks are listed below. ls_reference is the voltage channel's block, placed once more with its enable tied on.

| Block | File | Content |
|---|---|---|
| ls_reference | ip/ls_reference.spice | beta-multiplier reference, EN tied to VDD |
| lc_bias | ip/lc_bias.spice | tail, fold-source and cascode gate lines from replica stacks, floating-source stacks |
| lc_gain | ip/lc_gain.spice | CH1, NMOS pair and tail, PMOS fold sources, CH2, PMOS cascodes, left floating source, regulated NMOS load cascodes with CH2G and CH2S, CH2L, NMOS sinks |
| lc_output | ip/lc_output.spice | class-AB output, right floating source, 5 pF MIM from OUT_I to CN |
| lc_ripple | ip/lc_ripple.spice | sense capacitor on OUT_I, common-gate stage, CH3, clamped integrator, correction pair into FA and FB |
| lc_driver | ip/lc_driver.spice | one break-before-make gap generator, phase lines of CH1, CH2 with CH2L, and CH3, integrator hold |
| lc_watch | ip/lc_watch.spice | missing-clock one-shot (HOLD), power-on reset of the logic (RESETQ) |
| lc_network | ip/lc_network.spice | R1 and R3 as five parallel, R2 and R4 as five series rppd units of twice the voltage channel's area |
| lc_clock | rtl/lc_clock.sv | reset synchroniser, CLK divided by 8 into CHOP, RUN after 16 CLK periods |
| lc_amplifier, lantern_current | ip/lc_amplifier.spice, ip/lantern_current.spice | wiring levels; lc_amplifier holds the d_cosim instance of lc_clock and its bridges |

The channel has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V; local ground and substrate |
| SHUNT_P, SHUNT_N | input | shunt ends through 1 ohm Kelvin traces, common mode 0.5 to 1.15 V |
| VREF | input | 0.1 V, shared with the voltage channel |
| OUT_I | output | to the ADC, 20 pF in parallel with 10 kohm |
| CLK | input | 4 MHz system clock, CMOS levels of VDD |
| RESET_N | input | asynchronous reset of the clock logic, released synchronously; may be tied to VDD |

`signoff/lantern_current.toml` (kind models, the three corners of `signoff/common/corners.toml`) holds the channel's rows, each with its own bench under `benches/lc_*.sp` and, where OUT_I is averaged, a measure under `measure/lc_*.py`. OUT_I is averaged over whole chopping periods found from the CHOP line (`measure/chop_average.py`, `measure/lc_settle.py`). The logic's bench and reset test run in Icarus as command benches with no corner. The configuration runs at reltol 1e-3 (design note 46). The table below gives its figures.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, transfer error at the shunt, -1 to 21 mV, common mode 0.5 and 1.15 V | at most 100 uV | 23.5 uV | | | met |
| function, the same at every corner | at most 100 uV | 23.5 uV | 19.4 uV | 80.6 uV | met |
| transfer_mismatch, share of 40 samples within 100 uV, 0 and 20 mV at both common modes | at least 0.975 | | 0.90, 36 of 40 (worst sample 163 uV) | | **missed**, pending |
| open_loop_gain, choppers held in either phase, OUT_I = 0.075 and 0.625 V, both common modes | at least 90 dB | 82.4 dB | 85.7 dB | 62.1 dB | **missed**, pending |
| phase_margin, choppers held in either phase, OUT_I = 0.075 and 0.625 V | at least 60 deg | 86.0 deg | 85.4 deg | 85.7 deg | met |
| ripple, OUT_I peak to peak over two whole periods, the switching spikes included | at most 2 mV | 0.54 mV | 0.58 mV | 1.26 mV | met |
| step_settling, 20 mV in 10 ns, averaged OUT_I within 0.5 mV, worse edge | at most 20 us | 5.2 us | 7.2 us | 5.6 us | met |
| common_mode_step, 100 mV in 1 us, excursion of the averaged OUT_I | at most 2.5 mV | 0.30 mV | 0.55 mV | 0.91 mV | met |
| over_range, 50 and -10 mV for 100 us, then 10 mV | at most 30 us | 8.2 us | 7.9 us | 7.5 us | met |
| supply_rejection at 1 kHz, choppers held | at least 60 dB | 73.2 dB | 72.3 dB | 62.7 dB | met |
| startup, 10 us ramp, RESET_N released after it or tied to VDD | at most 50 us | 23.3 us | 31.1 us | 16.0 us | met |
| clock_stop, CLK stopped in either phase at either level, error at the shunt | at most 1 mV | 0.007 mV | 0.010 mV | 0.047 mV | met |
| quiescent_current, analog blocks, transient at 4 MHz | at most 300 uA | 162 uA | | | met |
| tail_margin (own), tail VDS over VDSsat at 0.485 V input | at least 20 mV | 66.5 mV | 48.2 mV | 62.6 mV | met |
| unchopped_offset (own), sigma at the shunt of the devices between CH2 and CH2L | at most 5 uV | 3.95 uV | 4.14 uV | 5.96 uV | **missed at fast_hot**, pending |
| logic_bench, failed checks of the Icarus testbench | 0 | 0 | | | met |
| logic_reset, unknown outputs after the first CLK edge in reset | 0 | 0 | | | met |
| area of the drawn channel | at most 0.08 mm2 | | | | not built, pending |

Every figure comes from `signoff run signoff/lantern_current.toml` of 2026-12-25 (23:33) on the transistor schematic, with the logic in d_cosim, except transfer_mismatch, which comes from `signoff sim signoff/lantern_current.toml ends --corner slow_cold --samples 40` (23:45) after the common-mode move of its bench was made a 10 ns step (design note 51). Nothing is drawn, so no figure is extracted, although the current channel specification asks for the extracted view on several rows. That run ended SIGNOFF FAIL, because `signoff/pending` did not list the channel's misses yet. Every miss above now stands there with its figure and reason, together with the parts not built yet (layout and area, the channel's model, the logic's flow and three of its four planted faults), so the channel's verdict is SIGNOFF OPEN (section 6 gives the CI run). The planted circuit fault `tests/faults/ch2_phase_lines_swapped.patch` (CH2 driven by the other half's phase lines, so the loop turns positive) was caught: function_typical read 24,971 uV with it.

Further figures from the same run are given below.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| reference current | 4.71 uA | 3.55 uA | 7.23 uA | every bench (iref_ua) |
| open-loop gain with the choppers running, from the averaged input difference of the first and last levels, worse common mode | 92.1 dB | 95.7 dB | 77.0 dB | transfer (aol_running_db) |
| unity-gain frequency, choppers held, least | 3.97 MHz | 3.06 MHz | 4.01 MHz | aol |
| loop crossover, OUT_I = 0.075 and 0.625 V | 182, 199 kHz | 142, 149 kHz | 191, 241 kHz | loop |
| gain margin, choppers held | 32.0 dB | 32.2 dB | 30.4 dB | loop |
| ripple in the transfer bench's read windows, worse common mode | 1.19 mV | 0.74 mV | 1.71 mV | transfer |
| time until every chopper is straight and the ripple loop held after CLK stops | 0.41 us | 0.63 us | 0.22 us | clock_stop |

The aol bench splits the held gain at GN into the first stage and the output stage. The table below gives the split at the common mode of 0.5 V from `signoff sim signoff/lantern_current.toml aol` at each corner (2026-12-25, 23:53, schematic), run after the CI run of section 6 with the split added to the bench.

| OUT_I | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.075 V, first + output stage | 80.8 + 2.5 dB | 81.1 + 7.4 dB | 68.5 - 6.5 dB |
| 0.625 V, first + output stage | 69.6 + 29.7 dB | 69.3 + 31.8 dB | 61.3 + 26.8 dB |

The first stage exceeds its planned 66 dB except at fast_hot, and the output stage gives its 24 dB only at the upper end.

The loop crossover lies 2.1 to 3.5 times below the chopping frequency, against the 4 that the plan assumes, because 5 pF of compensation gives the planned unity-gain frequency with the denser input pair. The ripple row reads no mismatch; in the 40 mismatch samples the ripple in the read windows, spikes included, reads 1.3 to 8.9 mV p-p (23:45), and the switching spikes and a step between the two phases that the ripple loop cannot remove make most of it. The open-loop gain is short at OUT_I = 0.075 V, where the output NMOS cannot saturate, and at fast_hot, where the sinks run in triode (design note 49).

The benches are priced from their record lengths. A typical transfer run (86 us of record) took 1 min 11 s alone (23:35), about 0.82 s per simulated microsecond; the table below lists the records of one sign-off, and the whole run took 10 min 33 s on 8 cores (72 CPU minutes).

| Bench | Record | Runs | Simulated |
|---|---|---|---|
| transfer | 86 us | 6 | 516 us |
| ends (mismatch) | 64 us | 40 | 2560 us |
| step | 58 us | 3 | 174 us |
| cm_step | 44 us | 6 | 264 us |
| over_range | 150 us | 6 | 900 us |
| startup | 60 us | 6 | 360 us |
| clock_stop | 26 us | 12 | 312 us |
| ripple | 30 us | 3 | 90 us |
| iq | 30 us | 1 | 30 us |
| planted fault (transfer at typical) | 86 us | 2 | 172 us |
| aol, loop, psrr, margins, unchopped | AC and operating points | 30 | seconds |
