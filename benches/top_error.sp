* top_error.sp    transfer error of the extracted top cell at one point
* ----------------------------------------------------------------------------
* The whole IP extracted flat, INP and INN runs and the OUT pin included,
* with SENSE_P at {sense} and the remote ground at 0 V. OUT is averaged over
* the last 5 us of a transient, because a failed operating point is silently
* replaced by a transient one, and its error is referred to the sensed
* voltage, which doubles it.
* ----------------------------------------------------------------------------

* sources and load
Vsp sp  0       {sense}
Vsn sn  0       0
Vrf vr  0       {vref}
Rsp sp  SENSE_P {rsource}
Rsn sn  SENSE_N {rsource}
Rvr vr  VREF    {rsource}
Vdd VDD 0       {vdd}
Ren VDD EN      {rsource}
Rl  OUT 0       {rload}
Cl  OUT 0       {cload}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdut.xamp_xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(OUT) v(sp) v(sn) v(vr) i(Viref)
tran 10n 20u

meas tran iref_a find i(Viref) at=20u
meas tran out_v  avg v(OUT) from=15u to=20u
meas tran sp_v   avg v(sp)  from=15u to=20u
meas tran vr_v   avg v(vr)  from=15u to=20u
let iref_ua  = abs(iref_a)*1e6
let error_mv = abs(2*(out_v - vr_v) - sp_v)*1e3
echo "iref_ua = $&iref_ua"
echo "out_v = $&out_v"
echo "error_mv = $&error_mv"
echo "window_from_us = 15"
echo "window_to_us = 20"
.endc
.end
