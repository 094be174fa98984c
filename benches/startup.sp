* startup.sp    bias start-up on a supply ramp
* ----------------------------------------------------------------------------
* The blocks are wired here, each on its own supply branch, so the reference,
* gain-stage and output-stage currents can be read apart. The operating point
* is solved at full supply first; the transient then ramps VDD from 0 V over
* ramp_time. measure.startup compares the currents at 2 ramp_time with the
* operating point, and checks the reference and the start-up device at
* 6 ramp_time, so a dead, stuck or still-injecting start-up fails.
* ----------------------------------------------------------------------------
.include ../ip/ls_amplifier.spice

Vdd  vdd 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
Vramp ramp 0 {ramp_time}

* supply branches, one per block
Vsupref  vdd vdd_ref  0
Vsupgain vdd vdd_gain 0
Vsupout  vdd vdd_out  0

Xref  vdd_ref  0 pbias ls_reference
Xbias vdd      0 pbias vp1 vp2 vn2 vn1 vpf vnf ls_bias
Xgain vdd_gain 0 inp inn vp1 vp2 vn2 vn1 vpf vnf gp gn cp cn ls_gain
Xout  vdd_out  0 vpf vnf gp gn cp cn out ls_output
Xnet  sense_p sense_n vref out inp inn 0 ls_network

* sources and load
Vsp sp 0 0.8
Vsn sn 0 0
Vrf vr 0 {vref}
Rsp sp   sense_p {rsource}
Rsn sn   sense_n {rsource}
Rvr vr   vref    {rsource}
Rl  out  0       {rload}
Cl  out  0       {cload}

.control
set num_threads=1
op
let iref_op  = @n.xref.xmp2.nsg13_lv_pmos[ids]
let igain_op = i(Vsupgain)
let iout_op  = i(Vsupout)
let tstop    = 6*v(ramp)
save i(Vsupgain) i(Vsupout) v(ramp) @n.xref.xmp2.nsg13_lv_pmos[ids] @n.xref.xmsu3.nsg13_lv_nmos[ids]
tran 10n $&tstop 0 20n
let t2 = 2*v(ramp)[0]
let t6 = 6*v(ramp)[0]
meas tran iref_2  find @n.xref.xmp2.nsg13_lv_pmos[ids] at=$&t2
meas tran iref_6  find @n.xref.xmp2.nsg13_lv_pmos[ids] at=$&t6
meas tran isu_6   find @n.xref.xmsu3.nsg13_lv_nmos[ids] at=$&t6
meas tran igain_m find i(Vsupgain) at=$&t2
meas tran iout_m  find i(Vsupout) at=$&t2
setplot new
let index    = 0
let iref_op  = op1.iref_op
let igain_op = op1.igain_op
let iout_op  = op1.iout_op
let iref_2   = tran1.iref_2
let iref_6   = tran1.iref_6
let igain_2  = tran1.igain_m
let iout_2   = tran1.iout_m
let isu_6    = abs(tran1.isu_6)
set wr_singlescale
set wr_vecnames
wrdata startup.txt index iref_op iref_2 iref_6 igain_op igain_2 iout_op iout_2 isu_6
.endc
.end
