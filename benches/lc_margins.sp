* lc_margins.sp    current channel saturation margins at the input extremes
* ----------------------------------------------------------------------------
* The closed loop with the choppers held straight, at a shunt voltage of
* 0 mV. Each margin is VDS - VDSsat of the device, in mV, the least of a
* pair. At common_mode = 0.5 V the amplifier input sits at 0.485 V, where the
* tail has the least room.
* ----------------------------------------------------------------------------
.include lc_held.spice

Vsn sn 0 {common_mode}
Vsp sp 0 {common_mode}
Vref vr 0 {vref}
Vdd VDD 0 {vdd}
Rsp sp SHUNT_P 1
Rsn sn SHUNT_N 1
Rvr vr VREF    1
Rl  OUT 0 {rload}
Cl  OUT 0 {cload}
Xamp VDD 0 INP INN OUT lc_held crossed=0
Xnet SHUNT_P SHUNT_N VREF OUT INP INN 0 lc_network

* reference current, on a replica of XR1 in ls_reference
Eiref iref_copy 0 xamp.xref.degeneration 0 1
Viref iref_copy iref_top 0
Xiref iref_top 0 0 rppd w=2u l=128u b=0

.control
set num_threads=1
op
let iref_ua = abs(i(Viref))*1e6
echo "iref_ua = $&iref_ua"
let input_v = v(INN)
echo "input_v = $&input_v"

let tail_margin_mv = 1e3*(abs(@n.xamp.xgain.xtail.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xtail.nsg13_lv_nmos[vdss]))
echo "tail_margin_mv = $&tail_margin_mv"
let pair_a = abs(@n.xamp.xgain.xpaira.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xpaira.nsg13_lv_nmos[vdss])
let pair_b = abs(@n.xamp.xgain.xpairb.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xpairb.nsg13_lv_nmos[vdss])
let pair_margin_mv = 1e3*pair_a
if pair_b < pair_a
  let pair_margin_mv = 1e3*pair_b
end
echo "pair_margin_mv = $&pair_margin_mv"
let source_a = abs(@n.xamp.xgain.xsrca.nsg13_lv_pmos[vds]) - abs(@n.xamp.xgain.xsrca.nsg13_lv_pmos[vdss])
let source_b = abs(@n.xamp.xgain.xsrcb.nsg13_lv_pmos[vds]) - abs(@n.xamp.xgain.xsrcb.nsg13_lv_pmos[vdss])
let fold_source_margin_mv = 1e3*source_a
if source_b < source_a
  let fold_source_margin_mv = 1e3*source_b
end
echo "fold_source_margin_mv = $&fold_source_margin_mv"
let pcas_l = abs(@n.xamp.xgain.xpcasl.nsg13_lv_pmos[vds]) - abs(@n.xamp.xgain.xpcasl.nsg13_lv_pmos[vdss])
let pcas_r = abs(@n.xamp.xgain.xpcasr.nsg13_lv_pmos[vds]) - abs(@n.xamp.xgain.xpcasr.nsg13_lv_pmos[vdss])
let pmos_cascode_margin_mv = 1e3*pcas_l
if pcas_r < pcas_l
  let pmos_cascode_margin_mv = 1e3*pcas_r
end
echo "pmos_cascode_margin_mv = $&pmos_cascode_margin_mv"
let ncas_l = abs(@n.xamp.xgain.xncasl.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xncasl.nsg13_lv_nmos[vdss])
let ncas_r = abs(@n.xamp.xgain.xncasr.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xncasr.nsg13_lv_nmos[vdss])
let nmos_cascode_margin_mv = 1e3*ncas_l
if ncas_r < ncas_l
  let nmos_cascode_margin_mv = 1e3*ncas_r
end
echo "nmos_cascode_margin_mv = $&nmos_cascode_margin_mv"
let sink_l = abs(@n.xamp.xgain.xsinkl.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xsinkl.nsg13_lv_nmos[vdss])
let sink_r = abs(@n.xamp.xgain.xsinkr.nsg13_lv_nmos[vds]) - abs(@n.xamp.xgain.xsinkr.nsg13_lv_nmos[vdss])
let sink_margin_mv = 1e3*sink_l
if sink_r < sink_l
  let sink_margin_mv = 1e3*sink_r
end
echo "sink_margin_mv = $&sink_margin_mv"
.endc
.end
