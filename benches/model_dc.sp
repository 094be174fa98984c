* model_dc.sp    open-loop DC transfer for offset and swing
* ----------------------------------------------------------------------------
* model/fit.py puts the amplifier where the amplifier line stands. INN sits
* at the input common mode of SENSE_P = 0.8 V, (0.8 + 2 vref) / 3, and INP
* is swept 3 mV either side of it; OUT carries the stated load alone.
* ----------------------------------------------------------------------------
* amplifier

Vdd  VDD 0   {vdd}
Vcm  cm  0   {(0.8 + 2*vref)/3}
Vdif INP cm  0
Ren  VDD EN  {rsource}
Xamp VDD 0 INP cm OUT EN ls_amplifier
Rl   OUT 0   {rload}
Cl   OUT 0   {cload}

.control
set num_threads=1
dc Vdif -3m 3m 2u
let vd = v(INP) - v(cm)
let out = v(OUT)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt vd out
.endc
.end
