* ----------------------------------------------------------------------------
* lc_network.spice    gain-of-25 difference network of rppd units
* ----------------------------------------------------------------------------
* Every resistor is built from one unit geometry, so the kit's size-dependent
* terms cancel in R2/R1 and R4/R3. The unit has twice the area of the
* voltage channel's, for 0.054 % sigma of R2/R1 - R4/R3.

.subckt lc_network SHUNT_P SHUNT_N VREF OUT INP INN VSS

* ============================================================================
* R1, 5 kohm: five units in parallel
* ============================================================================
XR1A SHUNT_P INP    VSS rppd w=2.8u l=268.8u   ; unit: 25 kohm, 96 squares, twice the voltage channel's area
XR1B SHUNT_P INP    VSS rppd w=2.8u l=268.8u   ; same unit
XR1C SHUNT_P INP    VSS rppd w=2.8u l=268.8u   ; same unit
XR1D SHUNT_P INP    VSS rppd w=2.8u l=268.8u   ; same unit
XR1E SHUNT_P INP    VSS rppd w=2.8u l=268.8u   ; same unit

* ============================================================================
* R2, 125 kohm: five units in series
* ============================================================================
XR2A INP     r2_1   VSS rppd w=2.8u l=268.8u   ; same unit
XR2B r2_1    r2_2   VSS rppd w=2.8u l=268.8u   ; same unit
XR2C r2_2    r2_3   VSS rppd w=2.8u l=268.8u   ; same unit
XR2D r2_3    r2_4   VSS rppd w=2.8u l=268.8u   ; same unit
XR2E r2_4    VREF   VSS rppd w=2.8u l=268.8u   ; same unit

* ============================================================================
* R3, 5 kohm: five units in parallel
* ============================================================================
XR3A SHUNT_N INN    VSS rppd w=2.8u l=268.8u   ; same unit
XR3B SHUNT_N INN    VSS rppd w=2.8u l=268.8u   ; same unit
XR3C SHUNT_N INN    VSS rppd w=2.8u l=268.8u   ; same unit
XR3D SHUNT_N INN    VSS rppd w=2.8u l=268.8u   ; same unit
XR3E SHUNT_N INN    VSS rppd w=2.8u l=268.8u   ; same unit

* ============================================================================
* R4, 125 kohm: five units in series
* ============================================================================
XR4A INN     r4_1   VSS rppd w=2.8u l=268.8u   ; same unit
XR4B r4_1    r4_2   VSS rppd w=2.8u l=268.8u   ; same unit
XR4C r4_2    r4_3   VSS rppd w=2.8u l=268.8u   ; same unit
XR4D r4_3    r4_4   VSS rppd w=2.8u l=268.8u   ; same unit
XR4E r4_4    OUT    VSS rppd w=2.8u l=268.8u   ; same unit

.ends lc_network
