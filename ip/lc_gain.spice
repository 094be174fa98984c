* ----------------------------------------------------------------------------
* lc_gain.spice    chopped NMOS-input folded cascode
* ----------------------------------------------------------------------------
* In the straight state INP drives XPAIRA, whose fold node FA feeds the
* output-side cascode (GP, GN, CN). CH2 and CH2L swap sides in the crossed
* state, so the output side never changes.

.subckt lc_gain VDD VSS INP INN FA FB S1 S1B X1 X1B S2 S2B X2 X2B VP1 VP2 VN2 VTAIL VPF VNF GP GN CN

* ============================================================================
* CH1
* ============================================================================
* Small gates keep the injected charge near 1 fC. The PMOS half carries the
* input at the high common mode, where the NMOS half is off.
XS1PN  INP   S1    gatea VSS  sg13_lv_nmos w=0.3u l=0.13u
XS1PP  INP   S1B   gatea VDD  sg13_lv_pmos w=0.3u l=0.13u
XS1NN  INN   S1    gateb VSS  sg13_lv_nmos w=0.3u l=0.13u
XS1NP  INN   S1B   gateb VDD  sg13_lv_pmos w=0.3u l=0.13u
XX1PN  INP   X1    gateb VSS  sg13_lv_nmos w=0.3u l=0.13u
XX1PP  INP   X1B   gateb VDD  sg13_lv_pmos w=0.3u l=0.13u
XX1NN  INN   X1    gatea VSS  sg13_lv_nmos w=0.3u l=0.13u
XX1NP  INN   X1B   gatea VDD  sg13_lv_pmos w=0.3u l=0.13u

* ============================================================================
* Tail and input pair
* ============================================================================
* The pair's VGS is small in this kit, so at 1.11 V common mode its source
* rises close to the fold nodes. A dense pair keeps it saturated there and
* still leaves the tail 57 mV of margin at 0.485 V (ss, 0 C, 1.14 V).
XTAIL  tail  VTAIL VSS   VSS  sg13_lv_nmos w=72u  l=4u   ng=9   ; 21 uA, long against DIBL over the common mode
XPAIRA FA    gatea tail  VSS  sg13_lv_nmos w=16u  l=2u   ng=2   ; 1.4 uA per square, VGS for the high common mode
XPAIRB FB    gateb tail  VSS  sg13_lv_nmos w=16u  l=2u   ng=2   ; 1.4 uA per square, VGS for the high common mode

* ============================================================================
* PMOS fold sources
* ============================================================================
XSRCA  FA    VP1   VDD   VDD  sg13_lv_pmos w=360u l=4u   ng=72  ; 21 uA, wide for VDSsat at fast_hot, long for gds
XSRCB  FB    VP1   VDD   VDD  sg13_lv_pmos w=360u l=4u   ng=72  ; 21 uA, wide for VDSsat at fast_hot, long for gds

* ============================================================================
* CH2
* ============================================================================
* CH2 and CH2L are driven from the opposite phase's lines (a straight switch
* is on while X2 is low), so both sets conduct during the break-before-make
* gap. Opening the folded branches in the gap pumped about 50 fC a transition
* into the compensation node and shifted OUT by 3 mV.
XS2AP  FA    X2    cascr VDD  sg13_lv_pmos w=1u   l=0.13u       ; 30 mV at 10 uA
XS2AN  FA    X2B   cascr VSS  sg13_lv_nmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XS2BP  FB    X2    cascl VDD  sg13_lv_pmos w=1u   l=0.13u       ; 30 mV at 10 uA
XS2BN  FB    X2B   cascl VSS  sg13_lv_nmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2AP  FA    S2    cascl VDD  sg13_lv_pmos w=1u   l=0.13u       ; 30 mV at 10 uA
XX2AN  FA    S2B   cascl VSS  sg13_lv_nmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2BP  FB    S2    cascr VDD  sg13_lv_pmos w=1u   l=0.13u       ; 30 mV at 10 uA
XX2BN  FB    S2B   cascr VSS  sg13_lv_nmos w=0.15u l=0.13u      ; minimum, feedthrough balance only

* ============================================================================
* PMOS cascodes
* ============================================================================
XPCASL pl    VP2   cascl VDD  sg13_lv_pmos w=300u l=5u   ng=30  ; 1500 um2, unchopped offset
XPCASR GP    VP2   cascr VDD  sg13_lv_pmos w=300u l=5u   ng=30  ; 1500 um2, unchopped offset

* ============================================================================
* Left floating source
* ============================================================================
* The mirror node sits at the sinks' VGS, not at GN, so a full copy of
* XFLOATN took the whole branch and cut XFLOATPL off at the high common
* mode. The shift of pl then reached the input as 28 uV through the left
* cascode's output resistance. At half width both devices conduct.
XFLOATPL mirror VPF pl     pl   sg13_lv_pmos w=10u  l=0.5u      ; copy of XFLOATP, own n-well
XFLOATNL pl     VNF mirror VSS  sg13_lv_nmos w=2.5u l=0.5u      ; half of XFLOATN

