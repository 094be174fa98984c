* lc_psrr.sp    current channel VDD rejection, choppers held
* ----------------------------------------------------------------------------
* VDD carries a 1 V AC signal; the rejection is 1/|OUT_I| at ripple_freq, in
* each held phase at a shunt voltage of 10 mV, and the worse is the figure.
* ----------------------------------------------------------------------------
.include lc_held.spice

Vsn sn 0 {common_mode}
Vsp sp 0 {common_mode + 10m}
Vref vr 0 {vref}
Vdd VDD 0 dc {vdd} ac 1
.csparam read_hz = {ripple_freq}

* straight
Rsps sp SHUNT_Ps 1
Rsns sn SHUNT_Ns 1
Rvrs vr VREFs    1
Rls  OUTs 0 {rload}
Cls  OUTs 0 {cload}
Xamps VDD 0 INPs INNs OUTs lc_held crossed=0
Xnets SHUNT_Ps SHUNT_Ns VREFs OUTs INPs INNs 0 lc_network

* crossed
Rspx sp SHUNT_Px 1
Rsnx sn SHUNT_Nx 1
Rvrx vr VREFx    1
Rlx  OUTx 0 {rload}
Clx  OUTx 0 {cload}
Xampx VDD 0 INPx INNx OUTx lc_held crossed=1
Xnetx SHUNT_Px SHUNT_Nx VREFx OUTx INPx INNx 0 lc_network

* reference current, on a replica of XR1 in ls_reference
Eiref iref_copy 0 xamps.xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"

ac dec 20 100 1e7
* read at the condition's frequency; a bare 'frequency' here is the sweep itself
let read_hz = const.read_hz
meas ac at_hz find frequency at=$&read_hz
echo "read_at_hz = $&at_hz"
let rejection_s = -db(v(OUTs))
let rejection_x = -db(v(OUTx))
meas ac straight_db find rejection_s at=$&read_hz
meas ac crossed_db find rejection_x at=$&read_hz
let rejection_db = straight_db
if crossed_db < straight_db
  let rejection_db = crossed_db
end
echo "rejection_db = $&rejection_db"
.endc
.end
