MEAQF output noise at mid codes
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
.control
ac lin 801 300k 700k
let h = v(outp)-v(outn)
wrdata noise_ac.txt real(h) imag(h)
noise v(outp,outn) vinp1 dec 100 100k 1meg
setplot noise2
let vn_mvrms = onoise_total*1e3
print vn_mvrms
.endc
.end