* ============================================================================
* NMOS load cascodes
* ============================================================================
XNCASL mirror gcl   casnl VSS  sg13_lv_nmos w=80u  l=2u   ng=8  ; weak inversion, low VDSsat
XNCASR GN     gcr   CN    VSS  sg13_lv_nmos w=80u  l=2u   ng=8  ; weak inversion, low VDSsat

* ============================================================================
* Cascode regulation
* ============================================================================
* Each sink has its own regulator, a common-source NMOS on the sink drain,
* and CH2G hands its output to whichever load cascode CH2L connects to that
* sink. A regulator offset then moves the VDS of its own sink only, so CH2
* and CH2L chop it with the sinks. Sensed on the cascode side, its offset
* reached the shunt at 18 uV sigma through the sinks' output conductance.
* The regulator raises the cascode's gain by about 30, because an NMOS of
* this kit gives gm/gds of only 30 to 50 at any length. VN2 is not used here.
XAUXL  bnl    senl  VSS   VSS  sg13_lv_nmos w=5u   l=4u         ; 1.2 uA, VGS 0.25 V at typical
XAUXR  bnr    senr  VSS   VSS  sg13_lv_nmos w=5u   l=4u         ; 1.2 uA, VGS 0.25 V at typical
XLDL   bnl    VP1   VDD   VDD  sg13_lv_pmos w=20u  l=4u         ; fold source / 18
XLDR   bnr    VP1   VDD   VDD  sg13_lv_pmos w=20u  l=4u         ; fold source / 18

* Without a capacitor on each cascode gate the loop through CN and the
* compensation oscillates after a step of a few millivolts at OUT.
XCBL   gcl    VSS   cap_cmim w=12u l=12u                        ; 0.2 pF
XCBR   gcr    VSS   cap_cmim w=12u l=12u                        ; 0.2 pF

* In the break-before-make gap both halves of CH2L conduct, their drop halves
* and the sink drains rise by 10 mV. CH2S opens for the gap, so each
* regulator holds its input on its own gate and does not pass the step to
* the cascode gates.
XS2SL  sinkl  S2    senl  VSS  sg13_lv_nmos w=0.15u l=0.13u
XX2SL  sinkl  X2    senl  VSS  sg13_lv_nmos w=0.15u l=0.13u
XS2SR  sinkr  S2    senr  VSS  sg13_lv_nmos w=0.15u l=0.13u
XX2SR  sinkr  X2    senr  VSS  sg13_lv_nmos w=0.15u l=0.13u

* ============================================================================
* CH2G
* ============================================================================
* Driven like CH2L, so both sets conduct in the gap and no cascode gate
* floats. The switches carry no DC current.
XS2GLN bnl    X2B   gcl  VSS  sg13_lv_nmos w=0.3u l=0.13u
XS2GLP bnl    X2    gcl  VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XS2GRN bnr    X2B   gcr  VSS  sg13_lv_nmos w=0.3u l=0.13u
XS2GRP bnr    X2    gcr  VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2GLN bnr    S2B   gcl  VSS  sg13_lv_nmos w=0.3u l=0.13u
XX2GLP bnr    S2    gcl  VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2GRN bnl    S2B   gcr  VSS  sg13_lv_nmos w=0.3u l=0.13u
XX2GRP bnl    S2    gcr  VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only

* ============================================================================
* CH2L
* ============================================================================
XS2LLN casnl X2B   sinkl VSS  sg13_lv_nmos w=0.6u l=0.13u       ; 17 mV at 10 uA
XS2LLP casnl X2    sinkl VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XS2LRN CN    X2B   sinkr VSS  sg13_lv_nmos w=0.6u l=0.13u       ; 17 mV at 10 uA
XS2LRP CN    X2    sinkr VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2LLN casnl S2B   sinkr VSS  sg13_lv_nmos w=0.6u l=0.13u       ; 17 mV at 10 uA
XX2LLP casnl S2    sinkr VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only
XX2LRN CN    S2B   sinkl VSS  sg13_lv_nmos w=0.6u l=0.13u       ; 17 mV at 10 uA
XX2LRP CN    S2    sinkl VDD  sg13_lv_pmos w=0.15u l=0.13u      ; minimum, feedthrough balance only

* ============================================================================
* NMOS sinks
* ============================================================================
* The mirror gate is the drain of the left cascode.
XSINKL sinkl mirror VSS  VSS  sg13_lv_nmos w=12u  l=8u   ng=2   ; VGS high enough for the left cascode's VDS
XSINKR sinkr mirror VSS  VSS  sg13_lv_nmos w=12u  l=8u   ng=2   ; copy of XSINKL

.ends lc_gain
