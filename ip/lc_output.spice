* ----------------------------------------------------------------------------
* lc_output.spice    class-AB output stage and MIM compensation
* ----------------------------------------------------------------------------
* The floating source holds GP and GN apart so that the output devices carry
* 18 (PMOS) and 9 (NMOS) times the bias-stack currents with no load.

.subckt lc_output VDD VSS VPF VNF GP GN CN OUT

* ============================================================================
* Right floating source
* ============================================================================
XFLOATP GN   VPF GP   GP   sg13_lv_pmos w=10u  l=0.5u        ; own n-well, 5 uA with no load
XFLOATN GP   VNF GN   VSS  sg13_lv_nmos w=5u   l=0.5u        ; 4 uA with no load

* ============================================================================
* Output devices
* ============================================================================
XOUTP   OUT  GP  VDD  VDD  sg13_lv_pmos w=45u  l=1u   ng=18  ; copy of XPF1, long for room above the fold sources
XOUTN   OUT  GN  VSS  VSS  sg13_lv_nmos w=18u  l=1u   ng=9   ; copy of XNF1, VGS for room above the sinks

* ============================================================================
* Compensation
* ============================================================================
* Every unit returns to CN, the source of the output-side NMOS cascode. On
* the sink side of CH2L a unit would reach the mirror's diode side in one
* phase and turn the compensation loop positive.
XCC1    OUT  CN  cap_cmim w=41u l=41u                        ; 2.5 pF
XCC2    OUT  CN  cap_cmim w=41u l=41u                        ; 5 pF in all, 3.1 MHz unity gain at slow_cold

.ends lc_output
