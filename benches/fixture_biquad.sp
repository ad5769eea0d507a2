* bench fixture around meaqf_biquad

.param tb_fcode=128 tb_qcode=16
.param tb_vdd0={vdd} tb_ramp=1n
.param tb_amp=0 tb_freq=455k tb_amp2=0 tb_freq2=568.75k
.param tb_load_cmc=0.3
.func tb_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

xdut inp inn outp outn vcm ibias f7 f6 f5 f4 f3 f2 f1 f0 q4 q3 q2 q1 q0 vdd 0 meaqf_biquad

* a start near the working point for the operating point
.nodeset v(xdut.v1p)=0.5 v(xdut.v1n)=0.5 v(xdut.v3p)=0.5 v(xdut.v3n)=0.5 v(outp)=0.5 v(outn)=0.5
+ v(xdut.cmc1)=0.33 v(xdut.cmc3)=0.33 v(xdut.xint2.cmc)=0.33 v(ibias)={vdd-0.37} v(xdut.vbc)=0.43 v(vcm)=0.5

* supply. The blend moves it toward tb_vddnext, for a dc sweep that carries an operating point to another supply.
.param tb_vddnext={vdd}
vsupply tb_vdd 0 dc {vdd} pwl(0 {tb_vdd0} {tb_ramp} {vdd})
esupply vdd tb_vdd tb_blend 0 {tb_vddnext - vdd}

vblend tb_blend 0 0

* bias current, sunk, rising with absolute temperature
bbias ibias 0 i={1u/300.15}*(temper+273.15)
rbias ibias 0 10meg

* f0 code. Each bit moves toward its value in tb_fnext as tb_blend goes from 0 to 1.
.param tb_fnext={tb_fcode} tb_qnext={tb_qcode}
vf7 tb_f7a 0 {vdd*tb_bit(tb_fcode, 128)}
ef7 tb_f7 tb_f7a tb_blend 0 {vdd*(tb_bit(tb_fnext, 128) - tb_bit(tb_fcode, 128))}
vf6 tb_f6a 0 {vdd*tb_bit(tb_fcode, 64)}
ef6 tb_f6 tb_f6a tb_blend 0 {vdd*(tb_bit(tb_fnext, 64) - tb_bit(tb_fcode, 64))}
vf5 tb_f5a 0 {vdd*tb_bit(tb_fcode, 32)}
ef5 tb_f5 tb_f5a tb_blend 0 {vdd*(tb_bit(tb_fnext, 32) - tb_bit(tb_fcode, 32))}
vf4 tb_f4a 0 {vdd*tb_bit(tb_fcode, 16)}
ef4 tb_f4 tb_f4a tb_blend 0 {vdd*(tb_bit(tb_fnext, 16) - tb_bit(tb_fcode, 16))}
vf3 tb_f3a 0 {vdd*tb_bit(tb_fcode, 8)}
ef3 tb_f3 tb_f3a tb_blend 0 {vdd*(tb_bit(tb_fnext, 8) - tb_bit(tb_fcode, 8))}
vf2 tb_f2a 0 {vdd*tb_bit(tb_fcode, 4)}
ef2 tb_f2 tb_f2a tb_blend 0 {vdd*(tb_bit(tb_fnext, 4) - tb_bit(tb_fcode, 4))}
vf1 tb_f1a 0 {vdd*tb_bit(tb_fcode, 2)}
ef1 tb_f1 tb_f1a tb_blend 0 {vdd*(tb_bit(tb_fnext, 2) - tb_bit(tb_fcode, 2))}
vf0 tb_f0a 0 {vdd*tb_bit(tb_fcode, 1)}
ef0 tb_f0 tb_f0a tb_blend 0 {vdd*(tb_bit(tb_fnext, 1) - tb_bit(tb_fcode, 1))}
rf7 tb_f7 f7 1k
rf6 tb_f6 f6 1k
rf5 tb_f5 f5 1k
rf4 tb_f4 f4 1k
rf3 tb_f3 f3 1k
rf2 tb_f2 f2 1k
rf1 tb_f1 f1 1k
rf0 tb_f0 f0 1k

* q code
vq4 tb_q4a 0 {vdd*tb_bit(tb_qcode, 16)}
eq4 tb_q4 tb_q4a tb_blend 0 {vdd*(tb_bit(tb_qnext, 16) - tb_bit(tb_qcode, 16))}
vq3 tb_q3a 0 {vdd*tb_bit(tb_qcode, 8)}
eq3 tb_q3 tb_q3a tb_blend 0 {vdd*(tb_bit(tb_qnext, 8) - tb_bit(tb_qcode, 8))}
vq2 tb_q2a 0 {vdd*tb_bit(tb_qcode, 4)}
eq2 tb_q2 tb_q2a tb_blend 0 {vdd*(tb_bit(tb_qnext, 4) - tb_bit(tb_qcode, 4))}
vq1 tb_q1a 0 {vdd*tb_bit(tb_qcode, 2)}
eq1 tb_q1 tb_q1a tb_blend 0 {vdd*(tb_bit(tb_qnext, 2) - tb_bit(tb_qcode, 2))}
vq0 tb_q0a 0 {vdd*tb_bit(tb_qcode, 1)}
eq0 tb_q0 tb_q0a tb_blend 0 {vdd*(tb_bit(tb_qnext, 1) - tb_bit(tb_qcode, 1))}
rq4 tb_q4 q4 1k
rq3 tb_q3 q3 1k
rq2 tb_q2 q2 1k
rq1 tb_q1 q1 1k
rq0 tb_q0 q0 1k

* input, around the filter's own vcm
vinp1 tb_inp1 vcm dc 0 ac 0.5 sin(0 {tb_amp/2} {tb_freq})
vinp2 tb_inp tb_inp1 dc 0 sin(0 {tb_amp2/2} {tb_freq2})
rinp tb_inp inp 1k
vinn1 tb_inn1 vcm dc 0 ac -0.5 sin(0 {-tb_amp/2} {tb_freq})
vinn2 tb_inn tb_inn1 dc 0 sin(0 {-tb_amp2/2} {tb_freq2})
rinn tb_inn inn 1k

* next stage's input on its own supply and bias, its outputs held at the vcm pin's voltage
xload outp outn tb_loadp tb_loadn tb_load_cmc tb_load_bias tb_load_vbo tb_vddl 0 meaqf_ota_damp
xloadbias tb_load_bias tb_load_vbo tb_load_vbn tb_load_vbc tb_vddl 0 meaqf_bias
iloadbias tb_load_bias 0 1u
vloadsupply tb_vddl 0 {vdd}
eloadp tb_loadp 0 vcm 0 1
eloadn tb_loadn 0 vcm 0 1
vload_cmc tb_load_cmc 0 {tb_load_cmc}
