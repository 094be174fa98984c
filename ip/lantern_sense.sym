v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* lantern_sense.sym    xschem symbol of the lantern_sense top cell
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@SENSE_P @@SENSE_N @@VREF @@OUT @@EN @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SENSE_P dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SENSE_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 0 45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {SENSE_P} -75 -46 0 0 0.15 0.15 {layer=7}
T {SENSE_N} -75 -26 0 0 0.15 0.15 {layer=7}
T {VREF} -75 14 0 0 0.15 0.15 {layer=7}
T {OUT} 75 -6 0 1 0.15 0.15 {layer=7}
T {EN} -75 34 0 0 0.15 0.15 {layer=7}
