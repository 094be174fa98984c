* noise.sp    output noise referred to the sensed voltage
* ----------------------------------------------------------------------------
* Two copies, at SENSE_P = 0.5 and 1.1 V, each swept by .noise from 10 Hz to
* 10 MHz. The ADC's sample rate is not given, so the integral runs to 10 MHz,
* well past the closed loop's bandwidth of about 2 MHz, and covers whatever
* band the ADC takes. measure.noise refers the output to the sensed voltage
* and sums the share of the network's rppd units.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice

* KLU leaves .noise without results, so the sparse solver is forced here
.option sparse

* copy at SENSE_P = 0.5 V
Vspl spl 0 dc 0.5 ac 1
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
Vsph sph 0 dc 1.1 ac 1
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

* one network unit alone, for the 4kTR check
Itst 0 unit dc 0 ac 1
Xunit unit 0 0 rppd w=2u l=192u b=0
Bkelvin kelvin 0 v=temper+273.15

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
set kelvin = "$&v(kelvin)"

* unit thermal noise
* The unit carries no DC current, so it has no 1/f noise. The input-referred
* density is the output density over |Z|, so their ratio is the resistance.
noise v(unit) Itst dec 1 1e4 1e5
setplot previous
let unit_ohm = onoise_spectrum[0]/inoise_spectrum[0]
let unit_kohm = unit_ohm/1e3
let unit_noise_nv = onoise_spectrum[0]*1e9
let thermal_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*$kelvin*unit_ohm)
echo "unit_kohm = $&unit_kohm"
echo "unit_noise_nv = $&unit_noise_nv"
echo "thermal_ratio = $&thermal_ratio"

* output noise of both copies
* The last argument of noise keeps every generator's contribution in the
* integrated plot, which measure.noise sums by device.
set wr_singlescale
set wr_vecnames
noise v(outl) Vspl dec 20 10 1e7 1
print all > noise_low_sources.txt
setplot previous
wrdata noise_low.txt onoise_spectrum

noise v(outh) Vsph dec 20 10 1e7 1
print all > noise_high_sources.txt
setplot previous
wrdata noise_high.txt onoise_spectrum
.endc
.end
