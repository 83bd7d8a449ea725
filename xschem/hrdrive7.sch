v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB1 l=0.13u w=1.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.385p ad=0.385p ps=4.3u pd=4.3u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {b over a, half the stack} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA1 l=0.13u w=1.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.385p ad=0.385p ps=4.3u pd=4.3u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {b over a, half the stack} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA2 l=0.13u w=1.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.385p ad=0.385p ps=4.3u pd=4.3u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {a over b, equal load on both windows} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB2 l=0.13u w=1.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.385p ad=0.385p ps=4.3u pd=4.3u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {a over b, equal load on both windows} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA l=0.13u w=3.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7175p ad=0.7175p ps=7.95u pd=7.95u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {starts the pulse} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPB l=0.13u w=3.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7175p ad=0.7175p ps=7.95u pd=7.95u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {carries it past the handover} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNI l=0.13u w=4.2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.861p ad=0.861p ps=8.72u pd=8.72u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {predriver, sharp driver input} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPI l=0.13u w=8.4u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.722p ad=1.722p ps=13.34u pd=13.34u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {predriver, sharp driver input} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MND l=0.13u w=6.125u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2556p ad=1.2556p ps=10.8375u pd=10.8375u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {lobuf times 7/16, slow fall for overlap} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPD l=0.13u w=21.875u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4844p ad=4.4844p ps=28.1625u pd=28.1625u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {lobuf times 7/16, drives the coupling cap} 460 640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
