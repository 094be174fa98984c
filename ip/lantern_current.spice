* ----------------------------------------------------------------------------
* lantern_current.spice    shunt current-sense channel, top level
* ----------------------------------------------------------------------------

.subckt lantern_current VDD VSS SHUNT_P SHUNT_N VREF OUT_I CLK RESET_N
Xamp VDD VSS INP INN OUT_I CLK RESET_N lc_amplifier
Xnet SHUNT_P SHUNT_N VREF OUT_I INP INN VSS lc_network
.ends lantern_current
