* margins.sp    saturation margins of the cascodes, sinks and floating sources
* ----------------------------------------------------------------------------
* Two copies of the closed difference amplifier, at SENSE_P = 0.5 and 1.1 V.
* measure.margins finds each device of the list below in the simulated
* netlist by its model, gate and drain-source nets, since an extracted block
* numbers its devices afresh, and adds its vds - vdss probe where the
* probes line stands.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* copy at SENSE_P = 0.5 V
Vspl spl 0 0.5
Vsnl snl 0 0
Vrfl vrl 0 {vref}
Rspl spl  sense_pl {rsource}
Rsnl snl  sense_nl {rsource}
Rvrl vrl  vrefl    {rsource}
Vddl vddl 0 {vdd}
Rll  outl 0 {rload}
Cll  outl 0 {cload}
Renl vddl enl {rsource}
Xdutl vddl 0 sense_pl sense_nl vrefl outl enl lantern_sense

* copy at SENSE_P = 1.1 V
Vsph sph 0 1.1
Vsnh snh 0 0
Vrfh vrh 0 {vref}
Rsph sph  sense_ph {rsource}
Rsnh snh  sense_nh {rsource}
Rvrh vrh  vrefh    {rsource}
Vddh vddh 0 {vdd}
Rlh  outh 0 {rload}
Clh  outh 0 {cload}
Renh vddh enh {rsource}
Xduth vddh 0 sense_ph sense_nh vrefh outh enh lantern_sense

.control
set num_threads=1
op
let vout_low_v  = v(outl)
let vout_high_v = v(outh)
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
* probes
.endc
.end
