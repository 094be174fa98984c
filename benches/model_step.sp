* model_step.sp    settle step for the transistors and the model
* ----------------------------------------------------------------------------
* model/fit.py puts the amplifier where the amplifier line stands (nothing
* for the transistors of the sign-off netlist, or the fitted Verilog-A model)
* and the settle bench's stimulus, sources, load and instance where the step line
* stands, copied from benches/settle.sp between its step marks, with its
* transient line. The conditions of the settling row are set here, since a
* command bench is given none.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice
* amplifier

.param out_step    = 0.25
.param settle_band = 1e-3

* step

.control
set num_threads=1
op
let op_out_v = v(OUT)
echo "op_out_v = $&op_out_v"
save v(OUT) v(sp) v(band)
* transient
let out = v(OUT)
let stim = v(sp)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata model_step.txt out stim band
.endc
.end
