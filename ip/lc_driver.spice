* ----------------------------------------------------------------------------
* lc_driver.spice    break-before-make phase drivers for CH1 to CH3
* ----------------------------------------------------------------------------
* One gap generator serves all three groups, so CH2 and CH2L switch exactly
* together, and each phase line is a plain inverter off the shared core.
* A CHOP edge moves the core, two starved ramps and twelve output inverters.

.subckt lc_driver VDD VSS PBIAS CHOP RUN HOLD S1 S1B X1 X1B S2 S2B X2 X2B
+ S3 S3B X3 X3B RH RHB

* ============================================================================
* Input gating
* ============================================================================
* The crossed state is requested only while CHOP and RUN are high and HOLD is
* low.
XHLDP    holdb    HOLD     VDD      VDD  sg13_lv_pmos w=0.6u  l=0.13u
XHLDN    holdb    HOLD     VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u

XCRPA    crossb   CHOP     VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XCRPB    crossb   RUN      VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XCRPC    crossb   holdb    VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XCRNA    crossb   CHOP     crna     VSS  sg13_lv_nmos w=1.5u  l=0.13u ; three in series, sized as one 0.5u
XCRNB    crna     RUN      crnb     VSS  sg13_lv_nmos w=1.5u  l=0.13u
XCRNC    crnb     holdb    VSS      VSS  sg13_lv_nmos w=1.5u  l=0.13u
XCRIP    cross    crossb   VDD      VDD  sg13_lv_pmos w=2u    l=0.13u ; fans out to two gates and a ramp
XCRIN    cross    crossb   VSS      VSS  sg13_lv_nmos w=1u    l=0.13u

* ============================================================================
* Ripple integrator hold
* ============================================================================
XRHPA    RH       RUN      VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XRHPB    RH       holdb    VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XRHNA    RH       RUN      rhn      VSS  sg13_lv_nmos w=1u    l=0.13u
XRHNB    rhn      holdb    VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
XRHBP    RHB      RH       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
XRHBN    RHB      RH       VSS      VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ============================================================================
* Gap current
* ============================================================================
* Four mirror units in series give about a quarter of the reference current.
* PBIAS is kept off the switching nodes, since it also biases the amplifier.
XSTA1    sta1     PBIAS    VDD      VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XSTA2    sta2     PBIAS    sta1     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XSTA3    sta3     PBIAS    sta2     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XSTA4    nstarve  PBIAS    sta3     VDD  sg13_lv_pmos w=4u    l=2u    ; mirror unit
XSTD     nstarve  nstarve  VSS      VSS  sg13_lv_nmos w=1u    l=2u    ; about 1.2 uA, the only static current
XSTC     VSS      nstarve  VSS      VSS  sg13_lv_nmos w=4u    l=4u    ; gate capacitance against kicks from the ramps

* ============================================================================
* Gap ramps
* ============================================================================
* Each ramp falls slowly on its own request and is refilled at once when the
* request ends, so only the make edge is delayed.
XXRP     xramp    cross    VDD      VDD  sg13_lv_pmos w=0.6u  l=0.13u
XXRN     xramp    cross    xtail    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XXRS     xtail    nstarve  VSS      VSS  sg13_lv_nmos w=2u    l=2u    ; twice XSTD
XXRC     xramp    VSS      cap_cmim w=3u   l=3u                  ; sets the gap with XXRS
XXLP     xlate    xramp    VDD      VDD  sg13_lv_pmos w=0.6u  l=0.13u
XXLN     xlate    xramp    VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u

XSRP     sramp    crossb   VDD      VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSRN     sramp    crossb   stail    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XSRS     stail    nstarve  VSS      VSS  sg13_lv_nmos w=2u    l=2u    ; twice XSTD
XSRC     sramp    VSS      cap_cmim w=3u   l=3u                  ; sets the gap with XSRS
XSLP     slate    sramp    VDD      VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSLN     slate    sramp    VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u

* ============================================================================
* Phase core
* ============================================================================
* Each core line drives one inverter of every group, about 25 fF.
XSNP1    straightb crossb  VDD      VDD  sg13_lv_pmos w=1.5u  l=0.13u
XSNP2    straightb slate   VDD      VDD  sg13_lv_pmos w=1.5u  l=0.13u
XSNN1    straightb crossb  snand    VSS  sg13_lv_nmos w=1.5u  l=0.13u
XSNN2    snand     slate   VSS      VSS  sg13_lv_nmos w=1.5u  l=0.13u
XSIP     straight straightb VDD     VDD  sg13_lv_pmos w=1.5u  l=0.13u
XSIN     straight straightb VSS     VSS  sg13_lv_nmos w=0.75u l=0.13u

XXNP1    crossedb cross    VDD      VDD  sg13_lv_pmos w=1.5u  l=0.13u
XXNP2    crossedb xlate    VDD      VDD  sg13_lv_pmos w=1.5u  l=0.13u
XXNN1    crossedb cross    xnand    VSS  sg13_lv_nmos w=1.5u  l=0.13u
XXNN2    xnand    xlate    VSS      VSS  sg13_lv_nmos w=1.5u  l=0.13u
XXIP     crossed  crossedb VDD      VDD  sg13_lv_pmos w=1.5u  l=0.13u
XXIN     crossed  crossedb VSS      VSS  sg13_lv_nmos w=0.75u l=0.13u

* ============================================================================
* Phase lines
* ============================================================================
* About 0.2 ns into 100 fF.
XS1P     S1       straightb VDD     VDD  sg13_lv_pmos w=4u    l=0.13u
XS1N     S1       straightb VSS     VSS  sg13_lv_nmos w=2u    l=0.13u
XS1BP    S1B      straight VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XS1BN    S1B      straight VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX1P     X1       crossedb VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX1N     X1       crossedb VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX1BP    X1B      crossed  VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX1BN    X1B      crossed  VSS      VSS  sg13_lv_nmos w=2u    l=0.13u

XS2P     S2       straightb VDD     VDD  sg13_lv_pmos w=4u    l=0.13u
XS2N     S2       straightb VSS     VSS  sg13_lv_nmos w=2u    l=0.13u
XS2BP    S2B      straight VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XS2BN    S2B      straight VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX2P     X2       crossedb VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX2N     X2       crossedb VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX2BP    X2B      crossed  VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX2BN    X2B      crossed  VSS      VSS  sg13_lv_nmos w=2u    l=0.13u

XS3P     S3       straightb VDD     VDD  sg13_lv_pmos w=4u    l=0.13u
XS3N     S3       straightb VSS     VSS  sg13_lv_nmos w=2u    l=0.13u
XS3BP    S3B      straight VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XS3BN    S3B      straight VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX3P     X3       crossedb VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX3N     X3       crossedb VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
XX3BP    X3B      crossed  VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
XX3BN    X3B      crossed  VSS      VSS  sg13_lv_nmos w=2u    l=0.13u

.ends lc_driver
