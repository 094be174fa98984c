* ----------------------------------------------------------------------------
* ls_amplifier.spice    reference, bias, gain and output stage wiring
* ----------------------------------------------------------------------------

.subckt ls_amplifier VDD VSS INP INN OUT
Xref  VDD VSS PBIAS ls_reference
Xbias VDD VSS PBIAS VP1 VP2 VN2 VN1 VPF VNF ls_bias
Xgain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN ls_gain
Xout  VDD VSS VPF VNF GP GN CN OUT ls_output
.ends ls_amplifier
