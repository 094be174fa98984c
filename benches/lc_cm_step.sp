* lc_cm_step.sp    current channel common-mode step
* ----------------------------------------------------------------------------
* Both shunt ends move by 100 mV in 1 us at 16 us and return at 30 us, with
* the shunt voltage held at 10 mV. The step goes up from the low common mode
* and down from the high one, so the common mode stays within 0.5 to
* 1.15 V. measure.lc_cm_step reads the largest excursion of OUT_I, averaged
* over a sliding chopping period, from its value before the step.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param shunt_v = 10m
.param move    = {common_mode < 0.8 ? 0.1 : -0.1}

Vcm cm 0 pwl(0 {common_mode}  16u {common_mode}  17u {common_mode+move}
+            30u {common_mode+move}  31u {common_mode})
Vsn sn cm 0
Vsp sp cm {shunt_v}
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
save v(OUT_I) v(cm) v(xdut.xamp.chop) i(Viref)
tran 10n 44u

meas tran iref_a avg i(Viref) from=12u to=16u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let cm = v(cm)
let chop = v(xdut.xamp.chop)
set wr_singlescale
set wr_vecnames
wrdata lc_cm_step.txt out cm chop
.endc
.end
