v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias is the pmos gate line,
taken by the other cells as vbp} 60 -110 0 0 0.25 0.25 {}
T {reference diode
1 ua in weak inversion, so
every pmos tail copies it
at its own density. copies use
its 4u finger, since narrow
fingers shift vt in weak inversion} 100 -420 0 0 0.25 0.25 {}
T {output source bias
mc1 and mn1, mn2 copy 1 ua into
the mo diode (4u/16u), so the
output sources run at a large
vov for low noise. mn1 and mn2
are 2u/16u, because their error
moves every output source against
its mirror and so the cm sinks} 380 -480 0 0 0.25 0.25 {}
T {level-shift sink bias
1 ua into a 4u/4u diode,
half of each level-shift
sink of meaqf_ota} 680 -420 0 0 0.25 0.25 {}
T {cascode bias
mr is one 10u finger of the
ota cascodes at 1 ua. rx,
210 kohm, takes a ptat
current and sets the
mirror drains about 0.2 v at
27 c, a ptat margin over their
vdsat and rs drop} 900 -480 0 0 0.25 0.25 {}
T {wire loads} 40 180 0 0 0.3 0.3 {}
N 40 -300 190 -300 {lab=vdd}
N 190 -300 200 -300 {lab=vdd}
N 200 -300 380 -300 {lab=vdd}
N 380 -300 390 -300 {lab=vdd}
N 390 -300 560 -300 {lab=vdd}
N 560 -300 570 -300 {lab=vdd}
N 570 -300 740 -300 {lab=vdd}
N 740 -300 750 -300 {lab=vdd}
N 750 -300 920 -300 {lab=vdd}
N 920 -300 930 -300 {lab=vdd}
N 40 100 370 100 {lab=vss}
N 370 100 380 100 {lab=vss}
N 380 100 560 100 {lab=vss}
N 560 100 570 100 {lab=vss}
N 570 100 740 100 {lab=vss}
N 740 100 750 100 {lab=vss}
N 750 100 920 100 {lab=vss}
N 920 100 930 100 {lab=vss}
N 200 -300 200 -230 {lab=vdd}
N 190 -200 200 -200 {lab=vdd}
N 190 -300 190 -200 {lab=vdd}
N 240 -200 290 -200 {lab=ibias}
N 290 -200 340 -200 {lab=ibias}
N 290 -200 290 -140 {lab=ibias}
N 200 -170 200 -140 {lab=ibias}
N 40 -140 200 -140 {lab=ibias}
N 200 -140 290 -140 {lab=ibias}
N 380 -300 380 -230 {lab=vdd}
N 380 -200 390 -200 {lab=vdd}
N 390 -300 390 -200 {lab=vdd}
N 380 -170 380 -100 {lab=n1}
N 380 -100 380 -20 {lab=n1}
N 380 -20 380 10 {lab=n1}
N 380 -20 460 -20 {lab=n1}
N 460 -20 460 40 {lab=n1}
N 420 40 460 40 {lab=n1}
N 460 40 520 40 {lab=n1}
N 370 40 380 40 {lab=vss}
N 370 40 370 100 {lab=vss}
N 380 70 380 100 {lab=vss}
N 560 -300 560 -230 {lab=vdd}
N 560 -200 570 -200 {lab=vdd}
N 570 -300 570 -200 {lab=vdd}
N 520 -200 500 -200 {lab=vbo}
N 500 -200 500 -140 {lab=vbo}
N 500 -140 560 -140 {lab=vbo}
N 560 -170 560 -140 {lab=vbo}
N 560 -140 560 -60 {lab=vbo}
N 560 -60 560 10 {lab=vbo}
N 560 40 570 40 {lab=vss}
N 570 40 570 100 {lab=vss}
N 560 70 560 100 {lab=vss}
N 740 -300 740 -230 {lab=vdd}
N 740 -200 750 -200 {lab=vdd}
N 750 -300 750 -200 {lab=vdd}
N 740 -170 740 -100 {lab=vbn}
N 740 -100 740 -20 {lab=vbn}
N 740 -20 740 10 {lab=vbn}
N 680 -20 740 -20 {lab=vbn}
N 680 -20 680 40 {lab=vbn}
N 680 40 700 40 {lab=vbn}
N 740 40 750 40 {lab=vss}
N 750 40 750 100 {lab=vss}
N 740 70 740 100 {lab=vss}
N 920 -300 920 -230 {lab=vdd}
N 920 -200 930 -200 {lab=vdd}
N 930 -300 930 -200 {lab=vdd}
N 920 -170 920 -140 {lab=vbc}
N 920 -140 920 -90 {lab=vbc}
N 920 -140 1100 -140 {lab=vbc}
N 860 -140 920 -140 {lab=vbc}
N 860 -140 860 -60 {lab=vbc}
N 860 -60 880 -60 {lab=vbc}
N 920 -60 930 -60 {lab=vss}
N 930 -60 930 100 {lab=vss}
N 920 -30 920 -10 {lab=rx}
N 920 -10 920 10 {lab=rx}
N 920 70 920 100 {lab=vss}
N 80 310 220 310 {lab=vss}
N 220 310 360 310 {lab=vss}
N 360 310 500 310 {lab=vss}
N 500 310 640 310 {lab=vss}
N 640 310 780 310 {lab=vss}
N 780 310 920 310 {lab=vss}
N 920 310 950 310 {lab=vss}
C {devices/iopin.sym} 40 -140 0 1 {name=p1 lab=ibias}
C {devices/opin.sym} 1100 -220 0 0 {name=p2 lab=vbo}
C {devices/opin.sym} 1100 -180 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 1100 -140 0 0 {name=p4 lab=vbc}
C {devices/iopin.sym} 40 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 100 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 1 {name=Mmd l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=Mc1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l1 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 1 {name=Mn1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=Mo l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l2 sig_type=std_logic lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 40 0 0 {name=Mn2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=Mc3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=Mnb l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mc2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=Mr l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l6 sig_type=std_logic lab=rx}
C {sg13g2_pr/rppd.sym} 920 40 0 0 {name=Rx w=0.5u l=403.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 80 280 0 0 {name=Cwire_ibias model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 220 280 0 0 {name=Cwire_vbo model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=l8 sig_type=std_logic lab=vbo}
C {sg13g2_pr/cap_cpara.sym} 360 280 0 0 {name=Cwire_vbn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 360 250 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 500 280 0 0 {name=Cwire_vbc model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 0 {name=l10 sig_type=std_logic lab=vbc}
C {sg13g2_pr/cap_cpara.sym} 640 280 0 0 {name=Cwire_vdd model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 780 280 0 0 {name=Cwire_n1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cpara.sym} 920 280 0 0 {name=Cwire_rx model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 0 {name=l13 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 950 310 0 1 {name=l14 sig_type=std_logic lab=vss}
