v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1a l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1b l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1c l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1d l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1a l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP1b l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP1c l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP1d l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2a l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2b l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN2c l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN2d l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.365p ad=1.365p ps=9.32u pd=9.32u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {one of four, sharp clock fall} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP2a l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP2b l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP2c l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP2d l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.505p ad=2.505p ps=16.84u pd=16.84u}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=CLK_P}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {one of four, sharp clock rise} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN3a l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cross pair, half the driver, ties ckb to ck} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP3a l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {cross pair, half the driver, ties ckb to ck} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN4a l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {cross pair, half the driver, ties ck to ckb} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP4a l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {cross pair, half the driver, ties ck to ckb} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN3b l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l81 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l82 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cross pair, half the driver, ties ckb to ck} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP3b l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l86 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l87 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {cross pair, half the driver, ties ckb to ck} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN4b l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l89 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l90 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {cross pair, half the driver, ties ck to ckb} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP4b l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.58p ps=16.58u pd=16.58u}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l94 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l95 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {cross pair, half the driver, ties ck to ckb} 1260 1540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK_P}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=CLK_N}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
