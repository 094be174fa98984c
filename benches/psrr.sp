* psrr.sp    VDD rejection at the output, both ends of the range
* ----------------------------------------------------------------------------
* Two copies, at SENSE_P = 0.5 and 1.1 V, each with its own supply carrying
* the ripple; the worse of the two is the figure.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* copy at SENSE_P = 0.5 V
Vspl spl 0 0.5
Vsnl snl 0 0
Vrfl vrl 0 {vref}
Rspl spl  sense_pl {rsource}
Rsnl snl  sense_nl {rsource}
Rvrl vrl  vrefl    {rsource}
Vddl vddl 0 dc {vdd} ac 1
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
Vddh vddh 0 dc {vdd} ac 1
Rlh  outh 0 {rload}
Clh  outh 0 {cload}
Renh vddh enh {rsource}
Xduth vddh 0 sense_ph sense_nh vrefh outh enh lantern_sense

.csparam read_hz = {ripple_freq}

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdutl.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"
ac dec 20 10 1e7
* read at the condition's frequency; a bare 'frequency' here is the sweep itself
let read_hz = const.read_hz
meas ac gain_low_db  find vdb(outl) at=$&read_hz
meas ac gain_high_db find vdb(outh) at=$&read_hz
meas ac at_hz find frequency at=$&read_hz
echo "at_hz = $&at_hz"
let rejection_db = min(0 - gain_low_db, 0 - gain_high_db)
echo "rejection_db = $&rejection_db"
.endc
.end
