v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {four in series, a clock period to fall} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {four in series, a clock period to fall} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {four in series, a clock period to fall} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {four in series, a clock period to fall} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {rises on a latch output half way low} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {rises on a latch output half way low} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPA3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {rises on a latch output half way low} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPA4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {rises on a latch output half way low} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as the b gate, equal latch loads} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as the b gate, equal latch loads} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as the b gate, equal latch loads} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=C4}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as the b gate, equal latch loads} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPC1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {as the b gate, equal latch loads} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPC2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as the b gate, equal latch loads} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPC3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as the b gate, equal latch loads} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPC4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=C4}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as the b gate, equal latch loads} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNE1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {strong, e stays low while any latch holds a token} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNE2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {strong, e stays low while any latch holds a token} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {weak, an empty ring has time} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {weak, an empty ring has time} 1260 1240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=A2}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=A3}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=A4}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=C1}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=C2}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=C3}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=C4}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=B}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=E}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=VSS}
