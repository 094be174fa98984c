* lc_over_range.sp    current channel recovery from an over-range input
* ----------------------------------------------------------------------------
* The shunt voltage sits at 10 mV, is driven to the over-range level at
* 10 us, held there for 100 us and returned to 10 mV at 110 us. The two
* levels of the specification, 50 and -10 mV, are two runs.
* measure.lc_over_range reads the time after the return at which OUT_I,
* averaged over a sliding chopping period, last leaves the band around its
* final value.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param rise = 10n

Vshunt shunt 0 pwl(0 10m  10u 10m  {10u+rise} {over}  110u {over}  {110u+rise} 10m)
Vsn sn 0 {common_mode}
Esp sp sn shunt 0 1
Vref vr 0 {vref}
Vband band 0 {settle_band}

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
save v(OUT_I) v(shunt) v(band) v(xdut.xamp.chop) i(Viref)
tran 10n 150u

meas tran iref_a avg i(Viref) from=100u to=108u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let shunt = v(shunt)
let chop = v(xdut.xamp.chop)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata lc_over_range.txt out shunt chop band
.endc
.end
