# lantern-sense

lantern-sense is a remote-sense difference amplifier for core-rail telemetry on IHP SG13G2. It reads the core voltage at the die against the remote ground, halves it about a 0.1 V reference pin and drives the on-die monitor ADC (20 pF in parallel with 10 kohm) to within 20 mV of truth, referred to the sensed voltage. It runs from 1.14 to 1.26 V and from 0 to 100 C on the 1.2 V MOS devices (sg13_lv), rppd resistors and MIM capacitors. An enable pin (EN) turns every current of the IP off while the monitor is idle.

    OUT = VREF + (SENSE_P - SENSE_N) / 2        SENSE_P - SENSE_N = 0.5 to 1.1 V

Every block is a hand-written SPICE subcircuit under `ip/`. The five leaf blocks are drawn from the kit's PCells by one short KLayout script each under `layout/`, and every bench of the sign-off simulates their extracted netlists (Magic, device junctions and wire capacitance, no wire resistance). A top-level assembly of the five drawn blocks is not built yet. A Verilog-A model of the amplifier, fitted at each corner from the extracted transistors, is in `model/`.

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

The blocks are listed in the table below. The gain-stage and output-stage supply currents are from the operating point of the startup bench at typical (SENSE_P = 0.8 V, OUT = 0.5 V), the reference current from every bench, and the bias current is what remains of the iq figure, all on the extracted netlists (`signoff run signoff/lantern_sense.toml`, 2026-12-25, 17:50). The areas are the bounding boxes of the built GDS, from each block's own configuration.

| Block | File | Content | Supply current, typical | Layout, area |
|---|---|---|---|---|
| ls_reference | ip/ls_reference.spice | beta multiplier on rppd, three-transistor start-up, EN Schmitt trigger and inverter, power-down switches | 2 x 4.71 uA | layout/ls_reference.py, 2665 um2 |
| ls_bias | ip/ls_bias.spice | wide-swing cascode bias, floating-source bias stacks, power-down switches | 35 uA | layout/ls_bias.py, 2827 um2 |
| ls_gain | ip/ls_gain.spice | PMOS pair in its own n-well, NMOS sinks and cascodes, PMOS cascode load, left floating source | 38.4 uA | layout/ls_gain.py, 6090 um2 |
| ls_output | ip/ls_output.spice | right floating source, class-AB output, 10 pF MIM from OUT to CN, GP and GN power-down switches | 101 uA, of which 53 uA go to the load and network | layout/ls_output.py, 10888 um2 |
| ls_network | ip/ls_network.spice | R1 to R4 as strings of one 25 kohm rppd unit | | layout/ls_network.py, 11097 um2 |
| ls_amplifier | ip/ls_amplifier.spice | wiring of the four amplifier blocks | | not drawn |
| lantern_sense | ip/lantern_sense.spice | ls_amplifier and ls_network | 131 uA less load and network (iq) | not drawn |

The top cell has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | local ground, also the substrate |
| SENSE_P | input | rail at the die |
| SENSE_N | input | remote ground |
| VREF | input | 0.1 V reference, sinks up to 7 uA from R2 |
| OUT | output | to the ADC |
| EN | input | enable, active high: high at least 0.7 VDD, low at most 0.3 VDD |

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

The mode figures are listed below, from the sign-off run of section 3, on the extracted blocks.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| enable time, EN to 0.7 VDD, SENSE_P = 0.5 and 1.1 V | 1.07, 1.20 us | 1.39, 1.60 us | 0.91, 1.02 us |
| OUT after a 100 ns EN pulse low: departure, time back within 1 mV | 0.44 mV, 0 us | 0.37 mV, 0 us | 3.8 mV, 0.07 us |
| OUT after a 1 us EN pulse low: departure, time back within 1 mV | 629 mV, 1.14 us | 592 mV, 1.21 us | 619 mV, 0.96 us |
| EN rising at 5 us of a 10 us supply ramp, time until OUT stays within 1 mV | 2.42 us | 3.28 us | 1.35 us |
| VDD current with EN at 0.3 VDD | 0.062 uA | 0.013 uA | 1.28 uA |

