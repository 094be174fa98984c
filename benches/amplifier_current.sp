* amplifier_current.sp    ls_amplifier supply current at the IP's noise gain
* ----------------------------------------------------------------------------
* ls_amplifier alone, closed by two resistors to the noise gain of 1.5 that
* ls_network gives it, with INP at 0.4 V so that OUT sits at 0.6 V. The
* supply current less the load and feedback current is averaged over the
* end of a transient, because a failed operating point is silently replaced
* by a transient one.
* ----------------------------------------------------------------------------

* sources, feedback and load; Vout carries all that OUT sends out
Vdd  VDD  0    {vdd}
Ren  VDD  EN   {rsource}
Vin  in   0    0.4
Rin  in   INP  {rsource}
Vout OUT  outs 0
Rfb  outs INN  66k
Rgnd INN  0    132k
Rl   outs 0    {rload}
Cl   outs 0    {cload}

Xamp VDD 0 INP INN OUT EN ls_amplifier

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(OUT) i(Vdd) i(Vout) i(Viref)
tran 10n 20u

meas tran iref_a  find i(Viref) at=20u
meas tran isup_a  avg i(Vdd)    from=10u to=20u
meas tran iout_a  avg i(Vout)    from=10u to=20u
meas tran out_v   avg v(OUT)    from=10u to=20u
let iref_ua = abs(iref_a)*1e6
let amplifier_ua = (abs(isup_a) - abs(iout_a))*1e6
echo "iref_ua = $&iref_ua"
echo "amplifier_ua = $&amplifier_ua"
echo "out_v = $&out_v"
echo "window_from_us = 10"
echo "window_to_us = 20"
.endc
.end
