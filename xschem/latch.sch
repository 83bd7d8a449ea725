v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {low level against loads} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {low level against loads} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.087p ad=2.087p ps=14.59u pd=14.59u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low drop under sense pair} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds against the loads} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {holds against the loads} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.67p ps=12.34u pd=12.34u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {low drop under hold pair} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {rise speed of outputs} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.795p ad=0.795p ps=5.56u pd=5.56u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {rise speed of outputs} 1260 340 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {light load on x} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {threshold near mid swing} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {light load on xb} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {threshold near mid swing} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {drives one lobuf} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M16 l=0.13u w=10u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.15p ad=2.15p ps=14.25u pd=14.25u}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {drives one lobuf} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {drives one lobuf} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=10u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.15p ad=2.15p ps=14.25u pd=14.25u}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives one lobuf} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l73 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l74 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {weak, aligns z and zb edges} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l78 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l79 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {weak, aligns z and zb edges} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l81 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l82 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {weak, aligns z and zb edges} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l86 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l87 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {weak, aligns z and zb edges} 1260 1540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=X}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=XB}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=Z}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=ZB}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=VSS}
