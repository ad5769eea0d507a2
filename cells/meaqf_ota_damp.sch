v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tails
1 ua each, 8u/2u at the
density of meaqf_ota} 60 -790 0 0 0.25 0.25 {}
T {input pair
5.5u/0.5u at the current density
of meaqf_ota, weak inversion} 60 -720 0 0 0.25 0.25 {}
T {degeneration
152 kohm each side, the
same delta as meaqf_ota at
a seventh of its current} 480 -450 0 0 0.25 0.25 {}
T {mirror, diode side
five 1u/4u fingers over 36 kohm, no
cascodes. its currents are
tenths of a microamp, so its
output conductance is small} 480 -330 0 0 0.25 0.25 {}
T {output sources
2u/16u at vbo, about 0.4 ua} 1000 -790 0 0 0.25 0.25 {}
T {mirror, output side
5:1 down, one 1u/4u finger over 187 kohm.
this sets gm near g5/32 (g5, the r5 pair)} 1000 -720 0 0 0.25 0.25 {}
T {cm sinks
1u/2u at cmc, one finger of the meaqf_ota
sinks, for the tenths of a microamp left over} 1500 -790 0 0 0.25 0.25 {}
T {wire loads} 60 160 0 0 0.3 0.3 {}
N 40 -540 280 -540 {lab=vbp}
N 320 -640 320 -570 {lab=vdd}
N 320 -540 330 -540 {lab=vdd}
N 330 -640 330 -540 {lab=vdd}
N 320 -510 320 -480 {lab=s1}
N 320 -480 320 -450 {lab=s1}
N 40 -420 280 -420 {lab=inp}
N 320 -420 330 -420 {lab=s1}
N 330 -480 330 -420 {lab=s1}
N 320 -480 330 -480 {lab=s1}
N 330 -480 390 -480 {lab=s1}
N 450 -480 530 -480 {lab=mid}
N 530 -480 610 -480 {lab=mid}
N 670 -480 770 -480 {lab=s2}
N 770 -480 780 -480 {lab=s2}
N 320 -390 320 -350 {lab=dp}
N 320 -350 320 -190 {lab=dp}
N 200 -350 320 -350 {lab=dp}
N 200 -350 200 -160 {lab=dp}
N 200 -160 280 -160 {lab=dp}
N 320 -160 330 -160 {lab=vss}
N 330 -160 330 60 {lab=vss}
N 320 -10 320 60 {lab=vss}
N 320 -130 320 -100 {lab=rdp}
N 320 -100 320 -70 {lab=rdp}
N 780 -640 780 -570 {lab=vdd}
N 770 -540 780 -540 {lab=vdd}
N 770 -640 770 -540 {lab=vdd}
N 780 -510 780 -480 {lab=s2}
N 780 -480 780 -450 {lab=s2}
N 770 -420 780 -420 {lab=s2}
N 770 -480 770 -420 {lab=s2}
N 780 -390 780 -350 {lab=dn}
N 780 -350 780 -190 {lab=dn}
N 780 -350 900 -350 {lab=dn}
N 900 -350 900 -160 {lab=dn}
N 820 -160 900 -160 {lab=dn}
N 770 -160 780 -160 {lab=vss}
N 770 -160 770 60 {lab=vss}
N 780 10 780 60 {lab=vss}
N 780 -130 780 -100 {lab=rdn}
N 780 -100 780 -50 {lab=rdn}
N 1060 -640 1060 -570 {lab=vdd}
N 1060 -540 1070 -540 {lab=vdd}
N 1070 -640 1070 -540 {lab=vdd}
N 1060 -510 1060 -420 {lab=outp}
N 1060 -420 1060 -220 {lab=outp}
N 1060 -220 1060 -190 {lab=outp}
N 1060 -160 1070 -160 {lab=vss}
N 1070 -160 1070 60 {lab=vss}
N 1060 30 1060 60 {lab=vss}
N 1060 -130 1060 -100 {lab=sp}
N 1060 -100 1060 -30 {lab=sp}
N 1060 -220 1260 -220 {lab=outp}
N 1260 -220 1260 -190 {lab=outp}
N 1250 -160 1260 -160 {lab=vss}
N 1250 -160 1250 60 {lab=vss}
N 1260 -130 1260 60 {lab=vss}
N 1540 -640 1540 -570 {lab=vdd}
N 1540 -540 1550 -540 {lab=vdd}
N 1550 -640 1550 -540 {lab=vdd}
N 1540 -510 1540 -420 {lab=outn}
N 1540 -420 1540 -220 {lab=outn}
N 1540 -220 1540 -190 {lab=outn}
N 1540 -160 1550 -160 {lab=vss}
N 1550 -160 1550 60 {lab=vss}
N 1540 10 1540 60 {lab=vss}
N 1540 -130 1540 -100 {lab=sn}
N 1540 -100 1540 -50 {lab=sn}
N 1540 -220 1740 -220 {lab=outn}
N 1740 -220 1740 -190 {lab=outn}
N 1730 -160 1740 -160 {lab=vss}
N 1730 -160 1730 60 {lab=vss}
N 1740 -130 1740 60 {lab=vss}
N 1540 -420 1960 -420 {lab=outn}
N 40 -640 320 -640 {lab=vdd}
N 320 -640 330 -640 {lab=vdd}
N 330 -640 770 -640 {lab=vdd}
N 770 -640 780 -640 {lab=vdd}
N 780 -640 1060 -640 {lab=vdd}
N 1060 -640 1070 -640 {lab=vdd}
N 1070 -640 1540 -640 {lab=vdd}
N 1540 -640 1550 -640 {lab=vdd}
N 40 60 320 60 {lab=vss}
N 320 60 330 60 {lab=vss}
N 330 60 770 60 {lab=vss}
N 770 60 780 60 {lab=vss}
N 780 60 1060 60 {lab=vss}
N 1060 60 1070 60 {lab=vss}
N 1070 60 1250 60 {lab=vss}
N 1250 60 1260 60 {lab=vss}
N 1260 60 1540 60 {lab=vss}
N 1540 60 1550 60 {lab=vss}
N 1550 60 1730 60 {lab=vss}
N 1730 60 1740 60 {lab=vss}
N 100 290 230 290 {lab=vss}
N 230 290 360 290 {lab=vss}
N 360 290 490 290 {lab=vss}
N 490 290 620 290 {lab=vss}
N 620 290 750 290 {lab=vss}
N 750 290 880 290 {lab=vss}
N 880 290 1010 290 {lab=vss}
N 1010 290 1140 290 {lab=vss}
N 1140 290 1270 290 {lab=vss}
N 1270 290 1400 290 {lab=vss}
N 1400 290 1530 290 {lab=vss}
N 1530 290 1560 290 {lab=vss}
N 100 490 230 490 {lab=vss}
N 230 490 360 490 {lab=vss}
N 360 490 490 490 {lab=vss}
N 490 490 620 490 {lab=vss}
N 620 490 650 490 {lab=vss}
C {devices/ipin.sym} 40 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -340 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1960 -460 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1960 -420 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 -220 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} 40 -540 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 40 -280 0 0 {name=p7 lab=vbo}
C {devices/iopin.sym} 40 -640 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 60 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=Mtp l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=Mip l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.87p ad=1.87p ps=11.68u pd=11.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l1 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} 420 -480 3 0 {name=R1 w=0.5u l=292.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 530 -480 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 640 -480 3 0 {name=R2 w=0.5u l=292.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -480 0 1 {name=l3 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l4 sig_type=std_logic lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=Mmdp l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 320 -40 0 1 {name=Rdp w=0.5u l=69.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l5 sig_type=std_logic lab=rdp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 1 {name=Mtn l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 1 {name=Min l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.87p ad=1.87p ps=11.68u pd=11.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l8 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 1 {name=Mmdn l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 780 -20 0 1 {name=Rdn w=0.5u l=69.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l9 sig_type=std_logic lab=rdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -540 0 0 {name=Mpop l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l10 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l11 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -160 0 0 {name=Mmop l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l12 sig_type=std_logic lab=dp}
C {sg13g2_pr/rppd.sym} 1060 0 0 1 {name=Rsp w=0.5u l=359.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l13 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -160 0 1 {name=Mkp l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l14 sig_type=std_logic lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -540 0 0 {name=Mpon l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 -540 0 0 {name=l15 sig_type=std_logic lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -160 0 0 {name=Mmon l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 -160 0 0 {name=l16 sig_type=std_logic lab=dn}
C {sg13g2_pr/rppd.sym} 1540 -20 0 0 {name=Rsn w=0.5u l=359.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l17 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -160 0 1 {name=Mkn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1780 -160 0 1 {name=l18 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cpara.sym} 100 260 0 0 {name=Cwire_inp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 100 230 0 0 {name=l19 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cpara.sym} 230 260 0 0 {name=Cwire_inn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 230 230 0 0 {name=l20 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cpara.sym} 360 260 0 0 {name=Cwire_outp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 0 {name=l21 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 490 260 0 0 {name=Cwire_outn model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 490 230 0 0 {name=l22 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 620 260 0 0 {name=Cwire_cmc model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cpara.sym} 750 260 0 0 {name=Cwire_vbp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 750 230 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 880 260 0 0 {name=Cwire_vbo model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 880 230 0 0 {name=l25 sig_type=std_logic lab=vbo}
C {sg13g2_pr/cap_cpara.sym} 1010 260 0 0 {name=Cwire_vdd model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1010 230 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1140 260 0 0 {name=Cwire_s1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l27 sig_type=std_logic lab=s1}
C {sg13g2_pr/cap_cpara.sym} 1270 260 0 0 {name=Cwire_s2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l28 sig_type=std_logic lab=s2}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=Cwire_mid model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l29 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cpara.sym} 1530 260 0 0 {name=Cwire_dp model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1530 230 0 0 {name=l30 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1560 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 460 0 0 {name=Cwire_dn model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 430 0 0 {name=l32 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cpara.sym} 230 460 0 0 {name=Cwire_rdp model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 230 430 0 0 {name=l33 sig_type=std_logic lab=rdp}
C {sg13g2_pr/cap_cpara.sym} 360 460 0 0 {name=Cwire_rdn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 360 430 0 0 {name=l34 sig_type=std_logic lab=rdn}
C {sg13g2_pr/cap_cpara.sym} 490 460 0 0 {name=Cwire_sp model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 490 430 0 0 {name=l35 sig_type=std_logic lab=sp}
C {sg13g2_pr/cap_cpara.sym} 620 460 0 0 {name=Cwire_sn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l36 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 650 490 0 1 {name=l37 sig_type=std_logic lab=vss}
