v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm load
ct, eight 30u x 30u mim caps
(about 10.8 pf) from tap to vss,
the loop's own load, so it crosses
over near 3 mhz. the differential
path never sees it} 60 -590 0 0 0.25 0.25 {}
T {sense pair
1 ua tail (8u/2u). ms, at tap (the centre of the r5 pair,
which carries the cm of v3), feeds the diode mm, and
mk, 4/6 of mm, takes that current from cmc. mr, at
vcm, feeds cmc} 400 -590 0 0 0.25 0.25 {}
T {cmc diode
md with rd (9 kohm),
as in meaqf_cmfb} 960 -590 0 0 0.25 0.25 {}
T {wire loads} 60 200 0 0 0.3 0.3 {}
T {cmc drives the cm sinks of gm3, gm4 and gm6, hence its larger load} 60 380 0 0 0.25 0.25 {}
N 40 -240 240 -240 {lab=tap}
N 240 -240 380 -240 {lab=tap}
N 240 -240 240 -210 {lab=tap}
N 240 -150 240 -130 {lab=tc}
N 240 -70 240 60 {lab=vss}
N 500 -460 500 -390 {lab=vdd}
N 500 -360 510 -360 {lab=vdd}
N 510 -460 510 -360 {lab=vdd}
N 500 -330 500 -290 {lab=t}
N 420 -290 420 -270 {lab=t}
N 420 -290 500 -290 {lab=t}
N 500 -290 760 -290 {lab=t}
N 760 -290 760 -270 {lab=t}
N 420 -240 430 -240 {lab=vdd}
N 430 -460 430 -240 {lab=vdd}
N 760 -240 770 -240 {lab=vdd}
N 770 -460 770 -240 {lab=vdd}
N 680 -240 720 -240 {lab=vcm}
N 420 -210 420 -170 {lab=m}
N 420 -170 420 -130 {lab=m}
N 420 -170 480 -170 {lab=m}
N 480 -170 480 -100 {lab=m}
N 460 -100 480 -100 {lab=m}
N 480 -100 560 -100 {lab=m}
N 420 -70 420 60 {lab=vss}
N 410 -100 420 -100 {lab=vss}
N 410 -100 410 60 {lab=vss}
N 600 -130 600 -210 {lab=cmc}
N 600 -210 760 -210 {lab=cmc}
N 760 -210 1100 -210 {lab=cmc}
N 600 -70 600 60 {lab=vss}
N 600 -100 610 -100 {lab=vss}
N 610 -100 610 60 {lab=vss}
N 1100 -250 1100 -210 {lab=cmc}
N 1100 -210 1100 -170 {lab=cmc}
N 1100 -170 1100 -130 {lab=cmc}
N 1100 -250 1260 -250 {lab=cmc}
N 1040 -170 1100 -170 {lab=cmc}
N 1040 -170 1040 -100 {lab=cmc}
N 1040 -100 1060 -100 {lab=cmc}
N 1100 -100 1110 -100 {lab=vss}
N 1110 -100 1110 60 {lab=vss}
N 1100 -70 1100 -50 {lab=dr}
N 1100 -50 1100 -30 {lab=dr}
N 1100 30 1100 60 {lab=vss}
N 40 -460 430 -460 {lab=vdd}
N 430 -460 500 -460 {lab=vdd}
N 500 -460 510 -460 {lab=vdd}
N 510 -460 770 -460 {lab=vdd}
N 40 60 240 60 {lab=vss}
N 240 60 410 60 {lab=vss}
N 410 60 420 60 {lab=vss}
N 420 60 600 60 {lab=vss}
N 600 60 610 60 {lab=vss}
N 610 60 1100 60 {lab=vss}
N 1100 60 1110 60 {lab=vss}
N 100 330 230 330 {lab=vss}
N 230 330 360 330 {lab=vss}
N 360 330 490 330 {lab=vss}
N 490 330 620 330 {lab=vss}
N 620 330 750 330 {lab=vss}
N 750 330 880 330 {lab=vss}
N 880 330 1010 330 {lab=vss}
N 1010 330 1040 330 {lab=vss}
C {devices/ipin.sym} 40 -240 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} 40 -160 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} 1260 -250 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} 40 -380 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 40 -460 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 60 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=Ct[7:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -360 0 0 {name=Mt l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=Ms l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -240 0 0 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l2 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 1 {name=Mm l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.44p ad=1.14p ps=10.9u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l4 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=Mk l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=Md l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l5 sig_type=std_logic lab=dr}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=Rd w=0.5u l=17.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=Cwire_tap model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l6 sig_type=std_logic lab=tap}
C {sg13g2_pr/cap_cpara.sym} 230 300 0 0 {name=Cwire_vcm model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 230 270 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 360 300 0 0 {name=Cwire_cmc model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l8 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cpara.sym} 490 300 0 0 {name=Cwire_vbp model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 490 270 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 620 300 0 0 {name=Cwire_vdd model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=Cwire_t model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 270 0 0 {name=l11 sig_type=std_logic lab=t}
C {sg13g2_pr/cap_cpara.sym} 880 300 0 0 {name=Cwire_m model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 880 270 0 0 {name=l12 sig_type=std_logic lab=m}
C {sg13g2_pr/cap_cpara.sym} 1010 300 0 0 {name=Cwire_dr model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1010 270 0 0 {name=l13 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 240 -180 0 0 {name=Rt w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rt, 5 kohm, puts a zero near 3 mhz
in the cm loop for its margin} 260 -220 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 240 -140 0 0 {name=ltc sig_type=std_logic lab=tc}
