* ----------------------------------------------------------------------------
* lc_watch.spice    missing-clock one-shot and power-on reset
* ----------------------------------------------------------------------------
* CLK drives only the gates of two weak reset devices. Each timer is reset
* through tens of kilohms, so a CLK edge starts a slow exponential instead
* of a hard discharge, and no internal node switches while CLK runs.

.subckt lc_watch VDD VSS PBIAS CLK RESET_N HOLD RESETQ

* ============================================================================
* Stop-low timer
* ============================================================================
* Twelve mirror units in series give one twelfth of the reference current,
* about 0.4 uA at typical. CLK high empties rlow.
XSL1     sl1     PBIAS   VDD     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL2     sl2     PBIAS   sl1     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL3     sl3     PBIAS   sl2     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL4     sl4     PBIAS   sl3     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL5     sl5     PBIAS   sl4     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL6     sl6     PBIAS   sl5     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL7     sl7     PBIAS   sl6     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL8     sl8     PBIAS   sl7     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL9     sl9     PBIAS   sl8     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL10    sl10    PBIAS   sl9     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL11    sl11    PBIAS   sl10    VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSL12    rlow    PBIAS   sl11    VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit

XCL      rlow    VSS     cap_cmim w=16u   l=16u                     ; 0.38 pF, about 470 ns to the detector
XRL      rlow    CLK     VSS     VSS  sg13_lv_nmos w=0.15u l=2u     ; weak on purpose, tau about 20 ns

* ============================================================================
* Stop-high timer
* ============================================================================
* The sink copies a second twelfth of the reference through a local diode.
* CLK low refills rhigh.
XSB1     sb1     PBIAS   VDD     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB2     sb2     PBIAS   sb1     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB3     sb3     PBIAS   sb2     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB4     sb4     PBIAS   sb3     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB5     sb5     PBIAS   sb4     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB6     sb6     PBIAS   sb5     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB7     sb7     PBIAS   sb6     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB8     sb8     PBIAS   sb7     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB9     sb9     PBIAS   sb8     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB10    sb10    PBIAS   sb9     VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB11    sb11    PBIAS   sb10    VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSB12    nsink   PBIAS   sb11    VDD  sg13_lv_pmos w=4u    l=2u     ; mirror unit
XSD      nsink   nsink   VSS     VSS  sg13_lv_nmos w=1u    l=4u     ; long for matching at 0.4 uA
XSS      rhigh   nsink   VSS     VSS  sg13_lv_nmos w=1u    l=4u     ; copy of XSD

XCH      rhigh   VSS     cap_cmim w=13u   l=13u                     ; 0.25 pF, about 470 ns to the detector
XRH      rhigh   CLK     VDD     VDD  sg13_lv_pmos w=0.15u l=0.5u   ; weak on purpose, tau about 13 ns

* ============================================================================
* Detectors
* ============================================================================
* The timers cross the threshold slowly, so these inverters are long to keep
* their crossover current small.
XDLP     detl    rlow    VDD     VDD  sg13_lv_pmos w=0.5u  l=1u
XDLN     detl    rlow    VSS     VSS  sg13_lv_nmos w=0.5u  l=1u
XDHP     deth    rhigh   VDD     VDD  sg13_lv_pmos w=0.5u  l=1u
XDHN     deth    rhigh   VSS     VSS  sg13_lv_nmos w=0.5u  l=1u
XDIP     dethb   deth    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u
XDIN     dethb   deth    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

* ============================================================================
* HOLD output
* ============================================================================
XNDP1    HOLD    detl    VDD     VDD  sg13_lv_pmos w=0.5u  l=0.13u
XNDP2    HOLD    dethb   VDD     VDD  sg13_lv_pmos w=0.5u  l=0.13u
XNDN1    HOLD    detl    nand    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XNDN2    nand    dethb   VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ============================================================================
* Power-on reset
* ============================================================================
* RESETQ resets the clock logic until porramp has charged, about 10 us after
* the reference starts. With RESET_N tied to VDD the logic otherwise sees
* its first CLK edges and a high RESET_N at the same supply, and keeps
* unknown states. With the supply already up, porramp starts at VDD and
* RESETQ follows RESET_N.
XPR      porramp PBIAS   VDD     VDD  sg13_lv_pmos w=0.15u l=10u    ; about 35 nA once the reference runs
XCP      porramp VSS     cap_cmim w=20u   l=20u                     ; 0.6 pF, about 10 us to the detector
XPDP     porb    porramp VDD     VDD  sg13_lv_pmos w=0.5u  l=1u     ; long, slow input
XPDN     porb    porramp VSS     VSS  sg13_lv_nmos w=0.5u  l=1u     ; long, slow input
XPIP     ready   porb    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u
XPIN     ready   porb    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

* RESETQ = RESET_N and ready
XRNP1    resetb  RESET_N VDD     VDD  sg13_lv_pmos w=0.5u  l=0.13u
XRNP2    resetb  ready   VDD     VDD  sg13_lv_pmos w=0.5u  l=0.13u
XRNN1    resetb  RESET_N rnand   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRNN2    rnand   ready   VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u
XROP     RESETQ  resetb  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u
XRON     RESETQ  resetb  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

.ends lc_watch
