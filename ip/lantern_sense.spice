* ----------------------------------------------------------------------------
* lantern_sense.spice    remote-sense difference amplifier, top level
* ----------------------------------------------------------------------------

.subckt lantern_sense VDD VSS SENSE_P SENSE_N VREF OUT EN
Xamp VDD VSS INP INN OUT EN ls_amplifier
Xnet SENSE_P SENSE_N VREF OUT INP INN VSS ls_network
.ends lantern_sense
