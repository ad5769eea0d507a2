MEAQF saturation margins of meaqf_ota at the signal crest
* 300 mVpp differential is 75 mV on each side. The output crest is taken in phase and in opposite phase with the
* input crest, since an integrator's output lags its input by a quarter period.
.param tb_swing=0.075 tb_out=0.075
vsupply vdd 0 {vdd}
* bias current, sunk, rising with absolute temperature as in the filter
bbias ibias 0 i={1u/300.15}*(temper+273.15)
rbias ibias 0 10meg
xbias ibias vbo vbn vbc vdd 0 meaqf_bias
xvcm vcm ibias vbc vdd 0 meaqf_vcm
einp inp_c 0 vcm 0 1
vinp inp inp_c {tb_swing}
einn inn_c 0 vcm 0 1
vinn inn inn_c {-tb_swing}
eoutp outp_c 0 vcm 0 1
voutp outp outp_c {tb_out}
eoutn outn_c 0 vcm 0 1
voutn outn outn_c {-tb_out}
xcmfb outp_c outn_c vcm cmc ibias vdd 0 meaqf_cmfb
xota inp inn outp outn sp sn cmc ibias vbo vbn vbc vdd 0 meaqf_ota
.control
let worst = vector(9)
let worst = worst + 1
foreach phase 1 -1
  alterparam tb_out = {0.075*$phase}
  reset
  op
  let tail = min(abs(@n.xota.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtp.nsg13_lv_pmos[vdss]), abs(@n.xota.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtn.nsg13_lv_pmos[vdss]))
  let input = min(abs(@n.xota.xmip.nsg13_lv_pmos[vds]) - abs(@n.xota.xmip.nsg13_lv_pmos[vdss]), abs(@n.xota.xmin.nsg13_lv_pmos[vds]) - abs(@n.xota.xmin.nsg13_lv_pmos[vdss]))
  let dcasc = min(@n.xota.xmcdp.nsg13_lv_nmos[vds] - @n.xota.xmcdp.nsg13_lv_nmos[vdss], @n.xota.xmcdn.nsg13_lv_nmos[vds] - @n.xota.xmcdn.nsg13_lv_nmos[vdss])
  let dmirror = min(@n.xota.xmmdp.nsg13_lv_nmos[vds] - @n.xota.xmmdp.nsg13_lv_nmos[vdss], @n.xota.xmmdn.nsg13_lv_nmos[vds] - @n.xota.xmmdn.nsg13_lv_nmos[vdss])
  let omirror = min(@n.xota.xmmop.nsg13_lv_nmos[vds] - @n.xota.xmmop.nsg13_lv_nmos[vdss], @n.xota.xmmon.nsg13_lv_nmos[vds] - @n.xota.xmmon.nsg13_lv_nmos[vdss])
  let ocasc = min(@n.xota.xmcop.nsg13_lv_nmos[vds] - @n.xota.xmcop.nsg13_lv_nmos[vdss], @n.xota.xmcon.nsg13_lv_nmos[vds] - @n.xota.xmcon.nsg13_lv_nmos[vdss])
  let source = min(abs(@n.xota.xmqop.nsg13_lv_pmos[vds]) - abs(@n.xota.xmqop.nsg13_lv_pmos[vdss]), abs(@n.xota.xmqon.nsg13_lv_pmos[vds]) - abs(@n.xota.xmqon.nsg13_lv_pmos[vdss]))
  let shift = min(@n.xota.xmgp.nsg13_lv_nmos[vds] - @n.xota.xmgp.nsg13_lv_nmos[vdss], @n.xota.xmgn.nsg13_lv_nmos[vds] - @n.xota.xmgn.nsg13_lv_nmos[vdss])
  let sink = min(@n.xota.xmkp.nsg13_lv_nmos[vds] - @n.xota.xmkp.nsg13_lv_nmos[vdss], @n.xota.xmkn.nsg13_lv_nmos[vds] - @n.xota.xmkn.nsg13_lv_nmos[vdss])
  let now = vector(9)
  let now[0] = tail
  let now[1] = input
  let now[2] = dcasc
  let now[3] = dmirror
  let now[4] = omirror
  let now[5] = ocasc
  let now[6] = source
  let now[7] = shift
  let now[8] = sink
  let worst = (worst lt now) * worst + (worst ge now) * now
end
let vcm_v = v(vcm)
let tail_mv = worst[0]*1e3
let input_mv = worst[1]*1e3
let diode_cascode_mv = worst[2]*1e3
let diode_mirror_mv = worst[3]*1e3
let mirror_mv = worst[4]*1e3
let cascode_mv = worst[5]*1e3
let src_mv = worst[6]*1e3
let shift_sink_mv = worst[7]*1e3
let cm_sink_mv = worst[8]*1e3
print vcm_v tail_mv input_mv diode_cascode_mv diode_mirror_mv mirror_mv cascode_mv src_mv shift_sink_mv cm_sink_mv
.endc
.end
