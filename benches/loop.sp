* loop.sp    loop gain by double injection inside the loop
* ----------------------------------------------------------------------------
* The loop closes inside lantern_sense, so this bench wires ls_amplifier and
* ls_network itself and breaks the loop between the amplifier output (ao) and
* the node that joins R4 and the load (no). Copy a takes the series voltage
* injection, copy b the shunt current injection; both sit at the same bias.
*   Tv = -v(ao)/v(no)      Ti = i(Vinj)/(1 - i(Vinj))
* measure.loop combines them into T = (Tv Ti - 1)/(Tv + Ti + 2), and reads
* the feedback pole at INN from v(inn)/v(no) of copy a.
* ----------------------------------------------------------------------------

* copy a: voltage injection
Vspa spa 0 {sense}
Vsna sna 0 0
Vrfa vra 0 {vref}
Rspa spa  sense_pa {rsource}
Rsna sna  sense_na {rsource}
Rvra vra  vrefa    {rsource}
Vdda vdda 0        {vdd}
Rena vdda ena     {rsource}
Xampa vdda 0 inpa inna aoa ena ls_amplifier
Xneta sense_pa sense_na vrefa noa inpa inna 0 ls_network
Vinja noa aoa dc 0 ac 1
Rla  noa  0        {rload}
Cla  noa  0        {cload}

* copy b: current injection
Vspb spb 0 {sense}
Vsnb snb 0 0
Vrfb vrb 0 {vref}
Rspb spb  sense_pb {rsource}
Rsnb snb  sense_nb {rsource}
Rvrb vrb  vrefb    {rsource}
Vddb vddb 0        {vdd}
Renb vddb enb     {rsource}
Xampb vddb 0 inpb innb aob enb ls_amplifier
Xnetb sense_pb sense_nb vrefb nob inpb innb 0 ls_network
Vinjb nob aob dc 0 ac 0
Iinjb 0   nob dc 0 ac 1
Rlb  nob  0        {rload}
Clb  nob  0        {cload}

* reference current, read on a replica of XR1 in ls_reference: a unity
* VCVS copies the labelled degeneration node onto a kit rppd of the same
* geometry, since an extracted netlist renumbers the devices
Eiref iref_copy 0 xampa.xref_degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"

ac dec 40 10 1e9
let tv = -v(aoa)/v(noa)
let ti = i(Vinjb)/(1 - i(Vinjb))
let fb = v(inna)/v(noa)

* output-stage nodes of copy a against its 1 V injection, which show where
* the resonance near 30 MHz sits
let node_gp = v(xampa.gp)
let node_gn = v(xampa.gn)
let node_cn = v(xampa.cn)
let node_out = v(aoa)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv ti fb node_gp node_gn node_cn node_out
.endc
.end
