# lantern-sense

lantern-sense is a remote-sense difference amplifier for core-rail telemetry on IHP SG13G2. It reads the core voltage at the die against the remote ground, halves it about a 0.1 V reference pin and drives the on-die monitor ADC (20 pF in parallel with 10 kohm) to within 20 mV of truth, referred to the sensed voltage. It runs from 1.14 to 1.26 V and from 0 to 100 C on the 1.2 V MOS devices (sg13_lv), rppd resistors and MIM capacitors.

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

Every block is a hand-written SPICE subcircuit under `ip/`. The five leaf blocks are drawn from the kit's PCells by one short KLayout script each under `layout/`, and every bench of the sign-off simulates their extracted netlists (Magic, device junctions and wire capacitance, no wire resistance). A top-level assembly of the five drawn blocks is not built yet. A Verilog-A model of the amplifier, fitted at each corner from the extracted transistors, is in `model/`.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): electrical characteristics at every corner, performance curves, the error budget against its measured parts, output noise, supply-noise records on the model, layout and area, and the model's fitted parameters.

## 1 Block diagram

The amplifier follows the Low-Voltage Op-Amp Design Report (Part 1: Biasing Circuit, Part 2: Op-Amp Design), moved to a 1.14 V supply. A beta-multiplier reference feeds a wide-swing cascode bias generator, a PMOS-input folded cascode drives a class-AB output stage whose gates are held apart by floating current sources, and four rppd strings set the gain of 1/2.

    SENSE_P --R1 100k--+--R2 50k-- VREF
                       |
                      INP --+------------------------------------------+
                      INN --+  ls_amplifier                            |
                       |    |  ls_reference --PBIAS--> ls_bias         |
                       |    |  ls_bias --VP1 VP2 VN2 VN1 VPF VNF-->    |
                       |    |  ls_gain --GP GN CN--> ls_output --------+-- OUT --> ADC
                       |    +------------------------------------------+    |
    SENSE_N --R3 100k--+--R4 50k--------------------------------------------+

The blocks are listed in the table below. The gain-stage and output-stage supply currents are from the operating point of the startup bench at typical (SENSE_P = 0.8 V, OUT = 0.5 V), the reference current from every bench, and the bias current is what remains of the iq figure, all on the extracted netlists (`signoff run signoff/lantern_sense.toml`, 2026-12-25). The areas are the bounding boxes of the built GDS, from each block's own configuration.

| Block | File | Content | Supply current, typical | Layout, area |
|---|---|---|---|---|
| ls_reference | ip/ls_reference.spice | beta multiplier on rppd, three-transistor start-up | 2 x 4.87 uA | layout/ls_reference.py, 3385 um2 |
| ls_bias | ip/ls_bias.spice | wide-swing cascode bias, floating-source bias stacks | 35 uA | layout/ls_bias.py, 2688 um2 |
| ls_gain | ip/ls_gain.spice | PMOS pair in its own n-well, NMOS sinks and cascodes, PMOS cascode load, left floating source | 39.7 uA | layout/ls_gain.py, 6090 um2 |
| ls_output | ip/ls_output.spice | right floating source, class-AB output, 10 pF MIM from OUT to CN | 103 uA, of which 53 uA go to the load and network | layout/ls_output.py, 10888 um2 |
| ls_network | ip/ls_network.spice | R1 to R4 as strings of one 25 kohm rppd unit | | layout/ls_network.py, 11097 um2 |
| ls_amplifier | ip/ls_amplifier.spice | wiring of the four amplifier blocks | | not drawn |
| lantern_sense | ip/lantern_sense.spice | ls_amplifier and ls_network | 135 uA less load and network (iq) | not drawn |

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

