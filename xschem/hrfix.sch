v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {three in series, fall near one latch delay} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {three in series, fall near one latch delay} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNC l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {three in series, fall near one latch delay} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {rise within a quarter clock period} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPB l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {rise within a quarter clock period} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPC l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {rise within a quarter clock period} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNI l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {complement for the latch input} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPI l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {complement for the latch input} 1260 340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=C}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=Y}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=YB}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
