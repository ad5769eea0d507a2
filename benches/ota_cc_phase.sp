MEAQF Cc lead of the second integrator's OTA against the q code
.param tb_qcode=16
.func tb_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vsupply vdd 0 {vdd}
* bias current, sunk, rising with absolute temperature as in the filter
bbias ibias 0 i={1u/300.15}*(temper+273.15)
rbias ibias 0 10meg
xbias ibias vbo vbn vbc vdd 0 meaqf_bias
xvcm vcm ibias vbc vdd 0 meaqf_vcm
einp inp_c 0 vcm 0 1
vinp inp inp_c dc 0 ac 0.5
einn inn_c 0 vcm 0 1
vinn inn inn_c dc 0 ac -0.5
* outputs held at vcm, so the output current is read into an AC short; i(v) flows from the node into the source
eoutp outp_c 0 vcm 0 1
voutp outp outp_c 0
eoutn outn_c 0 vcm 0 1
voutn outn outn_c 0
* cmc at the CMFB's balance with the outputs at vcm
xcmfb outp outn vcm cmc ibias vdd 0 meaqf_cmfb
xota inp inn outp outn sp sn cmc ibias vbo vbn vbc vdd 0 meaqf_ota
xcc sp sn q4 q3 q2 q1 q0 vdd 0 meaqf_ccarray
vq4 tq4 0 {vdd*tb_bit(tb_qcode, 16)}
vq3 tq3 0 {vdd*tb_bit(tb_qcode, 8)}
vq2 tq2 0 {vdd*tb_bit(tb_qcode, 4)}
vq1 tq1 0 {vdd*tb_bit(tb_qcode, 2)}
vq0 tq0 0 {vdd*tb_bit(tb_qcode, 1)}
rq4 tq4 q4 1k
rq3 tq3 q3 1k
rq2 tq2 q2 1k
rq1 tq1 q1 1k
rq0 tq0 q0 1k
.control
foreach code 0 16 31
  alterparam tb_qcode=$code
  reset
  ac lin 1 455k 455k
  let gm = (i(voutp)-i(voutn))/2
  let phase = real(180/pi*ph(gm))
  let gm_us = real(mag(gm)*1e6)
  echo "phase_deg_q$code = $&phase"
  echo "gm_us_q$code = $&gm_us"
end
.endc
.end
