v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNAa l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one of four, times the pulse rise} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNAb l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {one of four, times the pulse rise} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNAc l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one of four, times the pulse rise} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNAd l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one of four, times the pulse rise} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNSa l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one of two, on before the window} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNSb l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one of two, on before the window} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPAa l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.34p ad=3.34p ps=21.34u pd=21.34u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {one of two, times the pulse fall} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPAb l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.34p ad=3.34p ps=21.34u pd=21.34u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {one of two, times the pulse fall} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {holds a deselected gate high} 60 640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=S}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
