* lc_ripple.sp    current channel chopping ripple at OUT_I
* ----------------------------------------------------------------------------
* The shunt voltage is held at 10 mV. measure.lc_ripple reads OUT_I's peak to
* peak over the last two whole chopping periods, the switching spikes
* included, and its mean over them.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

Vsn sn 0 {common_mode}
Vsp sp sn 10m
Vref vr 0 {vref}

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
save v(OUT_I) v(xdut.xamp.chop) i(Viref)
tran 10n 30u

meas tran iref_a avg i(Viref) from=22u to=30u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let chop = v(xdut.xamp.chop)
set wr_singlescale
set wr_vecnames
wrdata lc_ripple.txt out chop
.endc
.end