The buffer filters a 100 ns pulse, because its long input devices charge the DISABLE line too slowly to reach its threshold (design note 29), so the 1 us pulse is run beside it and turns the IP fully off and back on. The shutdown current misses 1 uA at fast_hot. The low-threshold bias NMOS that the switches leave at zero gate voltage with the whole supply across them leak 20 to 40 nA per micrometre of width at 100 C, and three recorded attempts brought the figure from 2.34 to 1.28 uA at best (design note 28).

The enable bench starts from the off state, whose operating point ngspice reaches only through its transient fallback, because some nodes have no DC path with every device off. Starting instead from the enabled state and holding EN low for 21 us changed the enable times by at most 0.06 us (design note 33).

## 3 Results

The table gives every row of the specification and the project's own rows. Each figure comes from `signoff run signoff/lantern_sense.toml` of 2026-12-25 (17:50), with all five leaf blocks extracted from their built GDS (parasitics = "c"), at the typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 100 C, bcs passives) corners. No figure below comes from the schematic; model_settling compares the model with the extracted blocks.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, transfer error (sensed) | at most 20 mV | 0.070 mV | | | met, extracted |
| function, transfer error (sensed) | at most 20 mV | 0.070 mV | 0.057 mV | 0.114 mV | met, extracted |
| transfer_mismatch, share of 40 samples within 20 mV | at least 0.975 | | 1 (worst sample 6.98 mV) | | met, extracted |
| open_loop_gain, loaded, worse of SENSE_P = 0.5 and 1.1 V | at least 60 dB | 77.6 dB | 79.9 dB | 73.4 dB | met, extracted |
| open_loop_gain_typical (stretch) | at least 72 dB | 77.6 dB | | | met, extracted |
| phase_margin, worse of SENSE_P = 0.5 and 1.1 V | at least 60 deg | 84.8 deg | 88.7 deg | 79.1 deg | met, extracted |
| settling, 0.25 V step to 1 mV | at most 1.5 us | 0.36 us | 0.50 us | 0.24 us | met, extracted |
| supply_rejection at 1 kHz | at least 50 dB | 83.7 dB | 84.8 dB | 95.0 dB | met, extracted |
| ground_rejection at 100 kHz (stretch) | at least 40 dB | 69.3 dB | 70.2 dB | 68.3 dB | met, extracted |
| startup, bias error after a 10 us ramp | at most 1 % | 3.7e-5 % | 1.6e-5 % | 1.2e-5 % | met, extracted |
| quiescent_current | at most 240 uA | 131 uA | | | met, extracted |
| model_settling, model against transistors | at most 15 % | 5.7 % | 9.4 % | 13.4 % | met, model against extracted |
| supply_rejection_100k (own) | at least 50 dB | 60.1 dB | 57.7 dB | 61.0 dB | met, extracted |
| supply_rejection_1m (own) | at least 30 dB | 40.4 dB | 38.3 dB | 41.6 dB | met, extracted |
| supply_step (own), 60 mV in 10 ns at SENSE_P = 1.1 V, worse edge | at most 10 mV | 6.4 mV | 7.1 mV | 5.7 mV | met, extracted |
| unity_gain_frequency (own), worse of SENSE_P = 0.5 and 1.1 V | at least 3 MHz | 5.20 MHz | 3.96 MHz | 7.07 MHz | met, extracted |
| enable (own), EN to 0.7 VDD until OUT stays within 1 mV, worse of SENSE_P = 0.5 and 1.1 V | at most 10 us | 1.20 us | 1.60 us | 1.02 us | met, extracted |
| enable_after_pulse (own), EN low for 100 ns and for 1 us, SENSE_P = 1.1 V, worse | at most 10 us | 1.14 us | 1.21 us | 0.96 us | met, extracted |
| enable_during_ramp (own), EN rising halfway up a 10 us supply ramp, SENSE_P = 1.1 V | at most 10 us | 2.42 us | 3.28 us | 1.35 us | met, extracted |
| shutdown (own), VDD current with EN at 0.3 VDD, 20 us after EN falls | at most 1 uA | 0.062 uA | 0.013 uA | 1.28 uA | **missed at fast_hot**, extracted, pending |

