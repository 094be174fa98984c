* ----------------------------------------------------------------------------
* lc_amplifier.spice    chopped amplifier, ripple loop and clock logic
* ----------------------------------------------------------------------------
* lc_clock runs in Icarus through d_cosim, built by make logic into
* build/logic/lc_clock.vvp. Its bridges follow the corner's supply: the input
* thresholds meet at half of VDD, because a gap between them lets a slow
* edge pass through UNKNOWN, which Verilog counts as a second rising edge.

.subckt lc_amplifier VDD VSS INP INN OUT CLK RESET_N

* ============================================================================
* Analog blocks
* ============================================================================
Xref    VDD VSS VDD PBIAS enable disable ls_reference
Xbias   VDD VSS PBIAS VP1 VP2 VN2 VTAIL VPF VNF lc_bias
Xgain   VDD VSS INP INN FA FB S1 S1B X1 X1B S2 S2B X2 X2B VP1 VP2 VN2 VTAIL VPF VNF GP GN CN
+       lc_gain
Xout    VDD VSS VPF VNF GP GN CN OUT lc_output

* The correction enters the fold node opposite its own port name, which
* makes the ripple loop negative in lc_gain's straight state.
Xripple VDD VSS PBIAS OUT FB FA S3 S3B X3 X3B RH RHB lc_ripple

Xdriver VDD VSS PBIAS CHOP RUN HOLD S1 S1B X1 X1B S2 S2B X2 X2B S3 S3B X3 X3B RH RHB
+       lc_driver
Xwatch  VDD VSS PBIAS CLK RESET_N HOLD RESETQ lc_watch

* ============================================================================
* Clock logic
* ============================================================================
Abridge_in  [CLK RESETQ] [clock_d reset_d] lc_to_logic
Alogic      [clock_d reset_d] [chop_d run_d] lc_logic
Abridge_out [chop_d run_d] [CHOP RUN] lc_from_logic
.model lc_to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lc_logic      d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/lc_clock.vvp"])
.model lc_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends lc_amplifier
