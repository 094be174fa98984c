v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* symbol_top.sch    lantern_sense symbol with one named net per pin
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 0 -120 0 -80 {lab=net_vdd}
N 0 80 0 120 {lab=net_vss}
N -140 -40 -100 -40 {lab=net_sense_p}
N -140 -20 -100 -20 {lab=net_sense_n}
N -140 20 -100 20 {lab=net_vref}
N 100 0 140 0 {lab=net_out}
N -140 40 -100 40 {lab=net_en}
C {lantern_sense.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -120 3 0 {name=p1 lab=net_vdd}
C {iopin.sym} 0 120 1 0 {name=p2 lab=net_vss}
C {ipin.sym} -140 -40 0 0 {name=p3 lab=net_sense_p}
C {ipin.sym} -140 -20 0 0 {name=p4 lab=net_sense_n}
C {ipin.sym} -140 20 0 0 {name=p5 lab=net_vref}
C {opin.sym} 140 0 0 0 {name=p6 lab=net_out}
C {ipin.sym} -140 40 0 0 {name=p7 lab=net_en}