The verdict of the run is SIGNOFF OPEN: every row is met except shutdown at fast_hot, which stands in `signoff/pending` with its best figure after three recorded attempts (design note 28), and the four planted circuit faults are caught in the same run. The own rows come from the plan's sections on supply rejection above the crossover and on the power-down mode, and are not locked. The supply step bench prints OUT's time back within 1 mV beside its excursion (0.076, 0.088 and 0.045 us). `signoff/pending` also lists the drawn assembly, which is not built yet.

The rejection rows read their figure at the condition's frequency, and each bench prints the frequency it read (at_hz). The ground rejection at 1 kHz, from `signoff sim` of the ground bench on the same extracted netlists with `--at ground_freq=1e3`, is 69.2, 70.1 and 68.3 dB at typical, slow_cold and fast_hot. It is a figure only: the specification sets ground rejection at 100 kHz.

Further figures from the sign-off run are listed below; the saturation margins come from `signoff sim signoff/lantern_sense.toml margins` at each corner, on the same extracted netlists.

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| reference current | 4.71 uA | 3.55 uA | 7.23 uA | every bench (iref_ua) |
| amplifier unity-gain frequency, SENSE_P = 0.5 V | 5.20 MHz | 3.96 MHz | 7.07 MHz | aol |
| slew rate, rising and falling | 2.61, 2.14 V/us | 2.07, 1.63 V/us | 3.44, 3.06 V/us | model (fitted from the step) |
| loop crossover, SENSE_P = 0.5 V | 2.91 MHz | 2.27 MHz | 3.81 MHz | loop |
| phase lag of 135 deg (output pole estimate) | 13.9 MHz | 13.7 MHz | 13.9 MHz | loop |
| feedback pole at INN, and its ratio to the crossover | 12.3 MHz, 4.2 | 11.6 MHz, 5.1 | 12.9 MHz, 3.4 | loop |
| gain margin, worse of SENSE_P = 0.5 and 1.1 V, and its frequency | 13.7 dB, 24.3 MHz | 12.7 dB, 22.7 MHz | 14.2 dB, 26.1 MHz | loop (signoff sim after the sign-off run) |
| least saturation margin, SENSE_P = 0.5 and 1.1 V | 28.5 mV | 21.1 mV | 24.8 mV | margins |
| input offset sigma, 40 samples | | 0.98 mV | | transfer |
| VDD current with EN at 0.3 VDD, and with EN high before it falls (load included) | 0.062, 200 uA | 0.013, 160 uA | 1.28, 286 uA | shutdown |
| lowest CN voltage after EN falls, SENSE_P = 1.1 V | -0.176 V | -0.228 V | -0.097 V | shutdown |

The feedback pole at INN lies 3.4 crossovers out at fast_hot, short of the eight that the plan asks for, and lags 15.4 deg at the crossover. The phase margin includes that lag. The matched capacitors across R2 and R4 that would cancel the pole are not built (design note 21).

`make crossings` runs the aol, loop, psrr, supply_step, startup, enable and shutdown benches at the crossings that CI does not run: ff at 100 C and 1.14 V with bcs passives, ss at 0 C and 1.26 V, ss at 0 C and 1.14 V with bcs passives, and ff at 100 C and 1.26 V with wcs passives. Its run of 2026-12-25 (17:53) on the five extracted blocks ended SIGNOFF FAIL on the shutdown row alone, which read 1.19 uA (ff, 100 C, 1.14 V) and 1.27 uA (ff, 100 C, 1.26 V, wcs passives) against 1 uA, for the cause of design note 28, and 0.021 and 0.013 uA at the slow crossings. That miss is listed in `signoff/pending`. Every other row was met. The worst figures were 73.0 dB of gain (ff, 100 C, 1.26 V, wcs passives), 79.9 deg of phase margin (ff, 100 C, 1.14 V), 83.7 dB of supply rejection at 1 kHz (ss, 0 C, 1.26 V), 58.7 dB at 100 kHz and 39.7 dB at 1 MHz (ff, 100 C, 1.26 V, wcs passives), 6.8 mV of supply step (ss, 0 C, 1.14 V, bcs passives), 1.6e-5 % start-up error and 1.35 us of enable time (ss, 0 C, 1.26 V), with a reference current from 3.75 to 6.95 uA. The margins bench, run by `signoff sim crossings/crossings.toml margins` at each crossing, gave a least saturation margin of 20.3 mV (NMOS cascode of the right side, at both ff crossings), 22.6 mV and 24.4 mV at the ss crossings, none below 20 mV.

