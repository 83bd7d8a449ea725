v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT_IP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LO_IP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cg switch, 7 units of 2u} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=OUT_QP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=LO_QP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cg switch, 7 units of 2u} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=OUT_IN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=LO_IN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cg switch, 7 units of 2u} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=OUT_QN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=LO_QN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cg switch, 7 units of 2u} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=MID_IN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=LO_IP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cs switch, 7 units of 4u} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=MID_QN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=LO_QP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cs switch, 7 units of 4u} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=MID_IP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=LO_IN}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cs switch, 7 units of 4u} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=MID_QP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=LO_QN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cs switch, 7 units of 4u} 1260 340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=D_CG}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=D_CS}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=LO_IP}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=LO_QP}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=LO_IN}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=LO_QN}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=OUT_IP}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=OUT_IN}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=OUT_QP}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=OUT_QN}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=MID_IP}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=MID_IN}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=MID_QP}
C {devices/iopin.sym} -300 390 0 0 {name=p14 lab=MID_QN}
C {devices/iopin.sym} -300 420 0 0 {name=p15 lab=VSS}
