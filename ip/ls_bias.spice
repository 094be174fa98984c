* ----------------------------------------------------------------------------
* ls_bias.spice    wide-swing cascode bias and floating-source stacks
* ----------------------------------------------------------------------------
* Wide-swing bias after the Low-Voltage Op-Amp Design Report, Part 1: Biasing
* Circuit. Every branch is a scaled replica of the device it biases, so the
* gate voltages follow the gain and output stages over the corners.

.subckt ls_bias VDD VSS PBIAS ENABLE DISABLE VP1 VP2 VN2 VN1 VPF VNF

* ============================================================================
* Reference mirror
* ============================================================================
XMU1   VN1   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 5 uA
XMU2   VN2   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 5 uA
XMU3   VNF   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 5 uA
XMU4   VNF   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 5 uA

* ============================================================================
* NMOS sink and cascode gates
* ============================================================================
XN1C   VN1   VN2   n1    VSS  sg13_lv_nmos w=10u  l=0.5u        ; half of a gain-stage cascode
XN1    n1    VN1   VSS   VSS  sg13_lv_nmos w=10u  l=2u          ; quarter of a gain-stage sink

* A short diode in moderate inversion tracks the sink VDSsat over temperature
* better than a long one, and keeps sink and cascode 20 mV clear of VDSsat.
XN2    VN2   VN2   VSS   VSS  sg13_lv_nmos w=0.6u l=0.5u        ; sink VDS about 0.17 V at typical

* ============================================================================
* PMOS source and cascode gates
* ============================================================================
XN3    n3    VN1   VSS   VSS  sg13_lv_nmos w=10u  l=2u          ; quarter of a sink, 5 uA
XN3C   VP1   VN2   n3    VSS  sg13_lv_nmos w=10u  l=0.5u        ; half of a gain-stage cascode
XP1    p1    VP1   VDD   VDD  sg13_lv_pmos w=30u  l=1u   ng=3   ; quarter of the tail source
XP1C   VP1   VP2   p1    VDD  sg13_lv_pmos w=10u  l=0.5u        ; quarter of the tail cascode

XN4    n4    VN1   VSS   VSS  sg13_lv_nmos w=10u  l=2u          ; quarter of a sink, 5 uA
XN4C   VP2   VN2   n4    VSS  sg13_lv_nmos w=10u  l=0.5u        ; half of a gain-stage cascode
XP2    VP2   VP2   VDD   VDD  sg13_lv_pmos w=1u   l=0.5u        ; source VSD about 0.18 V at typical

* ============================================================================
* VPF stack
* ============================================================================
* Both diodes replicate the output branch at 5 uA, which sets the output
* PMOS to ten times that with no load. The VNF stack sets the output NMOS
* to six times its 10 uA in the same way.
XPF1   pf1   pf1   VDD   VDD  sg13_lv_pmos w=6.5u l=0.5u        ; output PMOS / 10
XPF2   VPF   VPF   pf1   pf1  sg13_lv_pmos w=10u  l=0.5u        ; floating PMOS, own n-well
XN5    VPF   VN1   VSS   VSS  sg13_lv_nmos w=10u  l=2u          ; quarter of a sink, 5 uA

* ============================================================================
* VNF stack
* ============================================================================
XNF2   VNF   VNF   nf1   VSS  sg13_lv_nmos w=20u  l=0.5u ng=2   ; floating NMOS x 2
XNF1   nf1   nf1   VSS   VSS  sg13_lv_nmos w=1.3u l=0.5u        ; one output NMOS finger, 10 uA

* ============================================================================
* Power-down switches
* ============================================================================
* Disabled, every gate line is pulled to the rail that turns its devices off.
* Enabled at fast_hot, each switch leaks at most 0.16% of the least branch
* current on its node (7.6 uA) and adds at most 0.54% to its capacitance.
XSWP1  VP1   ENABLE  VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u  ; 0.3 nA, 0.4 fF of 873 fF
XSWP2  VP2   ENABLE  VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u  ; 0.3 nA, 0.4 fF of 360 fF
XSWPF  VPF   ENABLE  VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u  ; 0.3 nA, 0.4 fF of 100 fF
XSWN1  VN1   DISABLE VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ; 8 nA, 0.4 fF of 1381 fF
XSWN2  VN2   DISABLE VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ; 10 nA, 0.4 fF of 127 fF
XSWNF  VNF   DISABLE VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ; 12 nA, 0.4 fF of 75 fF

.ends ls_bias
