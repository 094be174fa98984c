* lc_startup.sp    current channel start-up on a 10 us supply ramp
* ----------------------------------------------------------------------------
* The supply ramps over ramp_time with CLK running at the ramping supply's
* level. RESET_N is released 2 us after the ramp, or with reset_tied = 1 it
* is tied to VDD. The two cases are two runs, since ngspice holds one Icarus
* co-simulation a process. measure.lc_startup reads the time from the start
* of the ramp after which the reference current stays within 1 % of its
* final value and OUT_I, averaged over a sliding chopping period, stays
* within the band of its own.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

Vramp VDD 0 pwl(0 0 {ramp_time} {vdd})
Vband band 0 {settle_band}
Vclku clocku 0 pulse(0 1 0 1n 1n 124n 250n)
Bclk clock 0 V = v(VDD)*v(clocku)
Vrel released 0 pwl(0 0 {ramp_time+2u} 0 {ramp_time+2u+10n} {vdd})
Brst reset 0 V = {reset_tied} > 0.5 ? v(VDD) : v(released)
Vsn sn 0 {common_mode}
Vsp sp sn 10m
Vref vr 0 {vref}

* Kelvin feeds of 1 ohm, load, clock and reset
Rsp sp  SHUNT_P 1
Rsn sn  SHUNT_N 1
Rvr vr  VREF    1
Rl  OUT_I 0 {rload}
Cl  OUT_I 0 {cload}
Rclk clock CLK 50
Rrst reset RESET_N 50

Xdut VDD 0 SHUNT_P SHUNT_N VREF OUT_I CLK RESET_N lantern_current

* reference current, on a replica of XR1 in ls_reference
Eiref iref_copy 0 xdut.xamp.xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
save v(OUT_I) v(band) v(xdut.xamp.chop) i(Viref)
tran 10n 60u

meas tran iref_a avg i(Viref) from=52u to=60u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let ref = abs(i(Viref))
let chop = v(xdut.xamp.chop)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata lc_startup.txt out ref chop band
.endc
.end
