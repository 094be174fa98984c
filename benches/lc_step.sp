* lc_step.sp    current channel settling after a 20 mV shunt step
* ----------------------------------------------------------------------------
* The shunt voltage rises from 0 to 20 mV in 10 ns at 14 us and falls back at
* 36 us. measure.lc_step averages OUT_I over a sliding chopping period and
* reads the time after each edge at which that average last leaves its
* band around the level's final value, taken over the last two whole
* periods before the next edge or the end.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param rise = 10n

Vshunt shunt 0 pwl(0 0  14u 0  {14u+rise} {out_step}  36u {out_step}  {36u+rise} 0)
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
tran 10n 58u

meas tran iref_a avg i(Viref) from=10u to=14u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let shunt = v(shunt)
let chop = v(xdut.xamp.chop)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata lc_step.txt out shunt chop band
.endc
.end
