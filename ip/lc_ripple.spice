* ----------------------------------------------------------------------------
* lc_ripple.spice    ripple-reduction loop into the fold nodes
* ----------------------------------------------------------------------------
* The sense capacitor turns the output triangle into a square-wave current.
* A common-gate stage passes it to CH3, which demodulates it onto the
* integrating capacitors, and the correction pair returns the integrated
* difference to FA and FB. A positive OUT slope while S3 is high raises ia,
* so XCORA draws more current from FA.

.subckt lc_ripple VDD VSS PBIAS OUT FA FB S3 S3B X3 X3B RH RHB

* ============================================================================
* Bias
* ============================================================================
* Four mirror units in series give about a quarter of the reference current.
XBP1     bp1      PBIAS    VDD      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XBP2     bp2      PBIAS    bp1      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XBP3     bp3      PBIAS    bp2      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XBP4     vgate    PBIAS    bp3      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit, about 1.2 uA
XBGATE   vgate    vgate    vsink    VSS  sg13_lv_nmos w=2u    l=1u    ; copy of XGATE, sets its gate
XBSINK   vsink    vsink    VSS      VSS  sg13_lv_nmos w=2u    l=2u    ; sink unit
XBCASN   vcasp    vsink    VSS      VSS  sg13_lv_nmos w=2u    l=2u    ; copy of XBSINK
XBCASP   vcasp    vcasp    VDD      VDD  sg13_lv_pmos w=0.5u  l=4u    ; weak diode, leaves 0.3 V across the top stack

* ============================================================================
* Sense capacitor
* ============================================================================
XCS      OUT      sense    cap_cmim w=18u   l=18u                     ; 0.5 pF, 10 nA per mV of pair offset

* ============================================================================
* Common-gate stage
* ============================================================================
* One branch feeds both integrating capacitors in turn, so its own bias
* error reaches each of them for the same half period and is common mode.
* A matched dummy branch on the other capacitor left the two branches'
* difference, about 100 nA for sinks of 4 um2, which CH3 chopped into a
* 30 mV triangle on the integrator and CH2 returned to OUT as 45 mV of ripple.
*
* The integrator common mode reaches XSINKC through ctail and nulls the
* branch's DC current. XSINKC carries only a third of the sink current,
* which keeps that loop near 2 us. A loop much faster than a chopping phase
* would also absorb the signal, since the signal charges one capacitor at a
* time.
XSINKF   sense    vsink    VSS      VSS  sg13_lv_nmos w=1.5u  l=2u    ; three quarters of XBSINK
XSINKC   sense    ctail    VSS      VSS  sg13_lv_nmos w=0.5u  l=2u    ; common-mode trim, 5 uS, covers 25 % mismatch of the branch
XGATE    drain    vgate    sense    VSS  sg13_lv_nmos w=2u    l=1u    ; about 30 kohm at sense
XTOPC    drain    vcasp    topc     VDD  sg13_lv_pmos w=2u    l=1u    ; cascode, keeps the integrator leak small
XTOP1    top1     PBIAS    VDD      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XTOP2    top2     PBIAS    top1     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XTOP3    top3     PBIAS    top2     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XTOP4    topc     PBIAS    top3     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit

* ============================================================================
* CH3
* ============================================================================
* Small switches, because every transition carries their capacitance from
* one integrator node to the other.
XCHAN    drain    S3       ia       VSS  sg13_lv_nmos w=0.3u  l=0.13u
XCHAP    drain    S3B      ia       VDD  sg13_lv_pmos w=0.3u  l=0.13u
XCHBN    drain    X3       ib       VSS  sg13_lv_nmos w=0.3u  l=0.13u
XCHBP    drain    X3B      ib       VDD  sg13_lv_pmos w=0.3u  l=0.13u

* ============================================================================
* Integrator
* ============================================================================
XCINTA   ia       VSS      cap_cmim w=47u   l=47u                     ; 3.3 pF, loop settles in about 4 us
XCINTB   ib       VSS      cap_cmim w=47u   l=47u                     ; 3.3 pF

* clamp and re-centre
XCLA     ia       ia       ib       VSS  sg13_lv_nmos w=0.3u  l=2u    ; conducts beyond about 0.45 V
XCLB     ib       ib       ia       VSS  sg13_lv_nmos w=0.3u  l=2u
XRCN     ia       RH       ib       VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRCP     ia       RHB      ib       VDD  sg13_lv_pmos w=0.5u  l=0.13u

* ============================================================================
* Correction pair
* ============================================================================
XCORA    FA       ia       ctail    VSS  sg13_lv_nmos w=8u    l=1u    ; weak inversion, about 40 uA/V differential
XCORB    FB       ib       ctail    VSS  sg13_lv_nmos w=8u    l=1u
XCTAIL   ctail    vsink    VSS      VSS  sg13_lv_nmos w=4u    l=2u    ; two XBSINK, 2.8 uA, range 9 mV at the pair

* Each fold node gets back about the half tail current it loses to the
* pair. Three stages, not four, because these stacks have only 0.28 V across
* them and lose current to the bias stack, which has 0.6 V.
XFA1     fa1      PBIAS    VDD      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XFA2     fa2      PBIAS    fa1      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XFA3     FA       PBIAS    fa2      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XFB1     fb1      PBIAS    VDD      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XFB2     fb2      PBIAS    fb1      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XFB3     FB       PBIAS    fb2      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit

.ends lc_ripple
