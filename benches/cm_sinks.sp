MEAQF operating point of Gm1's output branch and the CM offsets at mid codes
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
.control
op
let sink_gm1_ua = 1e6*min(@n.xdut.xgm1.xmkp.nsg13_lv_nmos[ids], @n.xdut.xgm1.xmkn.nsg13_lv_nmos[ids])
let source_gm1_ua = 1e6*@n.xdut.xgm1.xmpop.nsg13_lv_pmos[ids]
let cascode_gm_gds = @n.xdut.xgm1.xmcop.nsg13_lv_nmos[gm]/@n.xdut.xgm1.xmcop.nsg13_lv_nmos[gds]
let cmc1_v = v(xdut.cmc1)
let cmc2_v = v(xdut.xint2.cmc)
let v1_offset_mv = 1e3*((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let v2_offset_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let v3_offset_mv = 1e3*((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
print sink_gm1_ua source_gm1_ua cascode_gm_gds cmc1_v cmc2_v v1_offset_mv v2_offset_mv v3_offset_mv
.endc
.end
