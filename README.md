# lantern-sense

lantern-sense is a remote-sense difference amplifier for core-rail telemetry on IHP SG13G2. It reads the core voltage at the die against the remote ground, halves it about a 0.1 V reference pin and drives the on-die monitor ADC (20 pF in parallel with 10 kohm) to within 20 mV of truth, referred to the sensed voltage. It runs from 1.14 to 1.26 V and from 0 to 100 C on the 1.2 V MOS devices (sg13_lv), rppd resistors and MIM capacitors.

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

Every block is a hand-written SPICE subcircuit under `ip/`, simulated as transistors with junction areas and estimated wire loads. Nothing is drawn yet.

## 1 Block diagram

The amplifier follows the Low-Voltage Op-Amp Design Report (Part 1: Biasing Circuit, Part 2: Op-Amp Design), moved to a 1.14 V supply. A beta-multiplier reference feeds a wide-swing cascode bias generator, a PMOS-input folded cascode drives a class-AB output stage whose gates are held apart by floating current sources, and four rppd strings set the gain of 1/2.

    SENSE_P --R1 100k--+--R2 50k-- VREF
                       |
                      INP --+------------------------------------------+
                      INN --+  ls_amplifier                            |
                       |    |  ls_reference --PBIAS--> ls_bias         |
                       |    |  ls_bias --VP1 VP2 VN2 VN1 VPF VNF-->    |
                       |    |  ls_gain --GP GN CP CN--> ls_output -----+-- OUT --> ADC
                       |    +------------------------------------------+    |
    SENSE_N --R3 100k--+--R4 50k--------------------------------------------+

The blocks are listed in the table below. The gain-stage and output-stage supply currents are from the operating point of the startup bench at typical (SENSE_P = 0.8 V, OUT = 0.5 V), the reference current from every bench, and the bias current is what remains of the iq figure.

| Block | File | Content | Supply current, typical |
|---|---|---|---|
| ls_reference | ip/ls_reference.spice | beta multiplier on rppd, three-transistor start-up | 2 x 4.87 uA |
| ls_bias | ip/ls_bias.spice | wide-swing cascode bias, floating-source bias stacks | 35 uA |
| ls_gain | ip/ls_gain.spice | PMOS pair in its own n-well, NMOS sinks and cascodes, PMOS cascode load, left floating source | 39.7 uA |
| ls_output | ip/ls_output.spice | right floating source, class-AB output, 2 x 10 pF MIM to CP and CN | 103 uA, of which 53 uA go to the load and network |
| ls_network | ip/ls_network.spice | R1 to R4 as strings of one 25 kohm rppd unit | |
| ls_amplifier | ip/ls_amplifier.spice | wiring of the four amplifier blocks | |
| lantern_sense | ip/lantern_sense.spice | ls_amplifier and ls_network | 135 uA less load and network (iq) |

The top cell has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | local ground, also the substrate |
| SENSE_P | input | rail at the die |
| SENSE_N | input | remote ground |
| VREF | input | 0.1 V reference, sinks up to 7 uA from R2 |
| OUT | output | to the ADC |

## 2 Results

The table gives every row of the specification. Each figure comes from `signoff run signoff/lantern_sense.toml` on the schematic netlists (transistors, estimated wire loads, no layout), at the typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives) corners. None is from an extracted layout or from the model yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, transfer error (sensed) | at most 20 mV | 0.066 mV | typical | met, schematic |
| function, transfer error (sensed) | at most 20 mV | 0.073 mV | fast_hot | met, schematic |
| transfer_mismatch, share of 40 samples within 20 mV | at least 0.975 | 1 (worst sample 7.9 mV) | slow_cold | met, schematic |
| open_loop_gain, loaded | at least 60 dB | 73.5 dB | fast_hot, SENSE_P = 0.5 V | met, schematic |
| open_loop_gain_typical (stretch) | at least 72 dB | 77.7 dB | typical, SENSE_P = 0.5 V | met, schematic |
| phase_margin | at least 60 deg | 75.4 deg | fast_hot, SENSE_P = 0.5 V | met, schematic |
| settling, 0.25 V step to 1 mV | at most 1.5 us | 0.82 us | slow_cold | met, schematic |
| supply_rejection at 1 kHz | at least 50 dB | 83.9 dB | typical | met, schematic |
| ground_rejection at 100 kHz (stretch) | at least 40 dB | 68.3 dB | fast_hot | met, schematic |
| startup, bias error after a 10 us ramp | at most 1 % | 1.5e-5 % | typical | met, schematic |
| quiescent_current | at most 240 uA | 135 uA | typical | met, schematic |
| model_settling, model against transistors | at most 15 % | none | | pending, no model yet |

