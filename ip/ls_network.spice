* ----------------------------------------------------------------------------
* ls_network.spice    gain-setting network of rppd units
* ----------------------------------------------------------------------------
* Every arm is a string of one unit geometry, so the kit's size-dependent
* terms (head resistance, nsmm_rsh shift) cancel in R2/R1 and R4/R3.

.subckt ls_network SENSE_P SENSE_N VREF OUT INP INN VSS

* R1, 100 kohm: four units
XR1A SENSE_P r1_1    VSS rppd w=2u l=192u    ; unit: 25 kohm, w=2u keeps 0.085% sigma
XR1B r1_1    r1_2    VSS rppd w=2u l=192u    ; same unit
XR1C r1_2    r1_3    VSS rppd w=2u l=192u    ; same unit
XR1D r1_3    INP     VSS rppd w=2u l=192u    ; same unit

* R2, 50 kohm: two units
XR2A INP     r2_1    VSS rppd w=2u l=192u    ; same unit
XR2B r2_1    VREF    VSS rppd w=2u l=192u    ; same unit

* R3, 100 kohm: four units
XR3A SENSE_N r3_1    VSS rppd w=2u l=192u    ; same unit
XR3B r3_1    r3_2    VSS rppd w=2u l=192u    ; same unit
XR3C r3_2    r3_3    VSS rppd w=2u l=192u    ; same unit
XR3D r3_3    INN     VSS rppd w=2u l=192u    ; same unit

* R4, 50 kohm: two units
XR4A INN     r4_1    VSS rppd w=2u l=192u    ; same unit
XR4B r4_1    OUT     VSS rppd w=2u l=192u    ; same unit


.ends ls_network
