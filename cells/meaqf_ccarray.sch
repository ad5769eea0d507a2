v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/gen_arrays.py, which holds the sizes: edit it, not this file} -900 -620 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -300 0 0 {name=p0 lab=sp}
C {devices/iopin.sym} -900 -260 0 0 {name=p1 lab=sn}
C {devices/iopin.sym} -900 -220 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -900 -180 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -900 -100 0 0 {name=p4 lab=q4}
C {devices/ipin.sym} -900 -60 0 0 {name=p5 lab=q3}
C {devices/ipin.sym} -900 -20 0 0 {name=p6 lab=q2}
C {devices/ipin.sym} -900 20 0 0 {name=p7 lab=q1}
C {devices/ipin.sym} -900 60 0 0 {name=p8 lab=q0}
T {fixed part, 3.07 pf in two halves} -700 -460 0 0 0.3 0.3 {}
T {307 ff a unit at cap_typ, area and edge terms} -700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -600 -300 0 0 {name=Cfixed_a[4:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -330 0 1 {name=p12 lab=sp}
C {devices/lab_pin.sym} -600 -270 0 1 {name=p13 lab=sn}
C {sg13g2_pr/cap_cmim.sym} -450 -300 0 0 {name=Cfixed_b[4:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 -330 0 1 {name=p15 lab=sn}
C {devices/lab_pin.sym} -450 -270 0 1 {name=p16 lab=sp}
T {halves in anti-parallel, so sp and sn carry equal bottom-plate load} -700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=C4_sp[15:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 70 0 1 {name=p19 lab=sp}
C {devices/lab_pin.sym} -300 130 0 1 {name=p20 lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 230 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 200 0 1 {name=p22 lab=x4}
C {devices/lab_pin.sym} -320 230 0 0 {name=p23 lab=q4}
C {devices/lab_pin.sym} -280 260 0 1 {name=p24 lab=y4}
C {devices/lab_pin.sym} -280 230 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 170 0 0 {name=M4_hold_x l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -160 140 0 1 {name=p27 lab=x4}
C {devices/lab_pin.sym} -200 170 0 0 {name=p28 lab=q4}
C {devices/lab_pin.sym} -160 200 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} -160 170 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 290 0 0 {name=M4_hold_y l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -160 260 0 1 {name=p32 lab=y4}
C {devices/lab_pin.sym} -200 290 0 0 {name=p33 lab=q4}
C {devices/lab_pin.sym} -160 320 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} -160 290 0 1 {name=p35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 360 0 0 {name=C4_sn[15:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 330 0 1 {name=p37 lab=sn}
C {devices/lab_pin.sym} -300 390 0 1 {name=p38 lab=y4}
T {16 + 16 units} -380 430 0 0 0.3 0.3 {}
T {tau about 0.40 ns at ss_cold, scaled} -380 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -50 100 0 0 {name=C3_sp[7:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 70 0 1 {name=p42 lab=sp}
C {devices/lab_pin.sym} -50 130 0 1 {name=p43 lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 230 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -30 200 0 1 {name=p45 lab=x3}
C {devices/lab_pin.sym} -70 230 0 0 {name=p46 lab=q3}
C {devices/lab_pin.sym} -30 260 0 1 {name=p47 lab=y3}
C {devices/lab_pin.sym} -30 230 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 170 0 0 {name=M3_hold_x l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 90 140 0 1 {name=p50 lab=x3}
C {devices/lab_pin.sym} 50 170 0 0 {name=p51 lab=q3}
C {devices/lab_pin.sym} 90 200 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 90 170 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 290 0 0 {name=M3_hold_y l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 90 260 0 1 {name=p55 lab=y3}
C {devices/lab_pin.sym} 50 290 0 0 {name=p56 lab=q3}
C {devices/lab_pin.sym} 90 320 0 1 {name=p57 lab=vss}
C {devices/lab_pin.sym} 90 290 0 1 {name=p58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -50 360 0 0 {name=C3_sn[7:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 330 0 1 {name=p60 lab=sn}
C {devices/lab_pin.sym} -50 390 0 1 {name=p61 lab=y3}
T {8 + 8 units} -130 430 0 0 0.3 0.3 {}
T {tau about 0.43 ns at ss_cold, scaled} -130 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C2_sp[3:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=p65 lab=sp}
C {devices/lab_pin.sym} 200 130 0 1 {name=p66 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 230 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 200 0 1 {name=p68 lab=x2}
C {devices/lab_pin.sym} 180 230 0 0 {name=p69 lab=q2}
C {devices/lab_pin.sym} 220 260 0 1 {name=p70 lab=y2}
C {devices/lab_pin.sym} 220 230 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 170 0 0 {name=M2_hold_x l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 140 0 1 {name=p73 lab=x2}
C {devices/lab_pin.sym} 300 170 0 0 {name=p74 lab=q2}
C {devices/lab_pin.sym} 340 200 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 340 170 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 290 0 0 {name=M2_hold_y l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 260 0 1 {name=p78 lab=y2}
C {devices/lab_pin.sym} 300 290 0 0 {name=p79 lab=q2}
C {devices/lab_pin.sym} 340 320 0 1 {name=p80 lab=vss}
C {devices/lab_pin.sym} 340 290 0 1 {name=p81 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C2_sn[3:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 330 0 1 {name=p83 lab=sn}
C {devices/lab_pin.sym} 200 390 0 1 {name=p84 lab=y2}
T {4 + 4 units} 120 430 0 0 0.3 0.3 {}
T {tau about 0.43 ns at ss_cold, scaled} 120 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=C1_sp[1:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 70 0 1 {name=p88 lab=sp}
C {devices/lab_pin.sym} 450 130 0 1 {name=p89 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 230 0 0 {name=M1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 200 0 1 {name=p91 lab=x1}
C {devices/lab_pin.sym} 430 230 0 0 {name=p92 lab=q1}
C {devices/lab_pin.sym} 470 260 0 1 {name=p93 lab=y1}
C {devices/lab_pin.sym} 470 230 0 1 {name=p94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 170 0 0 {name=M1_hold_x l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 590 140 0 1 {name=p96 lab=x1}
C {devices/lab_pin.sym} 550 170 0 0 {name=p97 lab=q1}
C {devices/lab_pin.sym} 590 200 0 1 {name=p98 lab=vss}
C {devices/lab_pin.sym} 590 170 0 1 {name=p99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 290 0 0 {name=M1_hold_y l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 590 260 0 1 {name=p101 lab=y1}
C {devices/lab_pin.sym} 550 290 0 0 {name=p102 lab=q1}
C {devices/lab_pin.sym} 590 320 0 1 {name=p103 lab=vss}
C {devices/lab_pin.sym} 590 290 0 1 {name=p104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 360 0 0 {name=C1_sn[1:0] model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 330 0 1 {name=p106 lab=sn}
C {devices/lab_pin.sym} 450 390 0 1 {name=p107 lab=y1}
T {2 + 2 units} 370 430 0 0 0.3 0.3 {}
T {tau about 0.44 ns at ss_cold, scaled} 370 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C0_sp model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=p111 lab=sp}
C {devices/lab_pin.sym} 700 130 0 1 {name=p112 lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 230 0 0 {name=M0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 200 0 1 {name=p114 lab=x0}
C {devices/lab_pin.sym} 680 230 0 0 {name=p115 lab=q0}
C {devices/lab_pin.sym} 720 260 0 1 {name=p116 lab=y0}
C {devices/lab_pin.sym} 720 230 0 1 {name=p117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 170 0 0 {name=M0_hold_x l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 140 0 1 {name=p119 lab=x0}
C {devices/lab_pin.sym} 800 170 0 0 {name=p120 lab=q0}
C {devices/lab_pin.sym} 840 200 0 1 {name=p121 lab=vss}
C {devices/lab_pin.sym} 840 170 0 1 {name=p122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 290 0 0 {name=M0_hold_y l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 260 0 1 {name=p124 lab=y0}
C {devices/lab_pin.sym} 800 290 0 0 {name=p125 lab=q0}
C {devices/lab_pin.sym} 840 320 0 1 {name=p126 lab=vss}
C {devices/lab_pin.sym} 840 290 0 1 {name=p127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 360 0 0 {name=C0_sn model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 1 {name=p129 lab=sn}
C {devices/lab_pin.sym} 700 390 0 1 {name=p130 lab=y0}
T {1 + 1 units} 620 430 0 0 0.3 0.3 {}
T {tau about 0.42 ns at ss_cold, scaled} 620 460 0 0 0.3 0.3 {}
T {bottom plates face the switch, so x and y carry the plate load} -300 520 0 0 0.3 0.3 {}
T {and sp and sn stay alike} -300 550 0 0 0.3 0.3 {}
T {the hold devices (about 420k each when on) tie x and y to vss while the bit is on.} -300 590 0 0 0.3 0.3 {}
T {left floating, gate leakage lifts them to a threshold below q and the switch never closes.} -300 620 0 0 0.3 0.3 {}
T {x and y carry no differential signal then, so only the common mode sees the hold devices,} -300 650 0 0 0.3 0.3 {}
T {and 420k is far above the 10k under sp and sn} -300 680 0 0 0.3 0.3 {}
