* lc_aol.sp    current channel open-loop gain, choppers held
* ----------------------------------------------------------------------------
* Two copies close the difference loop with every chopper held, one
* straight and one crossed, at the output level out_level. The AC signal
* rides on SHUNT_N, so OUT_I/(INP - INN) is the differential gain alone.
* The straight copy also splits it at GN into the first stage, GN/(INP - INN),
* and the output stage, OUT_I/GN.
* ----------------------------------------------------------------------------
.include lc_held.spice

.param shunt_v = {(out_level - vref)/25}

Vsn sn 0 dc {common_mode} ac 1
Vsp sp 0 {common_mode + shunt_v}
Vref vr 0 {vref}
Vdd VDD 0 {vdd}

* copy s: straight
Rsps sp SHUNT_Ps 1
Rsns sn SHUNT_Ns 1
Rvrs vr VREFs    1
Rls  OUTs 0 {rload}
Cls  OUTs 0 {cload}
Xamps VDD 0 INPs INNs OUTs lc_held crossed=0
Xnets SHUNT_Ps SHUNT_Ns VREFs OUTs INPs INNs 0 lc_network

* copy x: crossed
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
let out_straight_v = v(OUTs)
let out_crossed_v = v(OUTx)
echo "out_straight_v = $&out_straight_v"
echo "out_crossed_v = $&out_crossed_v"

ac dec 20 0.1 1e9
let gain_s = db(v(OUTs)/(v(INPs) - v(INNs)))
let gain_x = db(v(OUTx)/(v(INPx) - v(INNx)))
* DC gain read at 1 Hz, below the dominant pole
meas ac aol_straight_db find gain_s at=1
meas ac aol_crossed_db find gain_x at=1
meas ac ugf_straight_hz when gain_s=0
meas ac ugf_crossed_hz when gain_x=0
* the worse phase is the figure
let aol_db = aol_straight_db
if aol_crossed_db < aol_straight_db
  let aol_db = aol_crossed_db
end
echo "aol_db = $&aol_db"
let ugf_mhz = ugf_straight_hz/1e6
if ugf_crossed_hz < ugf_straight_hz
  let ugf_mhz = ugf_crossed_hz/1e6
end
echo "ugf_mhz = $&ugf_mhz"

* gain split of the straight copy
let first_s = db(v(xamps.gn)/(v(INPs) - v(INNs)))
let output_s = db(v(OUTs)/v(xamps.gn))
meas ac first_stage_db find first_s at=1
meas ac output_stage_db find output_s at=1
echo "read_at_hz = 1"
.endc
.end
