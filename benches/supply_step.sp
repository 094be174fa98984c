* supply_step.sp    output disturbance from a supply step
* ----------------------------------------------------------------------------
* The 4 us dwell is about nine recovery times at slow_cold, so OUT is read
* settled at its end. measure.supply_step reads both edges.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* ---- supply step
.param before = 1u
.param dwell  = 4u
.param rise   = {edge}
.param low    = {vdd-supply_step}

Vdd VDD 0 dc {vdd} pwl(
+ 0                   {vdd}   {before}            {vdd}
+ {before+rise}       {low}   {before+dwell}      {low}
+ {before+dwell+rise} {vdd} )
.csparam stop = {before+2*dwell}

* sources and load
Vsp sp 0 {sense}
Vsn sn 0 0
Vref vr 0 {vref}
Rsp sp   SENSE_P {rsource}
Rsn sn   SENSE_N {rsource}
Rvr vr   VREF    {rsource}
Rl  OUT  0       {rload}
Cl  OUT  0       {cload}
Ren VDD  EN      {rsource}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdut.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"
save v(OUT) v(VDD)
* OUT peaks at the end of the 10 ns edge, which 2 ns steps read up to 0.7 mV low
let stop = const.stop
tran 1n $&stop
let out = v(OUT)
let vdd = v(VDD)
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt out vdd
.endc
.end
