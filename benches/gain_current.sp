* gain_current.sp    gain-stage supply current in the closed amplifier
* ----------------------------------------------------------------------------
* The blocks are wired here so that ls_gain draws from its own supply branch.
* The current is averaged over the end of a transient, because a failed
* operating point is silently replaced by a transient one.
* ----------------------------------------------------------------------------
.include ../ip/ls_reference.spice
.include ../ip/ls_bias.spice
.include ../ip/ls_output.spice
.include ../ip/ls_network.spice

* supply branches
Vdd      vdd 0        {vdd}
Vsupgain vdd vdd_gain 0

* blocks
Ren   vdd      en {rsource}
Xref  vdd      0 en pbias enable disable ls_reference
Xbias vdd      0 pbias enable disable vp1 vp2 vn2 vn1 vpf vnf ls_bias
Xgain vdd_gain 0 inp inn vp1 vp2 vn2 vn1 vpf vnf gp gn cp cn ls_gain
Xout  vdd      0 enable disable vpf vnf gp gn cn out ls_output
Xnet  sense_p sense_n vref out inp inn 0 ls_network

* sources and load
Vsp sp 0 {sense}
Vsn sn 0 0
Vrf vr 0 {vref}
Rsp sp  sense_p {rsource}
Rsn sn  sense_n {rsource}
Rvr vr  vref    {rsource}
Rl  out 0       {rload}
Cl  out 0       {cload}

.control
set num_threads=1
save v(out) v(sense_p) i(Vsupgain) @n.xref.xmp2.nsg13_lv_pmos[ids]
tran 10n 20u

* reference alive
meas tran iref_a find @n.xref.xmp2.nsg13_lv_pmos[ids] at=20u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

* gain-stage current, 10 to 20 us
meas tran igain_a avg i(Vsupgain) from=10u to=20u
meas tran out_v   avg v(out)      from=10u to=20u
let igain_ua = abs(igain_a)*1e6
let ratio    = igain_ua/iref_ua
echo "igain_ua = $&igain_ua"
echo "ratio_to_ref = $&ratio"
echo "out_v = $&out_v"
echo "window_from_us = 10"
echo "window_to_us = 20"
.endc
.end
