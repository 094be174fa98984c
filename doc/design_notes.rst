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
stayed dead only at slow_cold in the reference's own testbench, and started
anyway when the same state was set in the startup bench, so that case
depends on the integrator and cannot carry a planted fault.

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
