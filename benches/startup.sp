* startup.sp    bias start-up on a supply ramp
* ----------------------------------------------------------------------------
* The operating point is solved at full supply first; the transient then
* ramps VDD from 0 V over ramp_time. measure.startup compares the reference
* current and the IP's quiescent current at 2 ramp_time with the operating
* point, and checks the reference and the start-up device at 6 ramp_time,
* so a dead, stuck or still-injecting start-up fails.
* The extracted ls_amplifier is one flat block, so its stages cannot be
* given supply branches of their own. The quiescent current is the IP's
* VDD current less what OUT sends into the load (Vout) and into the network
* (R4 returns it through R3 to the SENSE_N source, so i(Vsn) carries it).
* The currents of ls_reference are read on replicas, since an extracted
* netlist renumbers its devices: unity VCVS copy the labelled nodes onto a
* kit rppd of the geometry of XR1 and an NMOS of the geometry of XMSU3, and
* a 0 V source in series reads each copy's current.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

Vdd   vdd 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
Vramp ramp 0 {ramp_time}

* sources and load; Vsup reads the IP's own VDD current
Vsup vdd      vdd_ip  0
Ren  vdd      EN      {rsource}
Vsp  sp 0 0.8
Vsn  sn 0 0
Vrf  vr 0 {vref}
Rsp  sp       SENSE_P {rsource}
Rsn  sn       SENSE_N {rsource}
Rvr  vr       VREF    {rsource}
Vout OUT      load    0
Rl   load     0       {rload}
Cl   load     0       {cload}

Xdut vdd_ip 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

* replica of XR1, the reference current
Eiref iref_copy 0 xdut.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

* replica of XMSU3, the start-up injection (junctions as drawn)
Esud  su_d 0 xdut.xamp.pbias 0 1
Esug  su_g 0 xdut.xamp.xref_startup 0 1
Esus  su_s 0 xdut.xamp.xref_nbias 0 1
Vsu   su_d su_dm 0
Xsu   su_dm su_g su_s 0 sg13_lv_nmos w=1u l=1u ad=0.34p pd=2.68u as=0.34p ps=2.68u

.control
set num_threads=1
op
let iref_op = abs(i(Viref))
let iq_op   = i(Vsup) - i(Vout) - i(Vsn)
let tstop   = 6*v(ramp)
save i(Vsup) i(Vout) i(Vsn) v(ramp) i(Viref) i(Vsu)
tran 10n $&tstop 0 20n
let t2 = 2*v(ramp)[0]
let t6 = 6*v(ramp)[0]
let t2_us = t2*1e6
let t6_us = t6*1e6
echo "read_2_us = $&t2_us"
echo "read_6_us = $&t6_us"
let iq = i(Vsup) - i(Vout) - i(Vsn)
meas tran iref_2 find i(Viref) at=$&t2
meas tran iref_6 find i(Viref) at=$&t6
meas tran isu_6  find i(Vsu) at=$&t6
meas tran iq_m   find iq at=$&t2
setplot new
let index   = 0
let iref_op = op1.iref_op
let iq_op   = op1.iq_op
let iref_2  = abs(tran1.iref_2)
let iref_6  = abs(tran1.iref_6)
let iq_2    = tran1.iq_m
let isu_6   = abs(tran1.isu_6)
set wr_singlescale
set wr_vecnames
wrdata startup.txt index iref_op iref_2 iref_6 iq_op iq_2 isu_6
.endc
.end
