* aol.sp    open-loop gain in the closed difference loop
* ----------------------------------------------------------------------------
* The AC signal rides on SENSE_N, so INP stays put and the input common mode
* hardly moves; OUT/(INP - INN) is then the differential gain alone, free of
* the common-mode term that an AC signal on SENSE_P would mix in.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

Vsp sp 0 dc {sense} ac 0
Vsn sn 0 dc 0 ac 1
Vref vr 0 {vref}

* sources and load
Rsp sp   SENSE_P {rsource}
Rsn sn   SENSE_N {rsource}
Rvr vr   VREF    {rsource}
Vdd VDD  0       {vdd}
Rl  OUT  0       {rload}
Cl  OUT  0       {cload}
Ren VDD  EN      {rsource}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xdut.xamp.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"
let vout_v = v(OUT)
echo "vout_v = $&vout_v"

ac dec 20 1 1e9
let gain = db(v(OUT)/(v(xdut.inp) - v(xdut.inn)))
* DC gain read at 10 Hz, a decade and a half below the dominant pole
meas ac gain_db find gain at=10
meas ac gain_at_hz find frequency at=10
echo "gain_at_hz = $&gain_at_hz"
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
