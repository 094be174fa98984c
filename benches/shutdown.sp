* shutdown.sp    supply current with EN at its highest legal low level
* ----------------------------------------------------------------------------
* Two copies, at SENSE_P = 0.5 and 1.1 V, start enabled with EN at VDD and
* take EN down to 0.3 VDD in one edge. The supply current is read from the
* transient 20 us after the edge, since an operating point can be false;
* the larger of the two is the figure. After the edge OUT decays through the
* load and pushes the floating CN below VSS through the compensation, so the
* lowest CN voltage of the 1.1 V copy is printed as well.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

.param fall_at = 1u
.param read    = 20u
.param span    = 1u
.param en_low  = {0.3*vdd}

.csparam fall_at = {fall_at}
.csparam read_at = {fall_at+read}
.csparam read_to = {fall_at+read+span}

Ven en_source 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at+edge} {en_low})

* copy at SENSE_P = 0.5 V
Vspl spl 0 0.5
Vsnl snl 0 0
Vrfl vrl 0 {vref}
Rspl spl       sense_pl {rsource}
Rsnl snl       sense_nl {rsource}
Rvrl vrl       vrefl    {rsource}
Renl en_source enl      {rsource}
Vddl vddl 0 {vdd}
Rll  outl 0 {rload}
Cll  outl 0 {cload}
Xdutl vddl 0 sense_pl sense_nl vrefl outl enl lantern_sense

* copy at SENSE_P = 1.1 V
Vsph sph 0 1.1
Vsnh snh 0 0
Vrfh vrh 0 {vref}
Rsph sph       sense_ph {rsource}
Rsnh snh       sense_nh {rsource}
Rvrh vrh       vrefh    {rsource}
Renh en_source enh      {rsource}
Vddh vddh 0 {vdd}
Rlh  outh 0 {rload}
Clh  outh 0 {cload}
Xduth vddh 0 sense_ph sense_nh vrefh outh enh lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdutl.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save i(Vddl) i(Vddh) i(Viref) v(outh) v(xduth.xamp.cn) v(enl)
let fall_at = const.fall_at
let read_at = const.read_at
let read_to = const.read_to
tran 10n $&read_to

* enabled before the edge
let on_at = 0.9*fall_at
meas tran iref_a  find i(Viref) at=$&on_at
meas tran ion_l_a find i(Vddl) at=$&on_at
meas tran ion_h_a find i(Vddh) at=$&on_at
let iref_ua = abs(iref_a)*1e6
let on_ua = 1e6*max(abs(ion_l_a), abs(ion_h_a))
let on_read_us = on_at*1e6
echo "iref_ua = $&iref_ua"
echo "on_ua = $&on_ua"
echo "on_read_us = $&on_read_us"

* off, 20 us after the edge
meas tran en_v    avg v(enl) from=$&read_at to=$&read_to
meas tran ioff_l_a avg i(Vddl) from=$&read_at to=$&read_to
meas tran ioff_h_a avg i(Vddh) from=$&read_at to=$&read_to
let end_at = read_to - 10n
meas tran iref_off_a find i(Viref) at=$&end_at
let shutdown_low_ua = abs(ioff_l_a)*1e6
let shutdown_high_ua = abs(ioff_h_a)*1e6
let shutdown_ua = max(shutdown_low_ua, shutdown_high_ua)
let iref_off_ua = abs(iref_off_a)*1e6
let read_from_us = read_at*1e6
let read_to_us = read_to*1e6
echo "en_v = $&en_v"
echo "shutdown_low_ua = $&shutdown_low_ua"
echo "shutdown_high_ua = $&shutdown_high_ua"
echo "shutdown_ua = $&shutdown_ua"
echo "iref_off_ua = $&iref_off_ua"
echo "read_from_us = $&read_from_us"
echo "read_to_us = $&read_to_us"

* CN after the edge, copy at 1.1 V
meas tran cn_min_v min v(xduth.xamp.cn) from=$&fall_at to=$&read_to
meas tran out_end_v find v(outh) at=$&end_at
echo "cn_min_v = $&cn_min_v"
echo "out_end_v = $&out_end_v"
.endc
.end
