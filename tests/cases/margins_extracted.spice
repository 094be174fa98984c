* extracted-style netlist for the margins tests: renumbered devices,
* drain and source swapped on X3, a shorted dummy, a sink split in two
.subckt ls_gain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN
X0 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u ng=1
X1 foldl VN1 VSS VSS sg13_lv_nmos w=20u l=2u ng=2
X2 VSS VN1 foldl VSS sg13_lv_nmos w=20u l=2u ng=2
X3 VSS VN1 CN VSS sg13_lv_nmos
+ w=40u l=2u ng=4
X4 nl VN2 foldl VSS sg13_lv_nmos w=20u l=0.5u ng=2
Cw0 foldl VSS 1e-15
.ends ls_gain
