* lc_transfer.sp    current channel staircase transfer error
* ----------------------------------------------------------------------------
* The shunt voltage walks -1, 0, 5, 10, 15, 20 and 21 mV with SHUNT_N held at
* the common mode. Each level lasts 12 us, and measure.lc_transfer averages
* OUT_I over the last two whole chopping periods of each, and reads the
* open-loop gain with the choppers running from the averaged input
* difference of the first and last levels. The first level
* lasts 14 us, since it also covers the reset release at 1.1 us, the 4 us
* hold of the clock logic and the start of the ripple loop.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param lead  = 14u
.param dwell = 12u
.param rise  = 10n

* level k starts at lead + (k-1)*dwell
Vshunt shunt 0 pwl(
+ 0 -1m  {lead} -1m  {lead+rise} 0
+ {lead+1*dwell} 0    {lead+1*dwell+rise} 5m
+ {lead+2*dwell} 5m   {lead+2*dwell+rise} 10m
+ {lead+3*dwell} 10m  {lead+3*dwell+rise} 15m
+ {lead+4*dwell} 15m  {lead+4*dwell+rise} 20m
+ {lead+5*dwell} 20m  {lead+5*dwell+rise} 21m )
Vsn sn 0 {common_mode}
Esp sp sn shunt 0 1
Vref vr 0 {vref}
Verr errmax 0 {error_max}

* Kelvin feeds of 1 ohm, load, supply, clock and reset
Rsp sp  SHUNT_P 1
Rsn sn  SHUNT_N 1
Rvr vr  VREF    1
Vdd VDD 0 {vdd}
Rl  OUT_I 0 {rload}
Cl  OUT_I 0 {cload}
Vclk clock 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk clock CLK 50
Vrst reset 0 pwl(0 0 1.1u 0 1.101u {vdd})
Rrst reset RESET_N 50

Xdut VDD 0 SHUNT_P SHUNT_N VREF OUT_I CLK RESET_N lantern_current

* reference current, on a replica of XR1 in ls_reference
Eiref iref_copy 0 xdut.xamp.xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(OUT_I) v(shunt) v(vr) v(errmax) v(xdut.inp) v(xdut.inn) v(xdut.xamp.chop) i(Viref)
tran 10n 86u

meas tran iref_a avg i(Viref) from=78u to=86u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let expect = v(vr) + 25*v(shunt)
let chop = v(xdut.xamp.chop)
let vd = v(xdut.inp) - v(xdut.inn)
let errmax = v(errmax)
set wr_singlescale
set wr_vecnames
wrdata lc_transfer.txt out expect chop vd errmax
.endc
.end
