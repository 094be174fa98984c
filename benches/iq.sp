* iq.sp    quiescent supply current, load and network current removed
* ----------------------------------------------------------------------------
* Taken from a transient, since a failed operating point is silently replaced
* by a transient one. The current that OUT sends into R4 returns through R3
* to the SENSE_N source, so i(Vsn) removes the network share exactly.
* Two copies, at SENSE_P = 0.5 and 1.1 V; the larger current is the figure.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* copy at SENSE_P = 0.5 V
Vspl spl 0 0.5
Vsnl snl 0 0
Vrfl vrl 0 {vref}
Rspl spl  sense_pl {rsource}
Rsnl snl  sense_nl {rsource}
Rvrl vrl  vrefl    {rsource}
Vddl vddl 0 {vdd}
Rll  outl 0 {rload}
Cll  outl 0 {cload}
Renl vddl enl {rsource}
Xdutl vddl 0 sense_pl sense_nl vrefl outl enl lantern_sense

* copy at SENSE_P = 1.1 V
Vsph sph 0 1.1
Vsnh snh 0 0
Vrfh vrh 0 {vref}
Rsph sph  sense_ph {rsource}
Rsnh snh  sense_nh {rsource}
Rvrh vrh  vrefh    {rsource}
Vddh vddh 0 {vdd}
Rlh  outh 0 {rload}
Clh  outh 0 {cload}
Renh vddh enh {rsource}
Xduth vddh 0 sense_ph sense_nh vrefh outh enh lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdutl.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(outl) v(outh) i(Vddl) i(Vddh) i(Vsnl) i(Vsnh) @rll[i] @rlh[i] i(Viref)
tran 10n 20u
meas tran iref_a find i(Viref) at=20u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

* supply current less the load and the network share
let iq_low  = -i(Vddl) - @rll[i] - i(Vsnl)
let iq_high = -i(Vddh) - @rlh[i] - i(Vsnh)
meas tran iq_low_a  avg iq_low  from=10u to=20u
meas tran iq_high_a avg iq_high from=10u to=20u
let iq_ua = 1e6*max(iq_low_a, iq_high_a)
echo "iq_ua = $&iq_ua"
echo "window_from_us = 10"
echo "window_to_us = 20"
.endc
.end
