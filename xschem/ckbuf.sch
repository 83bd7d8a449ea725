v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {light load on 50 ohm} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {light load on 50 ohm} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {light load on 50 ohm} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {light load on 50 ohm} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {half of input stage} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {half of input stage} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {half of input stage} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {half of input stage} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {drives eight clock gates} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {drives eight clock gates} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M11 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {drives eight clock gates} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M12 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {drives eight clock gates} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {aligns the crossing} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {aligns the crossing} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {aligns the crossing} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {aligns the crossing} 1260 940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK_P}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=CLK_N}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