The table gives every row of the specification and the project's own rows. Each figure comes from `signoff run signoff/lantern_sense.toml` of 2026-12-25 (15:51), with all five leaf blocks extracted from their built GDS (parasitics = "c"), at the typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives) corners. No figure below comes from the schematic; model_settling compares the model with the extracted blocks.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, transfer error (sensed) | at most 20 mV | 0.066 mV | | | met, extracted |
| function, transfer error (sensed) | at most 20 mV | 0.066 mV | 0.051 mV | 0.073 mV | met, extracted |
| transfer_mismatch, share of 40 samples within 20 mV | at least 0.975 | | 1 (worst sample 7.8 mV) | | met, extracted |
| open_loop_gain, loaded, worse of SENSE_P = 0.5 and 1.1 V | at least 60 dB | 77.7 dB | 79.9 dB | 73.5 dB | met, extracted |
| open_loop_gain_typical (stretch) | at least 72 dB | 77.7 dB | | | met, extracted |
| phase_margin, worse of SENSE_P = 0.5 and 1.1 V | at least 60 deg | 84.2 deg | 87.9 deg | 79.0 deg | met, extracted |
| settling, 0.25 V step to 1 mV | at most 1.5 us | 0.35 us | 0.47 us | 0.24 us | met, extracted |
| supply_rejection at 1 kHz | at least 50 dB | 83.9 dB | 85.1 dB | 84.4 dB | met, extracted |
| ground_rejection at 100 kHz (stretch) | at least 40 dB | 69.3 dB | 70.2 dB | 68.3 dB | met, extracted |
| startup, bias error after a 10 us ramp | at most 1 % | 4.6e-5 % | 4.8e-6 % | 2.1e-5 % | met, extracted |
| quiescent_current | at most 240 uA | 135 uA | | | met, extracted |
| model_settling, model against transistors | at most 15 % | 5.8 % | 9.1 % | 13.6 % | met, model against extracted |
| supply_rejection_100k (own) | at least 50 dB | 60.6 dB | 58.3 dB | 61.8 dB | met, extracted |
| supply_rejection_1m (own) | at least 30 dB | 40.3 dB | 38.2 dB | 41.4 dB | met, extracted |
| supply_step (own), 60 mV in 10 ns at SENSE_P = 1.1 V, worse edge | at most 10 mV | 8.0 mV | 8.9 mV | 7.4 mV | met, extracted |
| unity_gain_frequency (own), worse of SENSE_P = 0.5 and 1.1 V | at least 3 MHz | 5.37 MHz | 4.17 MHz | 7.11 MHz | met, extracted |

The verdict of the run is SIGNOFF PASS, with the three planted circuit faults caught in the same run. The own rows come from the plan's section on supply rejection above the crossover and are not locked. The supply step bench prints OUT's time back within 1 mV beside its excursion (0.064, 0.087 and 0.046 us). `signoff/pending` lists the two parts of the plan that are not built yet, the drawn assembly and the power-down mode.

The rejection rows read their figure at the condition's frequency, and each bench prints the frequency it read (at_hz). The ground rejection at 1 kHz, from `signoff sim` of the ground bench on the same extracted netlists with `--at ground_freq=1e3`, is 69.3, 70.1 and 68.3 dB at typical, slow_cold and fast_hot. It is a figure only: the specification sets ground rejection at 100 kHz.

Further figures from the sign-off run are listed below; the saturation margins come from `signoff sim signoff/lantern_sense.toml margins` at each corner, on the same extracted netlists.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| reference current | 4.87 uA | 3.74 uA | 7.27 uA | every bench (iref_ua) |
| amplifier unity-gain frequency, SENSE_P = 0.5 V | 5.37 MHz | 4.17 MHz | 7.11 MHz | aol |
| slew rate, rising and falling | 2.66, 2.19 V/us | 2.13, 1.69 V/us | 3.45, 3.07 V/us | model (fitted from the step) |
| loop crossover, SENSE_P = 0.5 V | 2.99 MHz | 2.38 MHz | 3.83 MHz | loop |
| phase lag of 135 deg (output pole estimate) | 14.0 MHz | 13.8 MHz | 13.9 MHz | loop |
| feedback pole at INN, and its ratio to the crossover | 12.3 MHz, 4.1 | 11.6 MHz, 4.9 | 12.9 MHz, 3.4 | loop |
| gain margin, worse of SENSE_P = 0.5 and 1.1 V, and its frequency | 13.8 dB, 24.7 MHz | 13.0 dB, 23.2 MHz | 14.3 dB, 26.2 MHz | loop (signoff sim after the sign-off run) |
| least saturation margin, SENSE_P = 0.5 and 1.1 V | 29.5 mV (PMOS source) | 22.9 mV (tail) | 24.7 mV (PMOS cascode) | margins |
| input offset sigma, 40 samples | | 1.0 mV | | transfer |

