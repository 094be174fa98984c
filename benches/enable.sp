* enable.sp    OUT settling after EN rises from the off state
* ----------------------------------------------------------------------------
* EN sits at 0.3 VDD, the highest legal low level, so the operating point is
* the off state, and rises in one edge to 0.7 VDD, the lowest legal high
* level. measure.enable times OUT from EN's edge until it stays within 1 mV
* of its end value, and holds that end value to the ideal output.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

.param lead   = 2u
.param window = 14u
.param en_low  = {0.3*vdd}
.param en_high = {0.7*vdd}

Ven en_source 0 pwl(0 {en_low} {lead} {en_low} {lead+edge} {en_high})
Vsp sp 0 {sense}
Vsn sn 0 0
Vref vr 0 {vref}
.csparam edge_at = {lead}
.csparam stop    = {lead+window}
.csparam ideal_v = {vref + sense/2}

* sources and load
Rsp sp        SENSE_P {rsource}
Rsn sn        SENSE_N {rsource}
Rvr vr        VREF    {rsource}
Ren en_source EN      {rsource}
Vdd VDD       0       {vdd}
Rl  OUT       0       {rload}
Cl  OUT       0       {cload}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdut.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(OUT) v(EN) i(Viref)
let stop = const.stop
tran 2n $&stop

* off before the edge, alive at the end
let edge_at = const.edge_at
meas tran iref_off_a find i(Viref) at=$&edge_at
let end_at = stop - 10n
meas tran iref_a     find i(Viref) at=$&end_at
let iref_off_ua = abs(iref_off_a)*1e6
let iref_ua = abs(iref_a)*1e6
echo "iref_off_ua = $&iref_off_ua"
let iref_read_us = end_at*1e6
echo "iref_ua = $&iref_ua"
echo "iref_read_us = $&iref_read_us"

let out = v(OUT)
let en = v(EN)
let edge = 0*out + const.edge_at
let ideal = 0*out + const.ideal_v
set wr_singlescale
set wr_vecnames
wrdata enable.txt out en edge ideal
.endc
.end
