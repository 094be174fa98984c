* ratio.sp    gain network ratios R2/R1 and R4/R3
* ----------------------------------------------------------------------------
* The network alone, driven at the top of the sensed range with INP and INN
* open. Each arm's ratio is read from its tap voltage against 1/2.
* ----------------------------------------------------------------------------
.include ../ip/ls_network.spice

Vsp  SENSE_P 0 1.1
Vsn  SENSE_N 0 0
Vref VREF    0 {vref}
Vout OUT     0 0.6

Xnet SENSE_P SENSE_N VREF OUT INP INN 0 ls_network

.control
set num_threads=1
op
let ratio_p = (v(INP) - v(VREF))/(v(SENSE_P) - v(INP))
let ratio_n = (v(INN) - v(OUT))/(v(SENSE_N) - v(INN))
let error_p_pct = 100*abs(ratio_p/0.5 - 1)
let error_n_pct = 100*abs(ratio_n/0.5 - 1)
let error_pct = max(error_p_pct, error_n_pct)
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "error_pct = $&error_pct"
.endc
.end