The feedback pole at INN lies 3.4 crossovers out at fast_hot, short of the eight that the plan asks for, and lags 15.5 deg at the crossover. The phase margin includes that lag. The matched capacitors across R2 and R4 that would cancel the pole are not built (design note 21).

`make crossings` runs the aol, loop, psrr, supply_step and startup benches at the crossings that CI does not run: ff at 100 C and 1.14 V with bcs passives, ss at 0 C and 1.26 V, ss at 0 C and 1.14 V with bcs passives, and ff at 100 C and 1.26 V with wcs passives. Its run of 2026-12-25 on the five extracted blocks with the compensation on CN ended SIGNOFF PASS and met every row. The worst figures were 73.2 dB of gain (ff, 100 C, 1.26 V, wcs passives), 79.8 deg of phase margin (ff, 100 C, 1.14 V), 82.7 dB of supply rejection at 1 kHz, 59.8 dB at 100 kHz and 39.5 dB at 1 MHz (ff, 100 C, 1.26 V, wcs passives), 8.6 mV of supply step (ss, 0 C, 1.14 V, bcs passives) and 1.8e-5 % start-up error, with a reference current from 3.93 to 6.99 uA. The margins bench, run by `signoff sim crossings/crossings.toml margins` at each crossing, gave a least saturation margin of 20.5 mV (NMOS cascode of the right side, ff, 100 C, 1.14 V), 20.8 mV, 21.7 mV and 25.7 mV at the other three, none below 20 mV.

## 3 Sign-off

`signoff` is a tool the project needs: it runs the benches at every corner and the mismatch row, checks each drawn block's layout, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The configurations are listed below.

| Configuration | Kind | What it judges | Last line, 2026-12-25 |
|---|---|---|---|
| signoff/lantern_sense.toml | models | every row of the specification and the four own rows on the five extracted blocks, the mismatch row, the model bench, three planted circuit faults; includes `signoff/lantern_sense.limits.toml`, an equal copy of the locked limits | SIGNOFF PASS |
| signoff/ls_network.toml | analog | DRC, LVS, R2/R1 and R4/R3 ratio error at most 0.05 % (0.00016 %, benches/ratio.sp) | SIGNOFF PASS |
| signoff/ls_gain.toml | analog | DRC, LVS, gain-stage supply current 24 to 67 uA (30.4 to 60.6 uA, benches/gain_current.sp), the planted layout fault | SIGNOFF PASS |
| signoff/ls_output.toml | analog | DRC, LVS, output NMOS quiescent current at least 20 uA at SENSE_P = 0.5 and 1.1 V (least 29.4 uA, benches/output_current.sp), on the layout with the compensation on CN | SIGNOFF PASS |
| signoff/ls_bias.toml | analog | DRC, LVS, least saturation margin of the biased devices at least 20 mV (least 22.9 mV, margins bench) | SIGNOFF PASS |
| signoff/ls_reference.toml | analog | DRC, LVS, reference current 3 to 9 uA after a supply ramp (3.74 to 7.27 uA, benches/reference_current.sp) | SIGNOFF PASS |

The block configurations share the three corners of the locked limits (`signoff/common/corners.toml`). Their rows are the project's own checks of one block alone; their windows come from the plan's bias and current budgets, not from the specification.

Four planted faults are listed, each a patch that the run applies to a copy:

- `tests/faults/startup_never_releases.patch` puts the gate of the start-up sense device XMSU1 on VSS, in the schematic and in the layout script alike, and must fail the startup row (lantern_sense).
- `tests/faults/r3_to_vss.patch` wires R3 to the local ground instead of SENSE_N, and must fail function_typical through the ±50 mV ground levels of the transfer bench (lantern_sense).
- `tests/faults/tail_two_units.patch` gives the tail current source two units in place of six, in the schematic and the layout script alike, which cuts the model's fitted gain-bandwidth and slew rate to about a third, and must fail the unity_gain_frequency row (lantern_sense). With 10 pF of compensation the loop is fast enough that it no longer fails the settling row (design note 22).
- `tests/faults/pair_unit_swapped.patch` types one unit of the second input-pair row on the wrong side in `layout/ls_gain.py`, and must fail LVS (ls_gain).

All four were caught in the runs of 2026-12-25.

## 4 Layout

