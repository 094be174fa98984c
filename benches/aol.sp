* aol.sp    open-loop gain in the closed difference loop
* ----------------------------------------------------------------------------
* The AC signal rides on SENSE_N, so INP stays put and the input common mode
* hardly moves; OUT/(INP - INN) is then the differential gain alone, free of
* the common-mode term that an AC signal on SENSE_P would mix in.
* ----------------------------------------------------------------------------
.include ../ip/lantern_sense.spice
.include ../ip/ls_amplifier.spice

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

Xdut VDD 0 SENSE_P SENSE_N VREF OUT lantern_sense

.control
set num_threads=1
op
let iref_ua = @n.xdut.xamp.xref.xmp2.nsg13_lv_pmos[ids]*1e6
echo "iref_ua = $&iref_ua"
let vout_v = v(OUT)
echo "vout_v = $&vout_v"

* saturation margins, vds - vdss, of cascodes, sinks and floating sources
let margin_sinkl_mv    = 1e3*(@n.xdut.xamp.xgain.xsinkl.nsg13_lv_nmos[vds]    - @n.xdut.xamp.xgain.xsinkl.nsg13_lv_nmos[vdss])
let margin_sinkr_mv    = 1e3*(@n.xdut.xamp.xgain.xsinkr.nsg13_lv_nmos[vds]    - @n.xdut.xamp.xgain.xsinkr.nsg13_lv_nmos[vdss])
let margin_ncasl_mv    = 1e3*(@n.xdut.xamp.xgain.xncasl.nsg13_lv_nmos[vds]    - @n.xdut.xamp.xgain.xncasl.nsg13_lv_nmos[vdss])
let margin_ncasr_mv    = 1e3*(@n.xdut.xamp.xgain.xncasr.nsg13_lv_nmos[vds]    - @n.xdut.xamp.xgain.xncasr.nsg13_lv_nmos[vdss])
let margin_floatnl_mv  = 1e3*(@n.xdut.xamp.xgain.xfloatnl.nsg13_lv_nmos[vds]  - @n.xdut.xamp.xgain.xfloatnl.nsg13_lv_nmos[vdss])
let margin_tail_mv     = 1e3*(@n.xdut.xamp.xgain.xtail.nsg13_lv_pmos[vds]     - @n.xdut.xamp.xgain.xtail.nsg13_lv_pmos[vdss])
let margin_tailcas_mv  = 1e3*(@n.xdut.xamp.xgain.xtailcas.nsg13_lv_pmos[vds]  - @n.xdut.xamp.xgain.xtailcas.nsg13_lv_pmos[vdss])
let margin_psrcl_mv    = 1e3*(@n.xdut.xamp.xgain.xpsrcl.nsg13_lv_pmos[vds]    - @n.xdut.xamp.xgain.xpsrcl.nsg13_lv_pmos[vdss])
let margin_psrcr_mv    = 1e3*(@n.xdut.xamp.xgain.xpsrcr.nsg13_lv_pmos[vds]    - @n.xdut.xamp.xgain.xpsrcr.nsg13_lv_pmos[vdss])
let margin_pcasl_mv    = 1e3*(@n.xdut.xamp.xgain.xpcasl.nsg13_lv_pmos[vds]    - @n.xdut.xamp.xgain.xpcasl.nsg13_lv_pmos[vdss])
let margin_pcasr_mv    = 1e3*(@n.xdut.xamp.xgain.xpcasr.nsg13_lv_pmos[vds]    - @n.xdut.xamp.xgain.xpcasr.nsg13_lv_pmos[vdss])
let margin_floatpl_mv  = 1e3*(@n.xdut.xamp.xgain.xfloatpl.nsg13_lv_pmos[vds]  - @n.xdut.xamp.xgain.xfloatpl.nsg13_lv_pmos[vdss])
let margin_floatp_mv   = 1e3*(@n.xdut.xamp.xout.xfloatp.nsg13_lv_pmos[vds]    - @n.xdut.xamp.xout.xfloatp.nsg13_lv_pmos[vdss])
let margin_floatn_mv   = 1e3*(@n.xdut.xamp.xout.xfloatn.nsg13_lv_nmos[vds]    - @n.xdut.xamp.xout.xfloatn.nsg13_lv_nmos[vdss])
let margin_min_mv = 1e9
let margin_min_mv = min(margin_min_mv, margin_sinkl_mv)
let margin_min_mv = min(margin_min_mv, margin_sinkr_mv)
let margin_min_mv = min(margin_min_mv, margin_ncasl_mv)
let margin_min_mv = min(margin_min_mv, margin_ncasr_mv)
let margin_min_mv = min(margin_min_mv, margin_floatnl_mv)
let margin_min_mv = min(margin_min_mv, margin_tail_mv)
let margin_min_mv = min(margin_min_mv, margin_tailcas_mv)
let margin_min_mv = min(margin_min_mv, margin_psrcl_mv)
let margin_min_mv = min(margin_min_mv, margin_psrcr_mv)
let margin_min_mv = min(margin_min_mv, margin_pcasl_mv)
let margin_min_mv = min(margin_min_mv, margin_pcasr_mv)
let margin_min_mv = min(margin_min_mv, margin_floatpl_mv)
let margin_min_mv = min(margin_min_mv, margin_floatp_mv)
let margin_min_mv = min(margin_min_mv, margin_floatn_mv)
echo "margin_sinkl_mv = $&margin_sinkl_mv"
echo "margin_sinkr_mv = $&margin_sinkr_mv"
echo "margin_ncasl_mv = $&margin_ncasl_mv"
echo "margin_ncasr_mv = $&margin_ncasr_mv"
echo "margin_floatnl_mv = $&margin_floatnl_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_tailcas_mv = $&margin_tailcas_mv"
echo "margin_psrcl_mv = $&margin_psrcl_mv"
echo "margin_psrcr_mv = $&margin_psrcr_mv"
echo "margin_pcasl_mv = $&margin_pcasl_mv"
echo "margin_pcasr_mv = $&margin_pcasr_mv"
echo "margin_floatpl_mv = $&margin_floatpl_mv"
echo "margin_floatp_mv = $&margin_floatp_mv"
echo "margin_floatn_mv = $&margin_floatn_mv"
echo "margin_min_mv = $&margin_min_mv"
ac dec 20 1 1e9
let gain = db(v(OUT)/(v(xdut.inp) - v(xdut.inn)))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
