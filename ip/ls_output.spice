* ----------------------------------------------------------------------------
* ls_output.spice    class-AB output stage and MIM compensation
* ----------------------------------------------------------------------------
* The floating source holds GP and GN apart so that the output devices carry
* ten (PMOS) and six (NMOS) times the bias-stack currents with no load.

.subckt ls_output VDD VSS ENABLE DISABLE VPF VNF GP GN CN OUT

* ============================================================================
* Right floating source
* ============================================================================
XFLOATP GN   VPF GP   GP   sg13_lv_pmos w=10u  l=0.5u        ; own n-well, 5 uA with no load
XFLOATN GP   VNF GN   VSS  sg13_lv_nmos w=10u  l=0.5u        ; 5 uA with no load

* ============================================================================
* Output devices
* ============================================================================
* The output PMOS runs at 0.8 uA per square at its largest current
* (slow_cold, 100 uA), denser than 0.3, to keep VSG at 0.42 V at fast_hot,
* where the PMOS source and cascode above GP need it.
XOUTP   OUT  GP  VDD  VDD  sg13_lv_pmos w=65u  l=0.5u ng=10  ; each finger a copy of XPF1 in ls_bias
XOUTN   OUT  GN  VSS  VSS  sg13_lv_nmos w=7.8u l=0.5u ng=6   ; each finger a copy of XNF1, VGS 0.39 V at fast_hot

* ============================================================================
* Compensation
* ============================================================================
* Every unit returns to CN, which sits on the NMOS sinks and follows VSS. A
* unit to CP would carry the supply onto OUT above the crossover, because CP
* sits a VSG below VP2 and follows VDD.
XCC1    OUT  CN  cap_cmim w=58u l=58u                        ; 5 pF
XCC2    OUT  CN  cap_cmim w=58u l=58u                        ; 10 pF in all, 79 deg at fast_hot, 2 V/us with 20 uA

* ============================================================================
* Power-down switches
* ============================================================================
* Disabled, both output devices are held off and OUT is left to the network.
* Enabled at fast_hot, each leaks under 0.2% of the 6 uA floating-source
* current and adds under 1% to its node's capacitance.
XSWGP   GP   ENABLE  VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u      ; 0.3 nA, 0.4 fF of 240 fF
XSWGN   GN   DISABLE VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u      ; 10 nA, 0.4 fF of 50 fF

.ends ls_output
