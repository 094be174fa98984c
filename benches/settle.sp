* settle.sp    0.25 V output steps, both directions, two ranges
* ----------------------------------------------------------------------------
* SENSE_P steps by twice out_step: up and down from 0.5 V, then up and down
* from 0.6 V, which reaches the top 0.1 V of the output range. The 0.5 to
* 0.6 V move between the two pairs is a small edge that is timed as well.
* measure.settle times every edge against settle_band.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* ---- step: model/fit.py runs these lines, up to the end mark, on the model too
.param dwell = 3u
.param rise  = {edge}
.param low1  = 0.5
.param low2  = 0.6
.param jump  = {2*out_step}

Vsp sp 0 pwl(
+ 0                  {low1}       {0.5u}             {low1}
+ {0.5u+rise}        {low1+jump}  {0.5u+dwell}       {low1+jump}
+ {0.5u+dwell+rise}  {low1}       {0.5u+2*dwell}     {low1}
+ {0.5u+2*dwell+rise} {low2}      {0.5u+3*dwell}     {low2}
+ {0.5u+3*dwell+rise} {low2+jump} {0.5u+4*dwell}     {low2+jump}
+ {0.5u+4*dwell+rise} {low2} )
Vsn sn 0 0
Vref vr 0 {vref}
Vband band 0 {settle_band}

* sources and load
Rsp sp   SENSE_P {rsource}
Rsn sn   SENSE_N {rsource}
Rvr vr   VREF    {rsource}
Vdd VDD  0       {vdd}
Rl  OUT  0       {rload}
Cl  OUT  0       {cload}
Ren VDD  EN      {rsource}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense
* ---- end of step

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
save v(OUT) v(sp) v(band)
tran 2n 15.5u
let out = v(OUT)
let stim = v(sp)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata settle.txt out stim band
.endc
.end
