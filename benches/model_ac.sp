* model_ac.sp    open-loop gain, input admittance and supply coupling
* ----------------------------------------------------------------------------
* model/fit.py puts the amplifier where the amplifier line stands: nothing
* for the transistors, which the sign-off netlist already holds as the flat
* extracted ls_amplifier, or the fitted Verilog-A model.
* Copy o wires ls_amplifier and ls_network itself at SENSE_P = 0.8 V, with
* the AC signal on SENSE_N as in the aol bench, and 0 V sources in INP and
* INN that read the amplifier's input currents. Copies l, m and h carry the AC signal
* on their own VDD at SENSE_P = 0.5, 0.8 and 1.1 V: the VDD-to-OUT transfer
* in the difference configuration.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice
* amplifier

* copy o: open-loop gain and input admittance
Vspo spo 0 0.8
Vsno sno 0 dc 0 ac 1
Vrfo vro 0 {vref}
Rspo spo  sense_po {rsource}
Rsno sno  sense_no {rsource}
Rvro vro  vrefo    {rsource}
Vddo vddo 0        {vdd}
Reno vddo eno     {rsource}
Xampo vddo 0 inpo_a inno_a outo eno ls_amplifier
Vipo inpo inpo_a 0
Vino inno inno_a 0
Xneto sense_po sense_no vrefo outo inpo inno 0 ls_network
Rlo  outo 0        {rload}
Clo  outo 0        {cload}

* copies l, m and h: supply coupling
Vspl spl 0 0.5
Rspl spl  sense_pl {rsource}
Rsnl 0    sense_nl {rsource}
Rvrl vro  vrefl    {rsource}
Vddl vddl 0 dc {vdd} ac 1
Rll  outl 0        {rload}
Cll  outl 0        {cload}
Renl vddl enl {rsource}
Xdutl vddl 0 sense_pl sense_nl vrefl outl enl lantern_sense

Vspm spm 0 0.8
Rspm spm  sense_pm {rsource}
Rsnm 0    sense_nm {rsource}
Rvrm vro  vrefm    {rsource}
Vddm vddm 0 dc {vdd} ac 1
Rlm  outm 0        {rload}
Clm  outm 0        {cload}
Renm vddm enm {rsource}
Xdutm vddm 0 sense_pm sense_nm vrefm outm enm lantern_sense

Vsph sph 0 1.1
Rsph sph  sense_ph {rsource}
Rsnh 0    sense_nh {rsource}
Rvrh vro  vrefh    {rsource}
Vddh vddh 0 dc {vdd} ac 1
Rlh  outh 0        {rload}
Clh  outh 0        {cload}
Renh vddh enh {rsource}
Xduth vddh 0 sense_ph sense_nh vrefh outh enh lantern_sense

.control
set num_threads=1
op
* the outputs at the operating point, which model/fit.py holds to the ideal
let op_out_o_v = v(outo)
let op_out_l_v = v(outl)
let op_out_m_v = v(outm)
let op_out_h_v = v(outh)
echo "op_out_o_v = $&op_out_o_v"
echo "op_out_l_v = $&op_out_l_v"
echo "op_out_m_v = $&op_out_m_v"
echo "op_out_h_v = $&op_out_h_v"
ac dec 20 1 1e9
let aol = v(outo)/(v(inpo_a) - v(inno_a))
let iinp = i(Vipo)
let iinn = i(Vino)
let vinp = v(inpo_a)
let vinn = v(inno_a)
let psr_l = v(outl)
let psr_m = v(outm)
let psr_h = v(outh)
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt aol iinp iinn vinp vinn psr_l psr_m psr_h
.endc
.end
