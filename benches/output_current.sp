* output_current.sp    output NMOS quiescent current of ls_output
* ----------------------------------------------------------------------------
* ls_output runs on its own supply branch and reaches the load through a 0 V
* source, so the output NMOS current is the branch current less the current
* into the load and the network. Read from a transient, because a failed
* operating point is silently replaced by a transient one.
* ----------------------------------------------------------------------------
.include ../ip/ls_reference.spice
.include ../ip/ls_bias.spice
.include ../ip/ls_gain.spice
.include ../ip/ls_network.spice

Vdd vdd 0 {vdd}

* supply branches
Vsupout vdd vdd_out 0
Vload   out_dut out 0

* blocks
Ren   vdd     en {rsource}
Xref  vdd     0 en pbias enable disable ls_reference
Xbias vdd     0 pbias enable disable vp1 vp2 vn2 vn1 vpf vnf ls_bias
Xgain vdd     0 inp inn vp1 vp2 vn2 vn1 vpf vnf gp gn cp cn ls_gain
Xout  vdd_out 0 enable disable vpf vnf gp gn cn out_dut ls_output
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
save v(out) v(sp) i(Vsupout) i(Vload) @n.xref.xmp2.nsg13_lv_pmos[ids]
tran 10n 20u
meas tran iref_a   find @n.xref.xmp2.nsg13_lv_pmos[ids] at=20u
meas tran out_v    avg v(out) from=10u to=20u
meas tran sense_v  avg v(sp) from=10u to=20u
meas tran branch_a avg i(Vsupout) from=10u to=20u
meas tran load_a   avg i(Vload) from=10u to=20u

* bias check and the point read (reference at 20 us, averages over 10-20 us)
let iref_ua = abs(iref_a)*1e6
let sense_read_v = sense_v
let out_read_v = out_v
echo "iref_ua = $&iref_ua"
echo "iref_read_us = 20"
echo "window_from_us = 10"
echo "window_to_us = 20"
echo "sense_read_v = $&sense_read_v"
echo "out_read_v = $&out_read_v"

* branch, load and output NMOS currents
let branch_ua = abs(branch_a)*1e6
let load_ua = abs(load_a)*1e6
let nmos_ua = abs(branch_a - load_a)*1e6
echo "branch_ua = $&branch_ua"
echo "load_ua = $&load_ua"
echo "nmos_ua = $&nmos_ua"
.endc
.end
