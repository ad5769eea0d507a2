* behavioural stand-in for meaqf_biquad
* f0 = ideal_fmid * 298/(170 + f) * (I/1.07 uA) * (300.15 K/T) * (1 + ideal_ftc*(T - 27 C))
* 1/Q = ideal_qinv + ideal_qstep*(q - 16) + ideal_qtc*(T - 27 C), gain -1 at f0
* V3 carries the offset ideal_offset, drawn per seed, and the output a cubic term ideal_cubic

.param ideal_fmid=470k ideal_ftc=0 ideal_qinv=0.025 ideal_qstep=0.0006 ideal_qtc=0 ideal_cubic=0
.param ideal_offset=agauss(0, 1m, 1)

.subckt meaqf_biquad inp inn outp outn vcm ibias f7 f6 f5 f4 f3 f2 f1 f0 q4 q3 q2 q1 q0 vdd vss
bvcm vcm vss v=0.5*v(vdd, vss)
vbias vdd bias_top 0
rbias bias_top ibias 500k

bfcode fcode vss v=128*u(v(f7, vss) - 0.5*v(vdd, vss)) + 64*u(v(f6, vss) - 0.5*v(vdd, vss))
+ + 32*u(v(f5, vss) - 0.5*v(vdd, vss)) + 16*u(v(f4, vss) - 0.5*v(vdd, vss)) + 8*u(v(f3, vss) - 0.5*v(vdd, vss))
+ + 4*u(v(f2, vss) - 0.5*v(vdd, vss)) + 2*u(v(f1, vss) - 0.5*v(vdd, vss)) + u(v(f0, vss) - 0.5*v(vdd, vss))
bqcode qcode vss v=16*u(v(q4, vss) - 0.5*v(vdd, vss)) + 8*u(v(q3, vss) - 0.5*v(vdd, vss))
+ + 4*u(v(q2, vss) - 0.5*v(vdd, vss)) + 2*u(v(q1, vss) - 0.5*v(vdd, vss)) + u(v(q0, vss) - 0.5*v(vdd, vss))

* w0 times half the 1 nF node capacitance, and 1/Q
bgm gm vss v={ideal_fmid}*6.283185*0.5n*298/(170 + v(fcode, vss))*i(vbias)/1.07u*300.15/(temper + 273.15)
+ *(1 + {ideal_ftc}*(temper - 27))
bqinv qinv vss v={ideal_qinv} + {ideal_qstep}*(v(qcode, vss) - 16) + {ideal_qtc}*(temper - 27)

* V1 integrates -V2
b1p vss v1p i=-v(gm, vss)*v(v2p, v2n)
b1n vss v1n i=v(gm, vss)*v(v2p, v2n)
c1p v1p vss 1n
c1n v1n vss 1n
r1p v1p vcm 1g
r1n v1n vcm 1g

* V3 = V1 - (V2 + Vin)/Q, resistive
b3p v3p vss v=v(vcm, vss) + 0.5*(v(v1p, v1n) - v(qinv, vss)*(v(v2p, v2n) + v(inp, inn)))
b3n v3n vss v=v(vcm, vss) - 0.5*(v(v1p, v1n) - v(qinv, vss)*(v(v2p, v2n) + v(inp, inn)))

* V2 integrates V3 and the offset
b2p vss v2p i=v(gm, vss)*(v(v3p, v3n) + {ideal_offset})
b2n vss v2n i=-v(gm, vss)*(v(v3p, v3n) + {ideal_offset})
c2p v2p vss 1n
c2n v2n vss 1n
r2p v2p vcm 1g
r2n v2n vcm 1g

* output stage
bop outp vss v=v(vcm, vss) + 0.5*(v(v2p, v2n) - {ideal_cubic}*v(v2p, v2n)*v(v2p, v2n)*v(v2p, v2n))
bon outn vss v=v(vcm, vss) - 0.5*(v(v2p, v2n) - {ideal_cubic}*v(v2p, v2n)*v(v2p, v2n)*v(v2p, v2n))
.ends

.subckt meaqf_ota_damp inp inn outp outn cmc vbp vbo vdd vss
cinp inp vss 1f
cinn inn vss 1f
routp outp vss 1g
routn outn vss 1g
rcmc cmc vss 1g
rvbp vbp vss 1g
rvbo vbo vss 1g
.ends

* the load's bias, a plain diode
.subckt meaqf_bias ibias vbo vbn vbc vdd vss
dbias vdd ibias dstandin
rvbo vbo vss 1g
rvbn vbn vss 1g
rvbc vbc vss 1g
.model dstandin d
.ends