## 4 Sign-off

`signoff` is a tool the project needs: it runs the benches at every corner and the mismatch row, checks each drawn block's layout, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The configurations are listed below.

| Configuration | Kind | What it judges | Last line, 2026-12-25 |
|---|---|---|---|
| signoff/lantern_sense.toml | models | every row of the specification and the eight own rows on the five extracted blocks, the mismatch row, the model bench, four planted circuit faults; includes `signoff/lantern_sense.limits.toml`, an equal copy of the locked limits | SIGNOFF OPEN (shutdown pending) |
| signoff/ls_network.toml | analog | DRC, LVS, R2/R1 and R4/R3 ratio error at most 0.05 % (0.00016 %, benches/ratio.sp) | SIGNOFF PASS |
| signoff/ls_gain.toml | analog | DRC, LVS, gain-stage supply current 24 to 67 uA (28.8 to 60.3 uA, benches/gain_current.sp), the planted layout fault | SIGNOFF PASS |
| signoff/ls_output.toml | analog | DRC, LVS, output NMOS quiescent current at least 20 uA at SENSE_P = 0.5 and 1.1 V (least 28.0 uA, benches/output_current.sp), on the layout with the compensation on CN and the GP and GN switches | SIGNOFF PASS |
| signoff/ls_bias.toml | analog | DRC, LVS, least saturation margin of the biased devices at least 20 mV (least 21.1 mV, margins bench) | SIGNOFF PASS |
| signoff/ls_reference.toml | analog | DRC, LVS, reference current 3 to 9 uA after a supply ramp (3.55 to 7.23 uA, benches/reference_current.sp) | SIGNOFF PASS |

The block configurations share the three corners of the locked limits (`signoff/common/corners.toml`). Their rows are the project's own checks of one block alone; their windows come from the plan's bias and current budgets, not from the specification.

Five planted faults are listed, each a patch that the run applies to a copy:

- `tests/faults/startup_never_releases.patch` puts the gate of the start-up sense device XMSU1 on VSS, in the schematic and in the layout script alike, and must fail the startup row (lantern_sense).
- `tests/faults/r3_to_vss.patch` wires R3 to the local ground instead of SENSE_N, and must fail function_typical through the ±50 mV ground levels of the transfer bench (lantern_sense).
- `tests/faults/tail_two_units.patch` gives the tail current source two units in place of six, in the schematic and the layout script alike, which cuts the model's fitted gain-bandwidth and slew rate to about a third, and must fail the unity_gain_frequency row (lantern_sense). With 10 pF of compensation the loop is fast enough that it no longer fails the settling row (design note 22).
- `tests/faults/startup_switch_wrong_phase.patch` drives the start-up pull-down switch XSWSU from ENABLE instead of DISABLE, in the schematic and the layout script alike, so the start-up node is held low while the IP runs. The reference then leaves its all-off state by leakage alone, which it does not at slow_cold, and the enable row must fail (lantern_sense). The startup row still passes with this fault at all three corners (signoff sim of the startup bench on the patched schematic), because a supply ramp starts the reference without its start-up device (design note 1).
- `tests/faults/pair_unit_swapped.patch` types one unit of the second input-pair row on the wrong side in `layout/ls_gain.py`, and must fail LVS (ls_gain).

All five were caught in the runs of 2026-12-25.

## 5 Layout

Each drawn block has one KLayout Python script under `layout/` that places the kit's PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) one at a time and draws its straps, vias and port labels; `layout/kit.py` holds the few drawing calls they share. `make layout` writes `build/gds/{cell}.gds` from source; no GDS is committed. The input pair is a common-centroid array of 16 units in two rows with dummies at both ends, in its own n-well tied to the tail node; the network's twelve 25 kohm units are interdigitated so that R1 and R3 share a centroid and R2 and R4 another, with a dummy unit at each end; the reference has XMN1 between the four XMN2 units, its PMOS mirror interdigitated with dummies, and its start-up devices apart.