Each drawn block has one KLayout Python script under `layout/` that places the kit's PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) one at a time and draws its straps, vias and port labels; `layout/kit.py` holds the few drawing calls they share. `make layout` writes `build/gds/{cell}.gds` from source; no GDS is committed. The input pair is a common-centroid array of 16 units in two rows with dummies at both ends, in its own n-well tied to the tail node; the network's twelve 25 kohm units are interdigitated so that R1 and R3 share a centroid and R2 and R4 another, with a dummy unit at each end; the reference has XMN1 between the four XMN2 units, its PMOS mirror interdigitated with dummies, and its start-up devices apart.

`make rules` runs the project's own measure of the two rules that the specification names, on every built GDS: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing of Metal1, Metal2 to Metal5 and TopMetal2 (`measure/layout_rules.py`, tested on small layouts written by `tests/test_layout_rules.py`). `make plots` draws `doc/layout_{cell}.png` from the built GDS with `layout/render.py`, and each picture names the script and GDS it came from.

| Block | View |
|---|---|
| ls_gain | doc/layout_ls_gain.png |
| ls_output | doc/layout_ls_output.png |
| ls_network | doc/layout_ls_network.png |
| ls_bias | doc/layout_ls_bias.png |
| ls_reference | doc/layout_ls_reference.png |

## 5 Getting started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, KLayout's Python module, Python 3 with numpy and pytest, and make. Each command below does all of its set-up on a fresh machine, as root.

    make setup transfer     # the transfer bench at typical, with its figures, no mismatch samples
    make setup test         # the tests of the measurement code and benches

`make layout` builds the GDS of the drawn blocks and `make model` compiles the Verilog-A model with OpenVAF, which every sign-off run needs; every target that runs a bench first builds those that its configuration names, when they are missing or older than their source. `make sim BENCH=loop CORNER=fast_hot` runs one bench at one corner, `make signoff` runs the whole sign-off of the IP, and `make crossings` runs the crossings. `make curves` draws the datasheet's curves from the last `make signoff`, and `make supply-noise` runs the seeded supply-noise records on the fitted model (about 5 minutes, outside CI). CI runs `.ci/run`, which first runs `make setup transfer` on its clean checkout, so that a bench target that misses a dependency fails CI, then runs `make test`, `make layout` and `make model` (already built by then), runs `make rules`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time. Its last run of 2026-12-25, on a fresh clone with nothing beside it, an empty HOME and CI=true, took 254 s on an 8-core machine and exited 0: `make setup transfer` ran first on the clean checkout, 295 tests passed, the own rule measure passed on all five GDS, SIGNOFF PASS for lantern_sense (14 of 14 rows, 3 of 3 planted faults caught) and for the five blocks, and `signoff/pending` listed the assembly and the power-down mode. With nothing beside the clone there is no locked copy to compare, so the lock check read N/A there; the sign-off run in the working tree, with the locked limits beside it, passed the lock check.

## 6 Benches

Every bench of the IP is a plain ngspice deck under `benches/`. The sources reach SENSE_P, SENSE_N and VREF through `{rsource}` with `{edge}` edges, OUT is loaded with `{rload}` and `{cload}`, and the supply is `{vdd}`. The currents of ls_reference are read on replicas (a unity VCVS copying a labelled node onto a kit device of the drawn geometry), because an extracted netlist renumbers its devices. The table below lists them.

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
| startup | error_pct | 10 us VDD ramp against an operating point at full supply, `measure.startup` |
| iq | iq_ua | supply current less the load and network currents, from a transient |
| model | settle_error_pct, fitted parameters | `model/fit.py`: transistor runs of `benches/model_ac.sp`, `benches/model_dc.sp` and the settle bench's step (`benches/model_step.sp`), the fit, and the same runs on the fitted Verilog-A model with the extracted network; fails beyond 3 dB of supply-coupling error from 1 kHz to 10 MHz |
| noise | noise_rms_uv, spot densities | `.noise` at SENSE_P = 0.5 and 1.1 V, referred to the sensed voltage by `measure.noise`, with the network's share; no row, run by `signoff sim` |

The Python measurements in `measure/` are tested in `tests/` on signals with known answers and on an ngspice loop of known phase margin; `tests/test_bench_read.py` runs the control blocks of the psrr and ground benches on first-order high-pass filters of known response and fails if the read lands on another point of the sweep.
