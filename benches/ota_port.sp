MEAQF port admittances of meaqf_ota at 455 kHz
.param tb_in=1 tb_out=0
vsupply vdd 0 {vdd}
* bias current, sunk, rising with absolute temperature as in the filter
bbias ibias 0 i={1u/300.15}*(temper+273.15)
rbias ibias 0 10meg
xbias ibias vbo vbn vbc vdd 0 meaqf_bias
xvcm vcm ibias vbc vdd 0 meaqf_vcm
einp inp_c 0 vcm 0 1
vinp inp inp_c dc 0 ac {tb_in}
einn inn_c 0 vcm 0 1
vinn inn inn_c dc 0
eoutp outp_c 0 vcm 0 1
voutp outp outp_c dc 0 ac {tb_out}
eoutn outn_c 0 vcm 0 1
voutn outn outn_c dc 0 ac {-tb_out}
* The CMFB senses the outputs ahead of the AC drive, so that its gates add nothing to cout and cmc stays an AC
* ground. It then sits at its balance with the outputs at vcm.
xcmfb outp_c outn_c vcm cmc ibias vdd 0 meaqf_cmfb
xota inp inn outp outn sp sn cmc ibias vbo vbn vbc vdd 0 meaqf_ota
* i(v) flows from the node into the source, so a port draws -i(v)
.control
ac lin 1 455k 455k
let cin_ff = real(-imag(i(vinp))/(2*pi*455e3)*1e15)
print cin_ff
alterparam tb_in=0
alterparam tb_out=1
reset
ac lin 1 455k 455k
* outputs driven in opposite phase, so the bias lines see no signal, as in the filter
let go_us = real(-real(i(voutp)-i(voutn))/2*1e6)
let cout_ff = real(-imag(i(voutp)-i(voutn))/2/(2*pi*455e3)*1e15)
print go_us cout_ff
.endc
.end
