* lc_loop.sp    current channel loop gain, choppers held
* ----------------------------------------------------------------------------
* The loop is broken between the amplifier output (ao) and the node that
* joins R4 and the load (no). For each held phase, copy v takes the series
* voltage injection and copy i the shunt current injection, at the output
* level out_level. measure.lc_loop combines them into
*   T = (Tv Ti - 1)/(Tv + Ti + 2),  Tv = -v(ao)/v(no),  Ti = i(Vinj)/(1 - i(Vinj))
* ----------------------------------------------------------------------------
.include lc_held.spice

.param shunt_v = {(out_level - vref)/25}

Vsn sn 0 {common_mode}
Vsp sp 0 {common_mode + shunt_v}
Vref vr 0 {vref}
Vdd VDD 0 {vdd}

* straight, voltage injection
Xnetsv sp sn vr nosv inpsv innsv 0 lc_network
Xampsv VDD 0 inpsv innsv aosv lc_held crossed=0
Vinjsv nosv aosv dc 0 ac 1
Rlsv nosv 0 {rload}
Clsv nosv 0 {cload}

* straight, current injection
Xnetsi sp sn vr nosi inpsi innsi 0 lc_network
Xampsi VDD 0 inpsi innsi aosi lc_held crossed=0
Vinjsi nosi aosi dc 0 ac 0
Iinjsi 0 nosi dc 0 ac 1
Rlsi nosi 0 {rload}
Clsi nosi 0 {cload}

* crossed, voltage injection
Xnetxv sp sn vr noxv inpxv innxv 0 lc_network
Xampxv VDD 0 inpxv innxv aoxv lc_held crossed=1
Vinjxv noxv aoxv dc 0 ac 1
Rlxv noxv 0 {rload}
Clxv noxv 0 {cload}

* crossed, current injection
Xnetxi sp sn vr noxi inpxi innxi 0 lc_network
Xampxi VDD 0 inpxi innxi aoxi lc_held crossed=1
Vinjxi noxi aoxi dc 0 ac 0
Iinjxi 0 noxi dc 0 ac 1
Rlxi noxi 0 {rload}
Clxi noxi 0 {cload}

* reference current, on a replica of XR1 in ls_reference
Eiref iref_copy 0 xampsv.xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"
let out_v = v(nosv)
echo "out_v = $&out_v"

ac dec 40 0.01 1e9
let tv_straight = -v(aosv)/v(nosv)
let ti_straight = i(Vinjsi)/(1 - i(Vinjsi))
let tv_crossed = -v(aoxv)/v(noxv)
let ti_crossed = i(Vinjxi)/(1 - i(Vinjxi))
set wr_singlescale
set wr_vecnames
wrdata lc_loop.txt tv_straight ti_straight tv_crossed ti_crossed
.endc
.end