The rows are judged on schematics only. Gain, phase margin and settling must also hold on the extracted layout of ls_gain, ls_output and ls_network, which is not drawn yet. The verdict of the run is therefore SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Further figures from the same run are listed below.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| reference current | 4.87 uA | 3.74 uA | 7.27 uA | every bench (iref_ua) |
| amplifier unity-gain frequency | 2.14 MHz | 1.69 MHz | 2.78 MHz | aol |
| loop crossover, SENSE_P = 0.5 V | 1.41 MHz | 1.11 MHz | 1.82 MHz | loop |
| phase lag of 135 deg (output pole estimate) | 5.7 MHz | 5.4 MHz | 6.0 MHz | loop |
| least saturation margin, SENSE_P = 0.5 and 1.1 V | 29 mV | 23 mV | 25 mV | aol, loop |
| input offset sigma, 40 samples | | 0.85 mV | | transfer |

`make crossings` runs the aol, loop, psrr and startup benches at the crossings that CI does not run: ff at 100 C and 1.14 V with bcs passives, ss at 0 C and 1.26 V, ss at 0 C and 1.14 V with bcs passives, and ff at 100 C and 1.26 V with wcs passives. Its run on the schematic met every row. The worst figures were 73.1 dB of gain, 75.9 deg of phase margin, 82.8 dB of supply rejection and 3e-5 % start-up error, with a least saturation margin of 20.5 mV (ff, 100 C, 1.14 V, SENSE_P = 1.1 V) and a reference current from 3.93 to 6.99 uA.

## 3 Sign-off

`signoff` is a tool the project needs: it runs the benches at every corner and the mismatch row, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The configuration is `signoff/lantern_sense.toml`, and it includes `signoff/lantern_sense.limits.toml`, an equal copy of the locked limits.

Two planted faults are listed in the configuration. `tests/faults/startup_never_releases.patch` puts the gate of the start-up sense device on VSS, and must fail the startup row. `tests/faults/r3_to_vss.patch` wires R3 to the local ground instead of SENSE_N, and must fail function_typical through the ±50 mV ground levels of the transfer bench. Both were caught in the run above.

## 4 Getting started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, Python 3 with numpy and pytest, and make. Each command below does all of its set-up on a fresh machine, as root.

    make setup transfer     # the transfer bench at typical, with its figures
    make setup test         # the tests of the measurement code

`make sim BENCH=loop CORNER=fast_hot` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make crossings` runs the crossings. CI runs `.ci/run`, which installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time. Its first whole run took 63 s on an 8-core machine.

## 5 Benches

Every bench is a plain ngspice deck under `benches/`. The sources reach SENSE_P, SENSE_N and VREF through `{rsource}` with `{edge}` edges, OUT is loaded with `{rload}` and `{cload}`, and the supply is `{vdd}`. The table below lists them.

| Bench | Figure | Method |
|---|---|---|
| transfer | error_mv, within | seven-level staircase of SENSE_P, repeated with SENSE_N at 0, +50 and -50 mV; OUT read at the end of each level by `measure.transfer` |
| aol | gain_db | OUT / (INP - INN) with the AC signal on SENSE_N; saturation margins |
| loop | pm_deg | double injection between the amplifier output and the node of R4 and the load, `measure.loop`; saturation margins |
| settle | settle_us | 0.5 V steps at SENSE_P, up and down from 0.5 V and from 0.6 V, every edge timed by `measure.settle` |
| psrr | rejection_db | AC on VDD at 1 kHz, SENSE_P = 0.5 and 1.1 V |
| ground | rejection_db | AC common to SENSE_P and SENSE_N at 100 kHz, SENSE_P = 0.5 and 1.1 V |
| startup | error_pct | 10 us VDD ramp against an operating point at full supply, `measure.startup` |
| iq | iq_ua | supply current less the load and network currents, from a transient |

The Python measurements in `measure/` are tested in `tests/` on signals with known answers and on an ngspice loop of known phase margin.
