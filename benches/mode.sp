* mode.sp    mode changes: short EN pulses low, EN rising during a ramp
* ----------------------------------------------------------------------------
* Copies s and l run with EN at 0.7 VDD, which drops to 0.3 VDD for 100 ns in
* copy s and for 1 us in copy l and comes back. The EN buffer filters the
* short pulse, while the long one turns the IP off and restarts it. Copy r
* ramps its supply from 0 V over 10 us with EN low, and EN rises to 0.7 of
* the rising supply halfway up the ramp. measure.mode times OUT in each copy
* from EN's last rise until it stays within 1 mV of its end value, and holds
* that end value to the ideal output.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

.param pulse_at    = 2u
.param short_pulse = 100n
.param long_pulse  = 1u
.param ramp        = 10u
.param rise_at     = 5u
.param window      = 15u
.param en_low      = {0.3*vdd}
.param en_high     = {0.7*vdd}

.csparam edge_s  = {pulse_at+short_pulse}
.csparam edge_l  = {pulse_at+long_pulse}
.csparam edge_r  = {rise_at}
.csparam stop    = {rise_at+window}
.csparam ideal_v = {vref + sense/2}

Vsp sp 0 {sense}
Vsn sn 0 0
Vref vr 0 {vref}

* copy s, 100 ns low pulse on EN
Vens en_source_s 0 pwl(0 {en_high} {pulse_at} {en_high} {pulse_at+edge} {en_low}
+ {pulse_at+short_pulse} {en_low} {pulse_at+short_pulse+edge} {en_high})
Rsps sp          sense_ps {rsource}
Rsns sn          sense_ns {rsource}
Rvrs vr          vrefs    {rsource}
Rens en_source_s ens      {rsource}
Vdds vdds        0        {vdd}
Rls  outs        0        {rload}
Cls  outs        0        {cload}
Xduts vdds 0 sense_ps sense_ns vrefs outs ens lantern_sense

* copy l, 1 us low pulse on EN
Venl en_source_l 0 pwl(0 {en_high} {pulse_at} {en_high} {pulse_at+edge} {en_low}
+ {pulse_at+long_pulse} {en_low} {pulse_at+long_pulse+edge} {en_high})
Rspl sp          sense_pl {rsource}
Rsnl sn          sense_nl {rsource}
Rvrl vr          vrefl    {rsource}
Renl en_source_l enl      {rsource}
Vddl vddl        0        {vdd}
Rll  outl        0        {rload}
Cll  outl        0        {cload}
Xdutl vddl 0 sense_pl sense_nl vrefl outl enl lantern_sense

* copy r, EN rising at 0.7 of the supply halfway up its ramp
Vddr vddr 0 pwl(0 0 {ramp} {vdd})
Benr en_source_r 0 v = 0.7*v(vddr)*min(max((time - {rise_at})/{edge}, 0), 1)
Rspr sp          sense_pr {rsource}
Rsnr sn          sense_nr {rsource}
Rvrr vr          vrefr    {rsource}
Renr en_source_r enr      {rsource}
Rlr  outr        0        {rload}
Clr  outr        0        {cload}
Xdutr vddr 0 sense_pr sense_nr vrefr outr enr lantern_sense

* reference current of copy l before its pulse, read on a replica of XR1 in
* ls_reference: a unity VCVS copies the labelled degeneration node onto a
* kit rppd of the same geometry, since an extracted netlist renumbers the
* devices
Eiref iref_copy 0 xdutl.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(outs) v(ens) v(outl) v(enl) v(outr) v(enr) i(Viref)
let stop = const.stop
tran 2n $&stop
meas tran iref_a find i(Viref) at=1.9u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"
echo "iref_read_us = 1.9"

let out_short_pulse = v(outs)
let en_short_pulse = v(ens)
let edge_short_pulse = 0*out_short_pulse + const.edge_s
let out_long_pulse = v(outl)
let en_long_pulse = v(enl)
let edge_long_pulse = 0*out_long_pulse + const.edge_l
let out_ramp = v(outr)
let en_ramp = v(enr)
let edge_ramp = 0*out_ramp + const.edge_r
let ideal = 0*out_ramp + const.ideal_v
set wr_singlescale
set wr_vecnames
wrdata mode.txt out_short_pulse en_short_pulse edge_short_pulse out_long_pulse en_long_pulse edge_long_pulse out_ramp en_ramp edge_ramp ideal
.endc
.end
