v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm2} 450 -380 0 0 0.3 0.3 {}
T {cm loop} 900 -180 0 0 0.3 0.3 {}
T {cc across the output mirror rs} 450 20 0 0 0.3 0.3 {}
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
