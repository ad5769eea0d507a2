MEAQF output noise at mid codes by device
.include build/netlists/meaqf_biquad.spice
.include benches/fixture_biquad.sp
.control
ac lin 801 300k 700k
let h = v(outp)-v(outn)
wrdata noise_split_ac.txt real(h) imag(h)
set sqrnoise
set filetype=binary

* the noise bench's grid and ngspice's own integration, device by device
noise v(outp,outn) vinp1 dec 100 100k 1meg 1
setplot noise2
write noise_bench.raw
let vn_bench_mvrms = sqrt(onoise_total)*1e3
print vn_bench_mvrms

* ngspice fits a power law to each step of the integral and drops the steps where that fit overflows, which are
* the flanks of a peak with Q above about 27, so the densities are integrated here by the trapezoid rule
noise v(outp,outn) vinp1 dec 200 100k 1meg 1
setplot noise3
write noise_split.raw
let points = length(frequency)
let step = frequency[1,points-1] - frequency[0,points-2]
let pair = onoise_spectrum[1,points-1] + onoise_spectrum[0,points-2]
let vn_mvrms = sqrt(0.5*mean(step*pair)*(points-1))*1e3
print vn_mvrms
.endc
.end
