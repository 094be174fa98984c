* ----------------------------------------------------------------------------
* ls_gain.spice    PMOS-input folded cascode with left floating source
* ----------------------------------------------------------------------------
* Wide-swing folded cascode after the Low-Voltage Op-Amp Design Report,
* Part 2: Op-Amp Design. INP drives the right half, whose fold node is CN.

.subckt ls_gain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN

* ============================================================================
* Tail
* ============================================================================
XTAIL    tailmid VP1    VDD     VDD    sg13_lv_pmos w=120u l=1u   ng=12 ; 20 uA, low VDSsat for input headroom
XTAILCAS tail    VP2    tailmid VDD    sg13_lv_pmos w=40u  l=0.5u ng=4  ; denser than the load cascodes to lift tailmid

* ============================================================================
* Input pair
* ============================================================================
* The n-well of the pair is tied to its common source, which removes the
* body effect and keeps the tail in saturation at 0.45 V common mode.
XPAIRN   foldl   INN    tail    tail   sg13_lv_pmos w=160u l=0.5u ng=16 ; 80 um2, weak inversion
XPAIRP   CN      INP    tail    tail   sg13_lv_pmos w=160u l=0.5u ng=16 ; 80 um2, weak inversion

* ============================================================================
* NMOS sinks and cascodes
* ============================================================================
XSINKL   foldl   VN1    VSS     VSS    sg13_lv_nmos w=40u  l=2u   ng=4  ; 80 um2 for offset, 20 uA
XSINKR   CN      VN1    VSS     VSS    sg13_lv_nmos w=40u  l=2u   ng=4  ; 80 um2 for offset, 20 uA
XNCASL   nl      VN2    foldl   VSS    sg13_lv_nmos w=20u  l=0.5u ng=2  ; weak inversion, low VDSsat
XNCASR   GN      VN2    CN      VSS    sg13_lv_nmos w=20u  l=0.5u ng=2  ; weak inversion, low VDSsat

* ============================================================================
* PMOS mirror load
* ============================================================================
* The mirror gate is the drain of the left cascode. The sources run at about
* 1 uA per square at fast_hot so that their VSG covers both VDSsat values.
XPSRCL   srcl    mirror VDD     VDD    sg13_lv_pmos w=30u  l=2u   ng=3  ; 60 um2 for offset, 10 uA
XPSRCR   CP      mirror VDD     VDD    sg13_lv_pmos w=30u  l=2u   ng=3  ; 60 um2 for offset, 10 uA
XPCASL   mirror  VP2    srcl    VDD    sg13_lv_pmos w=40u  l=0.5u ng=4  ; weak inversion, low VDSsat
XPCASR   GP      VP2    CP      VDD    sg13_lv_pmos w=40u  l=0.5u ng=4  ; weak inversion, low VDSsat

* ============================================================================
* Left floating source
* ============================================================================
XFLOATPL nl      VPF    mirror  mirror sg13_lv_pmos w=10u  l=0.5u       ; copy of XFLOATP, own n-well
XFLOATNL mirror  VNF    nl      VSS    sg13_lv_nmos w=10u  l=0.5u       ; copy of XFLOATN

.ends ls_gain
