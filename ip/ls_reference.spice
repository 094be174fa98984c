* ----------------------------------------------------------------------------
* ls_reference.spice    beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
* Beta multiplier and three-transistor start-up after the Low-Voltage Op-Amp
* Design Report, Part 1: Biasing Circuit.
* Every mirror of PBIAS must be built from the unit of XMP1 and XMP2
* (sg13_lv_pmos w=4u l=2u, repeated or as ng fingers) to copy the reference
* current exactly.

.subckt ls_reference VDD VSS PBIAS

* PMOS mirror
XMP1  nbias   PBIAS   VDD          VDD sg13_lv_pmos w=4u    l=2u  ; mirror unit, 0.58 V VSG at 4.9 uA
XMP2  PBIAS   PBIAS   VDD          VDD sg13_lv_pmos w=4u    l=2u  ; mirror unit, diode side

* NMOS pair, ratio 1 to 4
XMN1  nbias   nbias   VSS          VSS sg13_lv_nmos w=16u   l=2u  ; moderate inversion, gm/Id about 21
XMN2A PBIAS   nbias   degeneration VSS sg13_lv_nmos w=16u   l=2u  ; four copies of XMN1 for K = 4
XMN2B PBIAS   nbias   degeneration VSS sg13_lv_nmos w=16u   l=2u  ; copy of XMN1
XMN2C PBIAS   nbias   degeneration VSS sg13_lv_nmos w=16u   l=2u  ; copy of XMN1
XMN2D PBIAS   nbias   degeneration VSS sg13_lv_nmos w=16u   l=2u  ; copy of XMN1

* degeneration resistor
XR1   degeneration    VSS          VSS rppd         w=2u    l=94u ; 12.2 kohm sets 4.9 uA at typical

* start-up
XMSU1 startup nbias   VSS          VSS sg13_lv_nmos w=4u    l=2u  ; holds startup within 15 mV of VSS
XMSU2 startup VSS     VDD          VDD sg13_lv_pmos w=0.15u l=50u ; weak pull-up, 0.09 to 0.12 uA
XMSU3 PBIAS   startup nbias        VSS sg13_lv_nmos w=1u    l=1u  ; injects into nbias while nbias is low

* XMSU2 conducts whenever the supply is up. Its long channel keeps that
* current near 1% of the block current.
* In simulation the multiplier also leaves its zero state during a supply
* ramp without XMSU3. Only a start with the supply already up shows XMSU3
* at work (ss, 0 C).

.ends ls_reference
