MEAQF output noise at mid codes
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
.control
ac lin 801 300k 700k
let h = v(outp)-v(outn)
wrdata noise_ac.txt real(h) imag(h)
set sqrnoise
* ngspice's own integral fits a power law to each step and drops the steps where that fit underflows, which are the
* flanks of a peak with Q above about 27, so the density is integrated here by the trapezoid rule
noise v(outp,outn) vinp1 dec 500 100k 1meg
setplot noise1
let points = length(frequency)
let step = frequency[1,points-1] - frequency[0,points-2]
let pair = onoise_spectrum[1,points-1] + onoise_spectrum[0,points-2]
let vn_mvrms = sqrt(0.5*mean(step*pair)*(points-1))*1e3
print vn_mvrms
.endc
.end
