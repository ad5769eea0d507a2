MEAQF supply current at mid codes
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
.save i(vsupply)
.control
tran 50n 20u
meas tran ivdd avg i(vsupply) from=10u to=20u
let idd_ua = -ivdd*1e6
print idd_ua
.endc
.end
