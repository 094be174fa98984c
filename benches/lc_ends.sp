* lc_ends.sp    current channel transfer error at zero and full scale
* ----------------------------------------------------------------------------
* The mismatch samples read the shunt voltage at 0 and 20 mV at both common
* modes, since the error is affine in the shunt voltage and in the common
* mode: 0 mV at 0.5 V until 16 us, 20 mV at 0.5 V, 20 mV at 1.15 V from
* 32 us and 0 mV at 1.15 V from 48 us, every move in 10 ns, since a slower
* ramp of the common mode reads as two levels. A level of 16 us reads about 11 us
* after its 0.5 V step at OUT_I, which settles to a microvolt at the shunt
* only after about ten time constants of the loop. The first level also
* gives the ripple loop time to take up the sample's offsets.
* measure.lc_transfer averages OUT_I over the last two whole chopping
* periods of each level.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param rise = 10n

Vshunt shunt 0 pwl(0 0  16u 0  {16u+rise} 20m  48u 20m  {48u+rise} 0)
Vcm cm 0 pwl(0 0.5  32u 0.5  {32u+rise} 1.15)
Vsn sn cm 0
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
save v(OUT_I) v(shunt) v(vr) v(cm) v(errmax) v(xdut.xamp.chop) i(Viref)
tran 10n 64u

meas tran iref_a avg i(Viref) from=56u to=64u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let expect = v(vr) + 25*v(shunt)
let cm = v(cm)
let chop = v(xdut.xamp.chop)
let errmax = v(errmax)
set wr_singlescale
set wr_vecnames
wrdata lc_transfer.txt out expect cm chop errmax
.endc
.end