`make rules` runs the project's own measure of the two rules that the specification names, on every built GDS: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing of Metal1, Metal2 to Metal5 and TopMetal2 (`measure/layout_rules.py`, tested on small layouts written by `tests/test_layout_rules.py`). `make plots` draws `doc/layout_{cell}.png` from the built GDS with `layout/render.py`, and each picture names the script and GDS it came from.

| Block | View |
|---|---|
| ls_gain | doc/layout_ls_gain.png |
| ls_output | doc/layout_ls_output.png |
| ls_network | doc/layout_ls_network.png |
| ls_bias | doc/layout_ls_bias.png |
| ls_reference | doc/layout_ls_reference.png |

## 6 Getting started

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, KLayout's Python module, Python 3 with numpy and pytest, and make. Each command below does all of its set-up on a fresh machine, as root.

    make setup transfer     # the transfer bench at typical, with its figures, no mismatch samples
    make setup test         # the tests of the measurement code and benches

`make layout` builds the GDS of the drawn blocks and `make model` compiles the Verilog-A model with OpenVAF, which every sign-off run needs; every target that runs a bench first builds those that its configuration names, when they are missing or older than their source. `make sim BENCH=loop CORNER=fast_hot` runs one bench at one corner, `make signoff` runs the whole sign-off of the IP, and `make crossings` runs the crossings. `make curves` draws the datasheet's curves from the last `make signoff`, and `make supply-noise` runs the seeded supply-noise records on the fitted model (about 5 minutes, outside CI). CI runs `.ci/run`, which first runs `make setup transfer` on its clean checkout, so that a bench target that misses a dependency fails CI, then runs `make test`, `make layout` and `make model` (already built by then), runs `make rules`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time. Its last run of 2026-12-25 (18:27), on a fresh clone of commit 4297dbc with a copy of the shared folder beside it, an empty HOME and CI=true, took 309 s on an 8-core machine and exited 0: `make setup transfer` ran first on the clean checkout, 323 tests passed, the own rule measure passed on all five GDS, lantern_sense ended SIGNOFF OPEN (17 of 18 rows, the shutdown row pending, 4 of 4 planted faults caught, lock 2 of 2), the five blocks ended SIGNOFF PASS, and `signoff/pending` listed the assembly and the shutdown misses. Its values.csv equals that of the working-tree run of section 3. The variant with nothing beside the clone was not run; there the lock check reads N/A.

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
| startup | error_pct | 10 us VDD ramp against an operating point at full supply, `measure.startup` |
| iq | iq_ua | supply current less the load and network currents, from a transient |
| model | settle_error_pct, fitted parameters | `model/fit.py`: transistor runs of `benches/model_ac.sp`, `benches/model_dc.sp` and the settle bench's step (`benches/model_step.sp`), the fit, and the same runs on the fitted Verilog-A model with the extracted network; fails beyond 3 dB of supply-coupling error from 1 kHz to 10 MHz |
| noise | noise_rms_uv, spot densities | `.noise` at SENSE_P = 0.5 and 1.1 V, referred to the sensed voltage by `measure.noise`, with the network's share; no row, run by `signoff sim` |
| enable | enable_us | EN from 0.3 VDD (off, the operating point) to 0.7 VDD in `{edge}` at SENSE_P = sense; `measure.enable` times OUT from EN's edge until it stays within 1 mV of its end value, and gives the whole 14 us window when the end value lies more than 10 mV from VREF + SENSE_P / 2 |
| mode | pulse_us, ramp_us | three copies at SENSE_P = sense: EN low for 100 ns and for 1 us, and EN rising to 0.7 of a 10 us supply ramp at its midpoint; `measure.mode` times each as the enable bench does, from EN's last rise |
| shutdown | shutdown_ua, cn_min_v | two copies at SENSE_P = 0.5 and 1.1 V start enabled; EN falls to 0.3 VDD, and the VDD current is averaged from 20 to 21 us after the edge; the lowest CN voltage after the edge is printed |

The Python measurements in `measure/` are tested in `tests/` on signals with known answers and on an ngspice loop of known phase margin; `tests/test_bench_read.py` runs the control blocks of the psrr and ground benches on first-order high-pass filters of known response and fails if the read lands on another point of the sweep.
