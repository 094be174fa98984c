* startup.sp    bias start-up on a supply ramp
* ----------------------------------------------------------------------------
* The blocks are wired here, each on its own supply branch, so the reference,
* gain-stage and output-stage currents can be read apart. The operating point
* is solved at full supply first; the transient then ramps VDD from 0 V over
* ramp_time. measure.startup compares the currents at 2 ramp_time with the
* operating point, and checks the reference and the start-up device at
* 6 ramp_time, so a dead, stuck or still-injecting start-up fails.
* The currents of ls_reference are read on replicas, since an extracted
* netlist renumbers its devices: unity VCVS copy the labelled nodes onto a
* kit rppd of the geometry of XR1 and an NMOS of the geometry of XMSU3, and
* a 0 V source in series reads each copy's current.
* ----------------------------------------------------------------------------
.include ../ip/ls_amplifier.spice

Vdd  vdd 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
Vramp ramp 0 {ramp_time}

* supply branches, one per block
Vsupref  vdd vdd_ref  0
Vsupgain vdd vdd_gain 0
Vsupout  vdd vdd_out  0

Ren   vdd      en {rsource}
Xref  vdd_ref  0 en pbias enable disable ls_reference
Xbias vdd      0 pbias enable disable vp1 vp2 vn2 vn1 vpf vnf ls_bias
Xgain vdd_gain 0 inp inn vp1 vp2 vn2 vn1 vpf vnf gp gn cp cn ls_gain
Xout  vdd_out  0 enable disable vpf vnf gp gn cn out ls_output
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

* replica of XR1, the reference current
Eiref iref_copy 0 xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

* replica of XMSU3, the start-up injection (junctions as drawn)
Esud  su_d 0 pbias 0 1
Esug  su_g 0 xref.startup 0 1
Esus  su_s 0 xref.nbias 0 1
Vsu   su_d su_dm 0
Xsu   su_dm su_g su_s 0 sg13_lv_nmos w=1u l=1u ad=0.34p pd=2.68u as=0.34p ps=2.68u

.control
set num_threads=1
op
let iref_op  = abs(i(Viref))
let igain_op = i(Vsupgain)
let iout_op  = i(Vsupout)
let tstop    = 6*v(ramp)
save i(Vsupgain) i(Vsupout) v(ramp) i(Viref) i(Vsu)
tran 10n $&tstop 0 20n
let t2 = 2*v(ramp)[0]
let t6 = 6*v(ramp)[0]
let t2_us = t2*1e6
let t6_us = t6*1e6
echo "read_2_us = $&t2_us"
echo "read_6_us = $&t6_us"
meas tran iref_2  find i(Viref) at=$&t2
meas tran iref_6  find i(Viref) at=$&t6
meas tran isu_6   find i(Vsu) at=$&t6
meas tran igain_m find i(Vsupgain) at=$&t2
meas tran iout_m  find i(Vsupout) at=$&t2
setplot new
let index    = 0
let iref_op  = op1.iref_op
let igain_op = op1.igain_op
let iout_op  = op1.iout_op
let iref_2   = abs(tran1.iref_2)
let iref_6   = abs(tran1.iref_6)
let igain_2  = tran1.igain_m
let iout_2   = tran1.iout_m
let isu_6    = abs(tran1.isu_6)
set wr_singlescale
set wr_vecnames
wrdata startup.txt index iref_op iref_2 iref_6 igain_op igain_2 iout_op iout_2 isu_6
.endc
.end
