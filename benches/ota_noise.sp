MEAQF noise factor of meaqf_ota by device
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
eoutp outp_c 0 vcm 0 1
voutp outp outp_c 0
eoutn outn_c 0 vcm 0 1
voutn outn outn_c 0
* cmc at the CMFB's balance with the outputs at vcm
xcmfb outp outn vcm cmc ibias vdd 0 meaqf_cmfb
xota inp inn outp outn sp sn cmc ibias vbo vbn vbc vdd 0 meaqf_ota
* half the difference of the output currents, the current of the plan's node equations, as a voltage
hsense sense 0 poly(2) voutp voutn 0 0.5 -0.5
rsense sense 0 1g
bkelvin tkelvin 0 v=temper+273.15
rkelvin tkelvin 0 1meg
.control
op
let kelvin = v(tkelvin)
ac lin 1 455k 455k
let gm = mag(i(voutp)-i(voutn))/2
set sqrnoise
noise v(sense) vinp lin 1 455k 455k 1
let f_total = noise1.onoise_spectrum/(4*1.380649e-23*op1.kelvin*ac1.gm)
print f_total
setplot noise1
print all > ota_noise_devices.txt
.endc
.end
