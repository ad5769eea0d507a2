* meaqf_biquad: 455 kHz bandpass biquad, fully balanced gm-C
.subckt meaqf_biquad inp inn outp outn vcm ibias f7 f6 f5 f4 f3 f2 f1 f0 q4 q3 q2 q1 q0 vdd vss

* bias and common-mode reference
xbias ibias vbo vbn vbc vdd vss meaqf_bias
xvcm vcm ibias vbc vdd vss meaqf_vcm

* first integrator, inverting: (C1/2) s V1 = -Gm1 V2
xgm1 outn outp v1p v1n s1p s1n cmc1 ibias vbo vbn vbc vdd vss meaqf_ota
xcmfb1 v1p v1n vcm cmc1 ibias vdd vss meaqf_cmfb
xbank1 v1p v1n f7 f6 f5 f4 f3 f2 f1 f0 vdd vss meaqf_capbank

* summing node V3: (G5 + s Cp/2) V3 = Gm4 V1 - Gm3 V2 - Gm6 Vin
* G5 is the R5 pair, 2 x 32 kohm between v3p and v3n. It carries no common-mode current, and its centre tap
* carries V3's common mode alone, which meaqf_cmfb3 senses.
xr5p v3p tap vss rppd w=0.5u l=61.5u m=1 b=0
xr5n tap v3n vss rppd w=0.5u l=61.5u m=1 b=0
xgm4 v1p v1n v3p v3n s4p s4n cmc3 ibias vbo vbn vbc vdd vss meaqf_ota
xgm3 outn outp v3p v3n cmc3 ibias vbo vdd vss meaqf_ota_damp
xgm6 inp inn v3p v3n cmc3 ibias vbo vdd vss meaqf_ota_damp
xcmfb3 tap vcm cmc3 ibias vdd vss meaqf_cmfb3

* second integrator with the Cc array: (C2/2) s V2 = Gm2 V3
xint2 v3p v3n outp outn q4 q3 q2 q1 q0 vcm ibias vbo vbn vbc vdd vss meaqf_int2
xbank2 outp outn f7 f6 f5 f4 f3 f2 f1 f0 vdd vss meaqf_capbank

* routes between blocks, about 0.1 fF/um
xw1p v1p vss cparasitic c=20f
xw1n v1n vss cparasitic c=20f
xw3p v3p vss cparasitic c=15f
xw3n v3n vss cparasitic c=15f
xw2p outp vss cparasitic c=20f
xw2n outn vss cparasitic c=20f
xwc1 cmc1 vss cparasitic c=5f
xwc3 cmc3 vss cparasitic c=10f
xwt tap vss cparasitic c=5f
xwb ibias vss cparasitic c=30f
xwv vcm vss cparasitic c=20f
xwo vbo vss cparasitic c=30f
xwn vbn vss cparasitic c=30f
xwc vbc vss cparasitic c=30f

* port loads of gm1, gm4 and cmfb1, which stay schematics: their cells' own estimates, moved here once the
* drawn second integrator took those cells' wire loads away. The inner nodes' few fF are not carried.
xlo1n outn vss cparasitic c=4f
xlo1p outp vss cparasitic c=4f
xl1p v1p vss cparasitic c=12f
xl1n v1n vss cparasitic c=12f
xl3p v3p vss cparasitic c=5f
xl3n v3n vss cparasitic c=5f
xls1p s1p vss cparasitic c=4f
xls1n s1n vss cparasitic c=4f
xls4p s4p vss cparasitic c=4f
xls4n s4n vss cparasitic c=4f
xlc1 cmc1 vss cparasitic c=8f
xlc3 cmc3 vss cparasitic c=4f
xlb ibias vss cparasitic c=15f
xlo vbo vss cparasitic c=12f
xln vbn vss cparasitic c=8f
xlc vbc vss cparasitic c=10f
xlv vcm vss cparasitic c=3f
xld vdd vss cparasitic c=15f
.ends meaqf_biquad
