v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm2} 450 -380 0 0 0.3 0.3 {}
T {cm loop} 900 -180 0 0 0.3 0.3 {}
T {cc across the output mirror rs} 450 20 0 0 0.3 0.3 {}
T {wire loads} 60 300 0 0 0.3 0.3 {}
N 40 -300 450 -300 {lab=inp}
N 40 -280 450 -280 {lab=inn}
N 40 -240 450 -240 {lab=vbp}
N 40 -220 450 -220 {lab=vbo}
N 40 -200 450 -200 {lab=vbn}
N 40 -180 450 -180 {lab=vbc}
N 40 -160 450 -160 {lab=vdd}
N 40 -140 450 -140 {lab=vss}
N 40 100 450 100 {lab=q4}
N 40 120 450 120 {lab=q3}
N 40 140 450 140 {lab=q2}
N 40 160 450 160 {lab=q1}
N 40 180 450 180 {lab=q0}
N 750 -300 820 -300 {lab=outp}
N 820 -300 1400 -300 {lab=outp}
N 750 -280 800 -280 {lab=outn}
N 800 -280 800 -80 {lab=outn}
N 800 -80 800 60 {lab=outn}
N 800 60 1400 60 {lab=outn}
N 820 -300 820 -100 {lab=outp}
N 820 -100 900 -100 {lab=outp}
N 800 -80 900 -80 {lab=outn}
N 100 430 220 430 {lab=vss}
N 220 430 340 430 {lab=vss}
N 340 430 460 430 {lab=vss}
N 460 430 580 430 {lab=vss}
N 580 430 700 430 {lab=vss}
N 700 430 820 430 {lab=vss}
N 820 430 940 430 {lab=vss}
N 940 430 1060 430 {lab=vss}
N 1060 430 1180 430 {lab=vss}
N 1180 430 1300 430 {lab=vss}
N 1300 430 1420 430 {lab=vss}
N 1420 430 1540 430 {lab=vss}
N 1540 430 1570 430 {lab=vss}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -280 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1400 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1400 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 100 0 0 {name=p5 lab=q4}
C {devices/ipin.sym} 40 120 0 0 {name=p6 lab=q3}
C {devices/ipin.sym} 40 140 0 0 {name=p7 lab=q2}
C {devices/ipin.sym} 40 160 0 0 {name=p8 lab=q1}
C {devices/ipin.sym} 40 180 0 0 {name=p9 lab=q0}
C {devices/ipin.sym} 40 -100 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} 40 -240 0 0 {name=p11 lab=vbp}
C {devices/ipin.sym} 40 -220 0 0 {name=p12 lab=vbo}
C {devices/ipin.sym} 40 -200 0 0 {name=p13 lab=vbn}
C {devices/ipin.sym} 40 -180 0 0 {name=p14 lab=vbc}
C {devices/iopin.sym} 40 -160 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} 40 -140 0 1 {name=p16 lab=vss}
C {cells/meaqf_ota.sym} 600 -300 0 0 {name=xota}
C {devices/lab_pin.sym} 450 -260 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 750 -260 0 1 {name=l2 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 750 -240 0 1 {name=l3 sig_type=std_logic lab=sn}
C {cells/meaqf_cmfb.sym} 1050 -100 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l8 sig_type=std_logic lab=cmc}
C {cells/meaqf_ccarray.sym} 600 100 0 1 {name=xcc}
C {devices/lab_pin.sym} 750 100 0 1 {name=l9 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 750 120 0 1 {name=l10 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 750 140 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=Cwire_inp model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 0 {name=l13 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cpara.sym} 220 400 0 0 {name=Cwire_inn model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l14 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cpara.sym} 340 400 0 0 {name=Cwire_outp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 0 {name=l15 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 460 400 0 0 {name=Cwire_outn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l16 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 580 400 0 0 {name=Cwire_sp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l17 sig_type=std_logic lab=sp}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=Cwire_sn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l18 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cpara.sym} 820 400 0 0 {name=Cwire_cmc model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l19 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cpara.sym} 940 400 0 0 {name=Cwire_vcm model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 1060 400 0 0 {name=Cwire_vbp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 1180 400 0 0 {name=Cwire_vbo model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l22 sig_type=std_logic lab=vbo}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=Cwire_vbn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 1420 400 0 0 {name=Cwire_vbc model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l24 sig_type=std_logic lab=vbc}
C {sg13g2_pr/cap_cpara.sym} 1540 400 0 0 {name=Cwire_vdd model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1540 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 430 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 520 0 0 {name=Cwire_q4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 100 490 0 0 {name=lq4 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 100 550 0 0 {name=lqv4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 520 0 0 {name=Cwire_q3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=lq3 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 220 550 0 0 {name=lqv3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 520 0 0 {name=Cwire_q2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=lq2 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 340 550 0 0 {name=lqv2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 520 0 0 {name=Cwire_q1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 0 {name=lq1 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 460 550 0 0 {name=lqv1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 520 0 0 {name=Cwire_q0 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 0 {name=lq0 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 580 550 0 0 {name=lqv0 sig_type=std_logic lab=vss}
