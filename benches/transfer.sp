* transfer.sp    staircase transfer error, three ground offsets
* ----------------------------------------------------------------------------
* SENSE_P steps from sense_low to sense_high in seven levels, first with the
* remote ground at 0 V, then at +50 mV and at -50 mV with SENSE_P shifted by
* the same amount, so the sensed voltage walks the whole range three times.
* OUT is read at the end of each 2.5 us level by measure.transfer. The
* first microsecond, at the second level, only lets the loop settle in.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

.param lead  = 1u
.param dwell = 2.5u
.param rise  = {edge}
.param span  = {sense_high - sense_low}
.param s0 = {sense_low}
.param s1 = {sense_low + span/6}
.param s2 = {sense_low + 2*span/6}
.param s3 = {sense_low + 3*span/6}
.param s4 = {sense_low + 4*span/6}
.param s5 = {sense_low + 5*span/6}
.param s6 = {sense_high}
.param gp = 0.05
.param gn = -0.05

* level k starts at lead + k*dwell; each edge takes one rise time
Vsp sp 0 pwl(
+ 0 {s1}  {lead} {s1}  {lead+rise} {s0}
+ {lead+1*dwell} {s0}  {lead+1*dwell+rise} {s1}
+ {lead+2*dwell} {s1}  {lead+2*dwell+rise} {s2}
+ {lead+3*dwell} {s2}  {lead+3*dwell+rise} {s3}
+ {lead+4*dwell} {s3}  {lead+4*dwell+rise} {s4}
+ {lead+5*dwell} {s4}  {lead+5*dwell+rise} {s5}
+ {lead+6*dwell} {s5}  {lead+6*dwell+rise} {s6}
+ {lead+7*dwell} {s6}  {lead+7*dwell+rise} {s6+gp}
+ {lead+8*dwell} {s6+gp}  {lead+8*dwell+rise} {s5+gp}
+ {lead+9*dwell} {s5+gp}  {lead+9*dwell+rise} {s4+gp}
+ {lead+10*dwell} {s4+gp}  {lead+10*dwell+rise} {s3+gp}
+ {lead+11*dwell} {s3+gp}  {lead+11*dwell+rise} {s2+gp}
+ {lead+12*dwell} {s2+gp}  {lead+12*dwell+rise} {s1+gp}
+ {lead+13*dwell} {s1+gp}  {lead+13*dwell+rise} {s0+gp}
+ {lead+14*dwell} {s0+gp}  {lead+14*dwell+rise} {s0+gn}
+ {lead+15*dwell} {s0+gn}  {lead+15*dwell+rise} {s1+gn}
+ {lead+16*dwell} {s1+gn}  {lead+16*dwell+rise} {s2+gn}
+ {lead+17*dwell} {s2+gn}  {lead+17*dwell+rise} {s3+gn}
+ {lead+18*dwell} {s3+gn}  {lead+18*dwell+rise} {s4+gn}
+ {lead+19*dwell} {s4+gn}  {lead+19*dwell+rise} {s5+gn}
+ {lead+20*dwell} {s5+gn}  {lead+20*dwell+rise} {s6+gn} )
Vsn sn 0 pwl(
+ 0 0  {lead+7*dwell} 0  {lead+7*dwell+rise} {gp}
+ {lead+14*dwell} {gp}  {lead+14*dwell+rise} {gn} )
Vref vr 0 {vref}
Verr errmax 0 {error_max}

* sources and load
Rsp sp   SENSE_P {rsource}
Rsn sn   SENSE_N {rsource}
Rvr vr   VREF    {rsource}
Vdd VDD  0       {vdd}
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
save v(OUT) v(sp) v(sn) v(vr) v(errmax) v(xdut.inp) v(xdut.inn) i(Viref)
tran 5n 53.5u

* bias and input offset at mid-scale, end of the fourth level
meas tran iref_a find i(Viref) at=3u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"
let difference = (v(xdut.inp) - v(xdut.inn))*1e6
meas tran offset_uv find difference at=10.95u
echo "offset_at_us = 10.95"

let out = v(OUT)
let sp = v(sp)
let sn = v(sn)
let vref = v(vr)
let errmax = v(errmax)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt out sp sn vref errmax
.endc
.end
