* ----------------------------------------------------------------------------
* lc_held.spice    analog blocks of lc_amplifier with the choppers held
* ----------------------------------------------------------------------------
* The AC benches replace lc_driver, lc_watch and the clock logic by fixed
* phase lines: crossed = 0 holds every chopper straight, crossed = 1 holds
* it crossed. The ripple integrator is held and re-centred, as whenever
* chopping stops.

.subckt lc_held VDD VSS INP INN OUT crossed=0
Xref    VDD VSS VDD PBIAS enable disable ls_reference
Xbias   VDD VSS PBIAS VP1 VP2 VN2 VTAIL VPF VNF lc_bias
Xgain   VDD VSS INP INN FA FB S1 S1B X1 X1B S2 S2B X2 X2B VP1 VP2 VN2 VTAIL VPF VNF GP GN CN
+       lc_gain
Xout    VDD VSS VPF VNF GP GN CN OUT lc_output
Xripple VDD VSS PBIAS OUT FB FA S3 S3B X3 X3B RH RHB lc_ripple

* phase lines
Vs1  S1  VSS {vdd*(1 - crossed)}
Vs1b S1B VSS {vdd*crossed}
Vx1  X1  VSS {vdd*crossed}
Vx1b X1B VSS {vdd*(1 - crossed)}
Vs2  S2  VSS {vdd*(1 - crossed)}
Vs2b S2B VSS {vdd*crossed}
Vx2  X2  VSS {vdd*crossed}
Vx2b X2B VSS {vdd*(1 - crossed)}
Vs3  S3  VSS {vdd*(1 - crossed)}
Vs3b S3B VSS {vdd*crossed}
Vx3  X3  VSS {vdd*crossed}
Vx3b X3B VSS {vdd*(1 - crossed)}
Vrh  RH  VSS {vdd}
Vrhb RHB VSS 0
.ends lc_held
