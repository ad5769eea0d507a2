MEAQF CM step on V3
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
* 0.1 uA more into each side of V3 from 2 us on, a 2% imbalance of one OTA's sources against its mirror
istepp 0 xdut.v3p pulse(0 0.1u 2u 10n 10n 1 2)
istepn 0 xdut.v3n pulse(0 0.1u 2u 10n 10n 1 2)
.save v(xdut.v3p) v(xdut.v3n) v(vcm)
.control
tran 5n 12u
let cm3 = (v(xdut.v3p)+v(xdut.v3n))/2
wrdata cm_step.txt cm3 v(vcm)
.endc
.end
