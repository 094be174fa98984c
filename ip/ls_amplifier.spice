* ----------------------------------------------------------------------------
* ls_amplifier.spice    reference, bias, gain and output stage wiring
* ----------------------------------------------------------------------------

.subckt ls_amplifier VDD VSS INP INN OUT EN
Xref  VDD VSS EN PBIAS ENABLE DISABLE ls_reference
Xbias VDD VSS PBIAS ENABLE DISABLE VP1 VP2 VN2 VN1 VPF VNF ls_bias
Xgain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN ls_gain
Xout  VDD VSS ENABLE DISABLE VPF VNF GP GN CN OUT ls_output
.ends ls_amplifier
