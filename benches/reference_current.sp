* reference_current.sp    reference current after a supply ramp
* ----------------------------------------------------------------------------
* ls_reference drives ls_bias, its next stage. The current of the
* degeneration resistor is read without a device probe, because the
* extracted netlist renumbers its devices: a unity VCVS copies the labelled
* degeneration node onto a kit rppd of the same geometry as XR1, and the 0 V
* source in series reads the copy's current.
* ----------------------------------------------------------------------------
.include ../ip/ls_bias.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

Ren   vdd en {rsource}
Xref  vdd 0 en pbias enable disable ls_reference
Xbias vdd 0 pbias enable disable vp1 vp2 vn2 vn1 vpf vnf ls_bias

* replica of XR1
Ecopy  copy 0 xref.degeneration 0 1
Vmeter copy rtop 0
Xcopy  rtop 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save i(Vmeter) v(pbias)
tran 20n 60u 0 50n
meas tran iref_a  find i(Vmeter) at=60u
meas tran pbias_v find v(pbias) at=60u

let iref_ua = abs(iref_a)*1e6
let read_us = 60
echo "iref_ua = $&iref_ua"
echo "pbias_v = $&pbias_v"
echo "read_us = $&read_us"
.endc
.end
