v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tails
7.5 ua each, fifteen 4u fingers of the bias
diode, weak inversion for the cm window at ss_hot} 60 -810 0 0 0.25 0.25 {}
T {input pair
40u/0.5u, weak inversion} 60 -720 0 0 0.25 0.25 {}
T {degeneration
about 23 kohm each side,
gm near 17 us with delta
about 0.2} 480 -450 0 0 0.25 0.25 {}
T {mirror, diode side
cascodes at vbc. the mirror
runs in weak inversion with
4.5 kohm rs under each device,
gm rs about 0.75. two fingers
for the common-centroid quad} 480 -330 0 0 0.25 0.25 {}
T {level shift
rlsp, rlsn (about 88 kohm)
drop dp, dn to the mirror gates.
mgp, mgn at vbn sink 2 ua
ptat through them, so the
diode-side cascode and the
mirror both stay saturated at
ff_hot, where the mirror vgs is
below two vdsat. the 2 ua leaves
the mirror 5.5 ua of the 7.5 ua
tail, so the cm sinks carry
1.4 to 1.8 ua at balance} 480 -200 0 0 0.25 0.25 {}
T {output sources
self-cascoded at vbo. mpop, mpon, seven 4u/16u
fingers of the vbo diode, at a large vov for low noise. mqop, mqon are wide and
in weak inversion, so the lower device keeps
most of its vsd and the output conductance falls} 1100 -830 0 0 0.25 0.25 {}
T {mirror, output side
1:1 copy of the diode side, its rs
nodes brought out as sp and sn} 1100 -720 0 0 0.25 0.25 {}
T {cm sinks
nine 1u/2u fingers over 1 kohm, nine times the meaqf_cmfb
diode, so they can sink more than a whole
output source and no node pair can latch at vdd} 1600 -830 0 0 0.25 0.25 {}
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
N 320 -350 320 -310 {lab=dp}
N 160 -350 320 -350 {lab=dp}
N 160 -350 160 -300 {lab=dp}
N 160 -240 160 -200 {lab=gp}
N 160 -200 160 -160 {lab=gp}
N 160 -160 160 -130 {lab=gp}
N 160 -160 280 -160 {lab=gp}
N 40 -100 120 -100 {lab=vbn}
N 160 -100 170 -100 {lab=vss}
N 170 -100 170 60 {lab=vss}
N 160 -70 160 60 {lab=vss}
N 320 -250 320 -220 {lab=kdp}
N 320 -220 320 -190 {lab=kdp}
N 320 -280 330 -280 {lab=vss}
N 330 -280 330 -160 {lab=vss}
N 330 -160 330 60 {lab=vss}
N 320 -160 330 -160 {lab=vss}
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
N 780 -350 780 -310 {lab=dn}
N 780 -350 940 -350 {lab=dn}
N 940 -350 940 -300 {lab=dn}
N 940 -240 940 -200 {lab=gn}
N 940 -200 940 -160 {lab=gn}
N 940 -160 940 -130 {lab=gn}
N 820 -160 940 -160 {lab=gn}
N 930 -100 940 -100 {lab=vss}
N 930 -100 930 60 {lab=vss}
N 940 -70 940 60 {lab=vss}
N 780 -250 780 -220 {lab=kdn}
N 780 -220 780 -190 {lab=kdn}
N 770 -280 780 -280 {lab=vss}
N 770 -280 770 -160 {lab=vss}
N 770 -160 770 60 {lab=vss}
N 770 -160 780 -160 {lab=vss}
N 780 10 780 60 {lab=vss}
N 780 -130 780 -100 {lab=rdn}
N 780 -100 780 -50 {lab=rdn}
N 1160 -640 1160 -570 {lab=vdd}
N 1160 -540 1170 -540 {lab=vdd}
N 1170 -640 1170 -540 {lab=vdd}
N 1170 -540 1170 -420 {lab=vdd}
N 1160 -420 1170 -420 {lab=vdd}
N 1160 -510 1160 -480 {lab=qp}
N 1160 -480 1160 -450 {lab=qp}
N 1160 -390 1160 -360 {lab=outp}
N 1160 -360 1160 -310 {lab=outp}
N 1160 -250 1160 -220 {lab=kp}
N 1160 -220 1160 -190 {lab=kp}
N 1160 -280 1170 -280 {lab=vss}
N 1170 -280 1170 -160 {lab=vss}
N 1170 -160 1170 60 {lab=vss}
N 1160 -160 1170 -160 {lab=vss}
N 1160 30 1160 60 {lab=vss}
N 1160 -130 1160 -100 {lab=sp}
N 1160 -100 1160 -30 {lab=sp}
N 1160 -220 1360 -220 {lab=kp}
N 1360 -220 1360 -190 {lab=kp}
N 1350 -160 1360 -160 {lab=vss}
N 1350 -160 1350 60 {lab=vss}
N 1360 30 1360 60 {lab=vss}
N 1360 -130 1360 -100 {lab=ksp}
N 1360 -100 1360 -30 {lab=ksp}
N 1640 -640 1640 -570 {lab=vdd}
N 1640 -540 1650 -540 {lab=vdd}
N 1650 -640 1650 -540 {lab=vdd}
N 1650 -540 1650 -420 {lab=vdd}
N 1640 -420 1650 -420 {lab=vdd}
N 1640 -510 1640 -480 {lab=qn}
N 1640 -480 1640 -450 {lab=qn}
N 1640 -390 1640 -360 {lab=outn}
N 1640 -360 1640 -310 {lab=outn}
N 1640 -250 1640 -220 {lab=kn}
N 1640 -220 1640 -190 {lab=kn}
N 1640 -280 1650 -280 {lab=vss}
N 1650 -280 1650 -160 {lab=vss}
N 1650 -160 1650 60 {lab=vss}
N 1640 -160 1650 -160 {lab=vss}
N 1640 10 1640 60 {lab=vss}
N 1640 -130 1640 -100 {lab=sn}
N 1640 -100 1640 -50 {lab=sn}
N 1640 -220 1840 -220 {lab=kn}
N 1840 -220 1840 -190 {lab=kn}
N 1830 -160 1840 -160 {lab=vss}
N 1830 -160 1830 60 {lab=vss}
N 1840 -10 1840 60 {lab=vss}
N 1840 -130 1840 -100 {lab=ksn}
N 1840 -100 1840 -70 {lab=ksn}
N 1640 -360 2060 -360 {lab=outn}
N 40 -640 320 -640 {lab=vdd}
N 320 -640 330 -640 {lab=vdd}
N 330 -640 770 -640 {lab=vdd}
N 770 -640 780 -640 {lab=vdd}
N 780 -640 1160 -640 {lab=vdd}
N 1160 -640 1170 -640 {lab=vdd}
N 1170 -640 1640 -640 {lab=vdd}
N 1640 -640 1650 -640 {lab=vdd}
N 40 60 160 60 {lab=vss}
N 160 60 170 60 {lab=vss}
N 170 60 320 60 {lab=vss}
N 320 60 330 60 {lab=vss}
N 330 60 770 60 {lab=vss}
N 770 60 780 60 {lab=vss}
N 780 60 930 60 {lab=vss}
N 930 60 940 60 {lab=vss}
N 940 60 1160 60 {lab=vss}
N 1160 60 1170 60 {lab=vss}
N 1170 60 1350 60 {lab=vss}
N 1350 60 1360 60 {lab=vss}
N 1360 60 1640 60 {lab=vss}
N 1640 60 1650 60 {lab=vss}
N 1650 60 1830 60 {lab=vss}
N 1830 60 1840 60 {lab=vss}
N 100 490 230 490 {lab=vss}
N 230 490 360 490 {lab=vss}
N 360 490 490 490 {lab=vss}
N 490 490 620 490 {lab=vss}
N 620 490 750 490 {lab=vss}
N 750 490 880 490 {lab=vss}
N 880 490 1010 490 {lab=vss}
N 1010 490 1140 490 {lab=vss}
N 1140 490 1270 490 {lab=vss}
N 1270 490 1400 490 {lab=vss}
N 1400 490 1530 490 {lab=vss}
N 1530 490 1660 490 {lab=vss}
N 1660 490 1790 490 {lab=vss}
N 1790 490 1820 490 {lab=vss}
C {devices/ipin.sym} 40 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -340 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 2060 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 2060 -360 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 2060 -320 0 0 {name=p5 lab=sp}
C {devices/iopin.sym} 2060 -280 0 0 {name=p6 lab=sn}
C {devices/ipin.sym} 40 -220 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} 40 -540 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} 40 -160 0 0 {name=p9 lab=vbo}
C {devices/ipin.sym} 40 -100 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} 40 -280 0 0 {name=p11 lab=vbc}
C {devices/iopin.sym} 40 -640 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} 40 60 0 1 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=Mtp l=2u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=70u pd=70u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=Mip l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l1 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} 420 -480 3 0 {name=R1 w=0.5u l=44.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 530 -480 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 640 -480 3 0 {name=R2 w=0.5u l=44.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -480 0 1 {name=l3 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 160 -350 0 0 {name=l4 sig_type=std_logic lab=dp}
C {sg13g2_pr/rppd.sym} 160 -270 0 1 {name=Rlsp w=0.5u l=168.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l5 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=Mgp l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=Mcdp l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l6 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l7 sig_type=std_logic lab=kdp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=Mmdp l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 320 -40 0 1 {name=Rdp w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l8 sig_type=std_logic lab=rdp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 1 {name=Mtn l=2u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
as=12p ad=12p ps=70u pd=70u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 1 {name=Min l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l11 sig_type=std_logic lab=dn}
C {sg13g2_pr/rppd.sym} 940 -270 0 0 {name=Rlsn w=0.5u l=168.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l12 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 1 {name=Mgn l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 1 {name=Mcdn l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l14 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l15 sig_type=std_logic lab=kdn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 1 {name=Mmdn l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 780 -20 0 1 {name=Rdn w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l16 sig_type=std_logic lab=rdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -540 0 0 {name=Mpop l=16u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.92p ad=5.92p ps=34.96u pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l17 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1160 -480 0 0 {name=l18 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -420 0 0 {name=Mqop l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l19 sig_type=std_logic lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -280 0 0 {name=Mcop l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l21 sig_type=std_logic lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -160 0 0 {name=Mmop l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l22 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1160 0 0 1 {name=Rsp w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l23 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -160 0 1 {name=Mkp l=2u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.86p ad=1.86p ps=13.72u pd=13.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l24 sig_type=std_logic lab=cmc}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=Rkp w=0.5u l=1.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l25 sig_type=std_logic lab=ksp}
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l26 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -540 0 0 {name=Mpon l=16u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.92p ad=5.92p ps=34.96u pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1600 -540 0 0 {name=l27 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1640 -480 0 0 {name=l28 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -420 0 0 {name=Mqon l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1600 -420 0 0 {name=l29 sig_type=std_logic lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -280 0 0 {name=Mcon l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l30 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1640 -220 0 0 {name=l31 sig_type=std_logic lab=kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -160 0 0 {name=Mmon l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l32 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 1640 -20 0 0 {name=Rsn w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l33 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -160 0 1 {name=Mkn l=2u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.86p ad=1.86p ps=13.72u pd=13.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -160 0 1 {name=l34 sig_type=std_logic lab=cmc}
C {sg13g2_pr/rppd.sym} 1840 -40 0 0 {name=Rkn w=0.5u l=1.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l35 sig_type=std_logic lab=ksn}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l66 sig_type=std_logic lab=vss}
