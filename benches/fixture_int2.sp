* bench fixture around meaqf_int2 alone, loaded as in the filter

.param tb_fcode=128 tb_qcode=16
.func tb_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

xdut v3p v3n outp outn q4 q3 q2 q1 q0 vcm ibias vbo vbn vbc vdd 0 meaqf_int2

* C2 bank at the mid f0 code
xbank outp outn tb_f7 tb_f6 tb_f5 tb_f4 tb_f3 tb_f2 tb_f1 tb_f0 vdd 0 meaqf_capbank
vf7 tb_f7 0 {vdd*tb_bit(tb_fcode, 128)}
vf6 tb_f6 0 {vdd*tb_bit(tb_fcode, 64)}
vf5 tb_f5 0 {vdd*tb_bit(tb_fcode, 32)}
vf4 tb_f4 0 {vdd*tb_bit(tb_fcode, 16)}
vf3 tb_f3 0 {vdd*tb_bit(tb_fcode, 8)}
vf2 tb_f2 0 {vdd*tb_bit(tb_fcode, 4)}
vf1 tb_f1 0 {vdd*tb_bit(tb_fcode, 2)}
vf0 tb_f0 0 {vdd*tb_bit(tb_fcode, 1)}

* next stage: the inputs of gm1 and gm3, their outputs held at vcm, and the route between the blocks
xgm1 outn outp tb_o1p tb_o1n tb_s1p tb_s1n tb_cmc ibias vbo vbn vbc vdd 0 meaqf_ota
xgm3 outn outp tb_o3p tb_o3n tb_cmc ibias vbo vdd 0 meaqf_ota_damp
eo1p tb_o1p 0 vcm 0 1
eo1n tb_o1n 0 vcm 0 1
eo3p tb_o3p 0 vcm 0 1
eo3n tb_o3n 0 vcm 0 1
vcmc tb_cmc 0 0.3
cw2p outp 0 20f
cw2n outn 0 20f

* bias, common-mode reference and supply as in the filter
xbias ibias vbo vbn vbc vdd 0 meaqf_bias
xvcm vcm ibias vbc vdd 0 meaqf_vcm
bbias ibias 0 i={1u/300.15}*(temper+273.15)
rbias ibias 0 10meg
vsupply vdd 0 dc {vdd}

* input at V3's common mode, which cmfb3 holds at vcm
ev3p v3p 0 vcm 0 1
ev3n v3n 0 vcm 0 1

* q code
vq4 tb_q4 0 {vdd*tb_bit(tb_qcode, 16)}
vq3 tb_q3 0 {vdd*tb_bit(tb_qcode, 8)}
vq2 tb_q2 0 {vdd*tb_bit(tb_qcode, 4)}
vq1 tb_q1 0 {vdd*tb_bit(tb_qcode, 2)}
vq0 tb_q0 0 {vdd*tb_bit(tb_qcode, 1)}
rq4 tb_q4 q4 1k
rq3 tb_q3 q3 1k
rq2 tb_q2 q2 1k
rq1 tb_q1 q1 1k
rq0 tb_q0 q0 1k

* gmin stepping from the nodeset needs up to a few thousand iterations; with fewer, some corners fall back on
* ngspice's transient start, which the bench refuses
.option itl1=3000
.nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.cmc)=0.24 v(ibias)={vdd-0.37} v(vbc)=0.43 v(vcm)=0.5
