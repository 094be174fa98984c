* ----------------------------------------------------------------------------
* ls_reference.spice    beta-multiplier reference, start-up and EN buffer
* ----------------------------------------------------------------------------
* Beta multiplier and three-transistor start-up after the Low-Voltage Op-Amp
* Design Report, Part 1: Biasing Circuit.
* Every mirror of PBIAS must be built from the unit of XMP1 and XMP2
* (sg13_lv_pmos w=4u l=2u, repeated or as ng fingers) to copy the reference
* current exactly.

.subckt ls_reference VDD VSS EN PBIAS ENABLE DISABLE

* PMOS mirror
XMP1  nbias   PBIAS   VDD          VDD sg13_lv_pmos w=4u    l=2u  ; mirror unit, 0.58 V VSG at 4.9 uA
XMP2  PBIAS   PBIAS   VDD          VDD sg13_lv_pmos w=4u    l=2u  ; mirror unit, diode side

* NMOS pair, ratio 1 to 4
* Narrow, because with the IP disabled these devices hold the supply across
* them at VGS = 0. At 16u wide they leaked 1.3 uA at fast_hot.
XMN1  nbias   nbias   VSS          VSS sg13_lv_nmos w=4u    l=2u  ; moderate inversion, gm/Id about 14
XMN2A PBIAS   nbias   degeneration VSS sg13_lv_nmos w=4u    l=2u  ; four copies of XMN1 for K = 4
XMN2B PBIAS   nbias   degeneration VSS sg13_lv_nmos w=4u    l=2u  ; copy of XMN1
XMN2C PBIAS   nbias   degeneration VSS sg13_lv_nmos w=4u    l=2u  ; copy of XMN1
XMN2D PBIAS   nbias   degeneration VSS sg13_lv_nmos w=4u    l=2u  ; copy of XMN1

* degeneration resistor
XR1   degeneration    VSS          VSS rppd         w=2u    l=128u ; 16.6 kohm sets 4.7 uA at typical, 7.3 uA at fast_hot

* start-up
XMSU1 startup nbias   VSS          VSS sg13_lv_nmos w=4u    l=2u  ; holds startup within 15 mV of VSS
XMSU2 startup DISABLE VDD          VDD sg13_lv_pmos w=0.15u l=50u ; weak pull-up, 0.09 to 0.12 uA, off when disabled
XMSU3 PBIAS   startup nbias        VSS sg13_lv_nmos w=1u    l=1u  ; injects into nbias while nbias is low

* XMSU2 conducts whenever the IP is enabled. Its long channel keeps that
* current near 1% of the block current.
* In simulation the multiplier also leaves its zero state during a supply
* ramp without XMSU3. Only a start with the supply already up shows XMSU3
* at work (ss, 0 C).

* ============================================================================
* Power-down switches
* ============================================================================
* Disabled, the mirror and the pair are held off and startup is held low, so
* that XMSU3 cannot carry current from PBIAS into nbias. When EN rises they
* let go together and the start-up restarts the multiplier from zero, as
* after a supply ramp.
XSWP  PBIAS   ENABLE  VDD          VDD sg13_lv_pmos w=0.5u  l=0.5u ; 0.3 nA at fast_hot, 0.4 fF of 413 fF
XSWN  nbias   DISABLE VSS          VSS sg13_lv_nmos w=0.5u  l=0.5u ; 9 nA of 7.5 uA at fast_hot, 0.4 fF of 291 fF
XSWSU startup DISABLE VSS          VSS sg13_lv_nmos w=0.15u l=0.5u ; 0.3 nA of 0.12 uA, 0.15 fF of 5.3 fF

* ============================================================================
* EN buffer
* ============================================================================
* Inverting Schmitt trigger, thresholds about 0.55 and 0.4 VDD. XSN1 and
* XSP1 are long, so that EN held at 0.3 or 0.7 VDD draws under 0.1 uA at
* fast_hot. XSN3 and XSP3 set the hysteresis.
XSP1  schp    EN      VDD          VDD sg13_lv_pmos w=0.15u l=8u  ; 35 nA at EN = 0.7 VDD, fast_hot
XSP2  DISABLE EN      schp         VDD sg13_lv_pmos w=0.15u l=1u
XSP3  VSS     DISABLE schp         VDD sg13_lv_pmos w=0.15u l=16u ; falling threshold
XSN1  schn    EN      VSS          VSS sg13_lv_nmos w=0.15u l=30u ; 70 nA at EN = 0.3 VDD, fast_hot
XSN2  DISABLE EN      schn         VSS sg13_lv_nmos w=0.15u l=1u
XSN3  VDD     DISABLE schn         VSS sg13_lv_nmos w=0.15u l=24u ; rising threshold

* DISABLE swings rail to rail, so the inverter draws no static current
XINP  ENABLE  DISABLE VDD          VDD sg13_lv_pmos w=1u    l=0.5u
XINN  ENABLE  DISABLE VSS          VSS sg13_lv_nmos w=0.5u  l=0.5u

.ends ls_reference
