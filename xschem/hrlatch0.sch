v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.935p ad=1.935p ps=13.08u pd=13.08u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {writes against the hold pair} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.935p ad=1.935p ps=13.08u pd=13.08u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {writes against the hold pair} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=15u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.075p ad=3.075p ps=20.6u pd=20.6u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low drop under sense pair} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29p ad=1.29p ps=9.58u pd=9.58u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds against the loads} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29p ad=1.29p ps=9.58u pd=9.58u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {holds against the loads} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {low drop under hold pair} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M7 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.08p ad=1.08p ps=7.44u pd=7.44u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {as latch, same ring speed} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.08p ad=1.08p ps=7.44u pd=7.44u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {as latch, same ring speed} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {minimum, breaks equal state} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum, breaks equal state} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MC l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.645p ad=3.645p ps=24.36u pd=24.36u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {twice M2, drops a token the ring already holds} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MI l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.935p ad=1.935p ps=13.08u pd=13.08u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {on the hold side, so no fight with M1} 1260 640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=CKB}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=E}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=X}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=XB}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=VSS}
