* ----------------------------------------------------------------------------
* lc_bias.spice    bias for the NMOS-input folded cascode
* ----------------------------------------------------------------------------
* Every branch is a scaled replica of the device it biases, so the gate
* voltages follow the gain and output stages over the corners. No resistor
* sets a cascode gate, because a PTAT current times a resistor grows at
* fast_hot while every VGS falls.

.subckt lc_bias VDD VSS PBIAS VP1 VP2 VN2 VTAIL VPF VNF

* ============================================================================
* Reference mirror
* ============================================================================
XMU1   VTAIL PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 4.7 uA
XMU2   VN2   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 4.7 uA
XMU3   VNF   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 4.7 uA
XMU4   VNF   PBIAS VDD   VDD  sg13_lv_pmos w=4u   l=2u          ; reference unit, 4.7 uA

* ============================================================================
* Tail gate and NMOS sinks
* ============================================================================
XNT    VTAIL VTAIL VSS   VSS  sg13_lv_nmos w=16u  l=4u   ng=2   ; two tail fingers, tail runs at 4.5x
XN1    n1    VTAIL VSS   VSS  sg13_lv_nmos w=16u  l=4u   ng=2   ; copy of XNT
XN1C   VP1   VN2   n1    VSS  sg13_lv_nmos w=20u  l=2u   ng=2   ; holds XN1 near the tail VDS
XN2    n2    VTAIL VSS   VSS  sg13_lv_nmos w=16u  l=4u   ng=2   ; copy of XNT
XN2C   VP2   VN2   n2    VSS  sg13_lv_nmos w=20u  l=2u   ng=2   ; copy of XN1C
XN5    VPF   VTAIL VSS   VSS  sg13_lv_nmos w=16u  l=4u   ng=2   ; copy of XNT, no room for a cascode

* ============================================================================
* Fold source gate
* ============================================================================
XP1    p1    VP1   VDD   VDD  sg13_lv_pmos w=80u  l=4u   ng=16  ; fold source / 4.5
XP1C   VP1   VP2   p1    VDD  sg13_lv_pmos w=150u l=5u   ng=15  ; half of a PMOS cascode, sets XP1 VSD

* ============================================================================
* PMOS cascode gate
* ============================================================================
* The drop from VDD to p2 is the fold-source VSD plus the CH2 drop. The
* NMOS diode falls with temperature and the triode PMOS rises, so the sum
* keeps both the fold sources and, at 1.11 V input, the pair saturated.
XP2T   VDD   VDD   p2a   VSS  sg13_lv_nmos w=960u l=2u   ng=16  ; weak inversion, body at VSS
XP2R   p2    VP2   p2a   VDD  sg13_lv_pmos w=1.5u l=0.4u        ; triode
XP2    VP2   VP2   p2    VDD  sg13_lv_pmos w=150u l=5u   ng=15  ; half of a PMOS cascode

* ============================================================================
* NMOS cascode gate
* ============================================================================
XN3    VN2   VN2   VSS   VSS  sg13_lv_nmos w=1u   l=1u          ; bias cascodes only, 0.42 V at typical

* ============================================================================
* VPF stack
* ============================================================================
* Both diodes replicate the output branch at one unit, which sets the output
* PMOS to 18 times that with no load. The VNF stack sets the output NMOS to
* nine times its two units in the same way.
XPF1   pf1   pf1   VDD   VDD  sg13_lv_pmos w=2.5u l=1u          ; one output PMOS finger
XPF2   VPF   VPF   pf1   pf1  sg13_lv_pmos w=10u  l=0.5u        ; floating PMOS, own n-well

* ============================================================================
* VNF stack
* ============================================================================
XNF2   VNF   VNF   nf1   VSS  sg13_lv_nmos w=10u  l=0.5u ng=2   ; floating NMOS x 2
XNF1   nf1   nf1   VSS   VSS  sg13_lv_nmos w=2u   l=1u          ; one output NMOS finger

.ends lc_bias
