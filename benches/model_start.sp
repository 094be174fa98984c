* model_start.sp    own operating point, then large edges across the range
* ----------------------------------------------------------------------------
* model/fit.py puts the amplifier where the amplifier line stands (nothing
* for the transistors of the sign-off netlist, or the fitted Verilog-A model)
* and the six levels of one run where the levels line stands. Each run starts
* from ngspice's own operating point at the first level, with no nodeset and
* no initial condition, and SENSE_P then walks the other five levels in
* 10 ns edges, 3 us apart. The runs of model/fit.py:
*   low   0.5 1.0 0.5 0.6 1.1 0.6   the settle bench's steps
*   high  1.1 0.6 1.1 1.0 0.5 1.0   the same steps from the top of the range
*   rail  0   1.1 0.6 1.1 1.0 0.5   SENSE_P rises from 0 V, as the sensed rail
*                                   comes up, then the steps from the top
* The amplifier's input sees (SENSE_P + 2 vref - 2 OUT) / 3: 0.17 V on a
* 0.5 V edge and 0.37 V on the rail's edge, and 0.43 V at 1.1 V if OUT ever
* rested at VSS.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice
* amplifier

.param settle_band = 1e-3
.param dwell       = 3u
.param rise        = {edge}
* levels

Vsp sp 0 pwl(
+ 0                   {level0}  {0.5u}           {level0}
+ {0.5u+rise}         {level1}  {0.5u+dwell}     {level1}
+ {0.5u+dwell+rise}   {level2}  {0.5u+2*dwell}   {level2}
+ {0.5u+2*dwell+rise} {level3}  {0.5u+3*dwell}   {level3}
+ {0.5u+3*dwell+rise} {level4}  {0.5u+4*dwell}   {level4}
+ {0.5u+4*dwell+rise} {level5} )
Vsn sn 0 0
Vref vr 0 {vref}
Vband band 0 {settle_band}

* sources and load, as in the settle bench
Rsp sp   SENSE_P {rsource}
Rsn sn   SENSE_N {rsource}
Rvr vr   VREF    {rsource}
Vdd VDD  0       {vdd}
Rl  OUT  0       {rload}
Cl  OUT  0       {cload}
Ren VDD  EN      {rsource}

Xdut VDD 0 SENSE_P SENSE_N VREF OUT EN lantern_sense

.control
set num_threads=1
op
let op_out_v = v(OUT)
echo "op_out_v = $&op_out_v"
save v(OUT) v(sp) v(band)
tran 2n 15.5u
let out = v(OUT)
let stim = v(sp)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata model_start.txt out stim band
.endc
.end
