v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tails
0.5 ua each, 4u/2u} 220 -590 0 0 0.25 0.25 {}
T {sense pairs
1:1. the sense devices feed the diode mm, the reference
devices feed cmc. with mk at 5/8 of mm, the cmc diode
carries about 0.19 ua at balance and the sense
current counts 1.6 times, about 90 us of cm transconductance
for millivolts of cm error} 560 -640 0 0 0.25 0.25 {}
T {cmc diode
md with rd (9 kohm), a ninth
of the meaqf_ota cm sinks} 680 -160 0 0 0.25 0.25 {}
T {sense mirror
mk copies 5/8 of mm
and takes it from cmc} 60 -40 0 0 0.25 0.25 {}
T {the sense pairs see the node
pair by their gates only, so no
dc load is added to the 11 pf
nodes} 60 -150 0 0 0.25 0.25 {}
N 380 -500 380 -430 {lab=vdd}
N 380 -400 390 -400 {lab=vdd}
N 390 -500 390 -400 {lab=vdd}
N 380 -370 380 -330 {lab=ta}
N 820 -500 820 -430 {lab=vdd}
N 810 -400 820 -400 {lab=vdd}
N 810 -500 810 -400 {lab=vdd}
N 820 -370 820 -330 {lab=tb}
N 40 -280 240 -280 {lab=outp}
N 280 -330 280 -310 {lab=ta}
N 280 -330 380 -330 {lab=ta}
N 380 -330 480 -330 {lab=ta}
N 480 -330 480 -310 {lab=ta}
N 280 -280 290 -280 {lab=vdd}
N 290 -500 290 -280 {lab=vdd}
N 470 -280 480 -280 {lab=vdd}
N 470 -500 470 -280 {lab=vdd}
N 280 -250 280 -180 {lab=m}
N 280 -180 280 -20 {lab=m}
N 280 -20 280 10 {lab=m}
N 280 -20 360 -20 {lab=m}
N 360 -20 360 40 {lab=m}
N 320 40 360 40 {lab=m}
N 360 40 400 40 {lab=m}
N 270 40 280 40 {lab=vss}
N 270 40 270 100 {lab=vss}
N 280 70 280 100 {lab=vss}
N 440 10 440 -200 {lab=cmc}
N 440 -200 480 -200 {lab=cmc}
N 440 40 450 40 {lab=vss}
N 450 40 450 100 {lab=vss}
N 440 70 440 100 {lab=vss}
N 720 -330 720 -310 {lab=tb}
N 720 -330 820 -330 {lab=tb}
N 820 -330 920 -330 {lab=tb}
N 920 -330 920 -310 {lab=tb}
N 720 -280 730 -280 {lab=vdd}
N 730 -500 730 -280 {lab=vdd}
N 910 -280 920 -280 {lab=vdd}
N 910 -500 910 -280 {lab=vdd}
N 920 -250 920 -180 {lab=m}
N 520 -280 600 -280 {lab=vcm}
N 600 -280 680 -280 {lab=vcm}
N 480 -250 480 -200 {lab=cmc}
N 480 -200 600 -200 {lab=cmc}
N 600 -200 720 -200 {lab=cmc}
N 720 -250 720 -200 {lab=cmc}
N 600 -200 600 -170 {lab=cmc}
N 600 -170 600 -150 {lab=cmc}
N 540 -170 600 -170 {lab=cmc}
N 540 -170 540 -120 {lab=cmc}
N 540 -120 560 -120 {lab=cmc}
N 600 -120 610 -120 {lab=vss}
N 610 -120 610 100 {lab=vss}
N 600 -90 600 -60 {lab=dr}
N 600 -60 600 -30 {lab=dr}
N 600 30 600 100 {lab=vss}
N 40 -500 290 -500 {lab=vdd}
N 290 -500 380 -500 {lab=vdd}
N 380 -500 390 -500 {lab=vdd}
N 390 -500 470 -500 {lab=vdd}
N 470 -500 730 -500 {lab=vdd}
N 730 -500 810 -500 {lab=vdd}
N 810 -500 820 -500 {lab=vdd}
N 820 -500 910 -500 {lab=vdd}
N 40 100 270 100 {lab=vss}
N 270 100 280 100 {lab=vss}
N 280 100 440 100 {lab=vss}
N 440 100 450 100 {lab=vss}
N 450 100 600 100 {lab=vss}
N 600 100 610 100 {lab=vss}
C {devices/ipin.sym} 40 -280 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 40 -240 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 40 -200 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 1100 -200 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} 40 -400 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 40 -500 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 100 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=Mta l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 1 {name=Mtb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -280 0 0 {name=Msa l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 1 {name=Mra l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l3 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=Mrb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -280 0 1 {name=Msb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 -280 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l5 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l6 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l7 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 1 {name=Mm l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.82p ad=1.52p ps=13.6u pd=11u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=Mk l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l9 sig_type=std_logic lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=Md l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l10 sig_type=std_logic lab=dr}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rd w=0.5u l=17.3u model=rppd body=vss spiceprefix=X b=0 m=1}
