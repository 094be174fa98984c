* lc_clock_stop.sp    current channel with CLK stopped in either phase
* ----------------------------------------------------------------------------
* CLK stops at stop_time and stays at stop_level. With the reset released at
* 1.1 us, CHOP is low (straight) from 19.5 to 20.5 us and high (crossed)
* from 20.5 to 21.5 us, and CLK is high for the first half of every 250 ns,
* so stop_phase and stop_level pick a stop in the middle of a CLK half
* period inside the chosen chopping phase, where the held level equals the
* running one. The four cases are four runs, since ngspice holds one Icarus
* co-simulation a process. measure.lc_clock_stop checks the phase and level
* at the stop, and reads the time until every chopper is straight and the
* ripple integrator held, the error referred to the shunt over the last
* 2 us, and OUT_I's peak-to-peak over the same 2 us.
* ----------------------------------------------------------------------------
.include ../ip/lc_amplifier.spice
.include ../ip/lantern_current.spice

.param stop_time = {20.0625u + stop_phase*1u + (1 - stop_level)*0.125u}

Vsn sn 0 {common_mode}
Vsp sp sn 10m
Vref vr 0 {vref}
Vstop stop 0 {stop_time}
Vlevel level 0 {stop_level}
Vphase phase 0 {stop_phase}

* Kelvin feeds of 1 ohm, load, supply, clock and reset
Rsp sp  SHUNT_P 1
Rsn sn  SHUNT_N 1
Rvr vr  VREF    1
Vdd VDD 0 {vdd}
Rl  OUT_I 0 {rload}
Cl  OUT_I 0 {cload}
Vclku clocku 0 pulse(0 1 0 1n 1n 124n 250n)
Bclk clock 0 V = {vdd} * (time < {stop_time} ? v(clocku) : {stop_level})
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
save v(OUT_I) v(sp) v(sn) v(vr) v(stop) v(level) v(phase) v(CLK) v(VDD) i(Viref)
+ v(xdut.xamp.chop) v(xdut.xamp.s1) v(xdut.xamp.x1) v(xdut.xamp.s2) v(xdut.xamp.x2)
+ v(xdut.xamp.s3) v(xdut.xamp.x3) v(xdut.xamp.rh)
tran 10n 26u

meas tran iref_a avg i(Viref) from=16u to=20u
let iref_ua = abs(iref_a)*1e6
echo "iref_ua = $&iref_ua"

let out = v(OUT_I)
let expect = v(vr) + 25*(v(sp) - v(sn))
let stop = v(stop)
let level = v(level)
let phase = v(phase)
let clk = v(CLK)
let vdd = v(VDD)
let chop = v(xdut.xamp.chop)
let s1 = v(xdut.xamp.s1)
let x1 = v(xdut.xamp.x1)
let s2 = v(xdut.xamp.s2)
let x2 = v(xdut.xamp.x2)
let s3 = v(xdut.xamp.s3)
let x3 = v(xdut.xamp.x3)
let rh = v(xdut.xamp.rh)
set wr_singlescale
set wr_vecnames
wrdata lc_clock_stop.txt out expect stop level phase clk vdd chop s1 x1 s2 x2 s3 x3 rh
.endc
.end
