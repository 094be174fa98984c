* lc_iq.sp    current channel quiescent supply current while chopping
* ----------------------------------------------------------------------------
* Taken from a transient at 4 MHz, averaged over four whole chopping periods
* (8 us). The current that OUT_I sends into R4 returns through R3 to the
* SHUNT_N source, so i(Vsn) removes the network share, and Vload reads the
* load's.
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
Vload OUT_I load 0
Rl  load 0 {rload}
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
save i(Vdd) i(Vsn) i(Vload) i(Viref)
tran 2n 30u

meas tran iref_a avg i(Viref) from=22u to=30u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"
echo "read_from_us = 22"
echo "read_to_us = 30"

meas tran supply_a avg i(Vdd) from=22u to=30u
meas tran network_a avg i(Vsn) from=22u to=30u
meas tran load_a avg i(Vload) from=22u to=30u
let iq_ua = (-supply_a - network_a - load_a)*1e6
echo "iq_ua = $&iq_ua"
let load_ua = load_a*1e6
echo "load_ua = $&load_ua"
let network_ua = network_a*1e6
echo "network_ua = $&network_ua"
.endc
.end
