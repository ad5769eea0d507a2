v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos reference
0.5 ua, half the bias diode} 160 -590 0 0 0.25 0.25 {}
T {upper edge replica
ru, 250 kohm, stands for the
tail vdsat. mpu is the input
pair, one 5u finger} 400 -590 0 0 0.25 0.25 {}
T {lower edge replica
mcl, one 10u finger of an output cascode at vbc,
so k sits where the mirror drains do.
rl, 195 kohm at 0.5 ua, adds its
vdsat and margin} 640 -590 0 0 0.25 0.25 {}
T {divider
two equal 1 mohm halves
put vcm at the mean of u and l} 980 -590 0 0 0.25 0.25 {}
T {wire loads} 40 120 0 0 0.3 0.3 {}
T {vcm runs to every cm loop and to the vcm pin, so it carries the largest load} 40 310 0 0 0.25 0.25 {}
N 40 -440 240 -440 {lab=vdd}
N 240 -440 250 -440 {lab=vdd}
N 250 -440 460 -440 {lab=vdd}
N 460 -440 470 -440 {lab=vdd}
N 470 -440 660 -440 {lab=vdd}
N 660 -440 670 -440 {lab=vdd}
N 670 -440 820 -440 {lab=vdd}
N 40 40 230 40 {lab=vss}
N 230 40 240 40 {lab=vss}
N 240 40 460 40 {lab=vss}
N 460 40 470 40 {lab=vss}
N 470 40 660 40 {lab=vss}
N 660 40 670 40 {lab=vss}
N 670 40 830 40 {lab=vss}
N 40 -340 200 -340 {lab=vbp}
N 240 -440 240 -370 {lab=vdd}
N 240 -340 250 -340 {lab=vdd}
N 250 -440 250 -340 {lab=vdd}
N 240 -310 240 -140 {lab=nr}
N 240 -140 240 -90 {lab=nr}
N 240 -140 300 -140 {lab=nr}
N 300 -140 300 -60 {lab=nr}
N 280 -60 300 -60 {lab=nr}
N 300 -60 420 -60 {lab=nr}
N 240 -30 240 40 {lab=vss}
N 230 -60 240 -60 {lab=vss}
N 230 -60 230 40 {lab=vss}
N 460 -440 460 -370 {lab=vdd}
N 460 -310 460 -280 {lab=a}
N 460 -280 460 -250 {lab=a}
N 460 -220 470 -220 {lab=vdd}
N 470 -440 470 -220 {lab=vdd}
N 460 -190 460 -140 {lab=u}
N 460 -140 460 -90 {lab=u}
N 400 -140 460 -140 {lab=u}
N 400 -220 400 -140 {lab=u}
N 400 -220 420 -220 {lab=u}
N 460 -30 460 40 {lab=vss}
N 460 -60 470 -60 {lab=vss}
N 470 -60 470 40 {lab=vss}
N 660 -440 660 -370 {lab=vdd}
N 660 -340 670 -340 {lab=vdd}
N 670 -440 670 -340 {lab=vdd}
N 660 -310 660 -280 {lab=l}
N 660 -280 660 -250 {lab=l}
N 660 -190 660 -160 {lab=k}
N 660 -160 660 -90 {lab=k}
N 820 -440 820 -290 {lab=vdd}
N 820 -260 830 -260 {lab=vss}
N 830 -260 830 40 {lab=vss}
N 820 -230 820 -160 {lab=k}
N 660 -160 820 -160 {lab=k}
N 660 -30 660 40 {lab=vss}
N 660 -60 670 -60 {lab=vss}
N 670 -60 670 40 {lab=vss}
N 1040 -110 1040 -80 {lab=vcm}
N 1040 -80 1040 -50 {lab=vcm}
N 1040 -80 1200 -80 {lab=vcm}
N 80 250 210 250 {lab=vss}
N 210 250 340 250 {lab=vss}
N 340 250 470 250 {lab=vss}
N 470 250 600 250 {lab=vss}
N 600 250 730 250 {lab=vss}
N 730 250 860 250 {lab=vss}
N 860 250 990 250 {lab=vss}
N 990 250 1120 250 {lab=vss}
N 1120 250 1150 250 {lab=vss}
C {devices/opin.sym} 1200 -80 0 0 {name=p1 lab=vcm}
C {devices/ipin.sym} 40 -340 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} 40 -200 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} 40 -440 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 40 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -340 0 0 {name=Mpr l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -60 0 1 {name=Mnr l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l1 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 460 -340 0 0 {name=Ru w=0.5u l=480.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l2 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 0 {name=Mpu l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l3 sig_type=std_logic lab=u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -60 0 0 {name=Mnu l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=Mpl l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 -280 0 0 {name=l5 sig_type=std_logic lab=l}
C {sg13g2_pr/rppd.sym} 660 -220 0 0 {name=Rl w=0.5u l=375u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l6 sig_type=std_logic lab=k}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=Mcl l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l7 sig_type=std_logic lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=Mkl l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l8 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 1040 -140 0 0 {name=Rd1 w=0.5u l=1923.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1040 -20 0 0 {name=Rd2 w=0.5u l=1923.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l9 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l10 sig_type=std_logic lab=l}
C {sg13g2_pr/cap_cpara.sym} 80 220 0 0 {name=Cwire_vcm model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 80 190 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 210 220 0 0 {name=Cwire_vbp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 210 190 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 340 220 0 0 {name=Cwire_vbc model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {sg13g2_pr/cap_cpara.sym} 470 220 0 0 {name=Cwire_vdd model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 470 190 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 220 0 0 {name=Cwire_nr model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 0 {name=l15 sig_type=std_logic lab=nr}
C {sg13g2_pr/cap_cpara.sym} 730 220 0 0 {name=Cwire_a model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 730 190 0 0 {name=l16 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cpara.sym} 860 220 0 0 {name=Cwire_u model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l17 sig_type=std_logic lab=u}
C {sg13g2_pr/cap_cpara.sym} 990 220 0 0 {name=Cwire_l model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 990 190 0 0 {name=l18 sig_type=std_logic lab=l}
C {sg13g2_pr/cap_cpara.sym} 1120 220 0 0 {name=Cwire_k model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l19 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1150 250 0 1 {name=l20 sig_type=std_logic lab=vss}
