v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_CG_A l=0.13u w=37.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.687p ad=7.687p ps=45.35u pd=45.35u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D_CG_A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VB_CG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cg slice, 5 units of 7.5u, 20 mS over all slices for the match} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M_CG_B l=0.13u w=52.5u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.537p ad=10.537p ps=61.87u pd=61.87u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=D_CG_B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VB_CG}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cg slice, 7 units of 7.5u, 20 mS over all slices for the match} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M_CG_C l=0.13u w=37.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.687p ad=7.687p ps=45.35u pd=45.35u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=D_CG_C}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VB_CG}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cg slice, 5 units of 7.5u, 20 mS over all slices for the match} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M_SINK l=0.26u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.84p ad=18.84p ps=109.42u pd=109.42u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {shared sink 1.2 mA, 1:28 of the biasnet finger} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M_CSN_A l=0.13u w=95u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.762p ad=18.762p ps=107.65u pd=107.65u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=D_CS_A}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cs nmos slice, 5 units of 19u, 1.35x the four-phase width against load noise} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M_CSN_B l=0.13u w=133u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.982p ad=25.982p ps=148.69u pd=148.69u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=D_CS_B}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cs nmos slice, 7 units of 19u, 1.35x the four-phase width against load noise} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M_CSN_C l=0.13u w=95u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.762p ad=18.762p ps=107.65u pd=107.65u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=D_CS_C}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cs nmos slice, 5 units of 19u, 1.35x the four-phase width against load noise} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M_CSP_A l=0.13u w=47.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.737p ad=9.737p ps=56.35u pd=56.35u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=D_CS_A}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {cs pmos slice, 5 units of 9.5u, 2.5x the four-phase width, gm with little net current} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M_CSP_B l=0.13u w=66.5u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.348p ad=13.348p ps=76.87u pd=76.87u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l35 sig_type=std_logic lab=D_CS_B}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cs pmos slice, 7 units of 9.5u, 2.5x the four-phase width, gm with little net current} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M_CSP_C l=0.13u w=47.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.737p ad=9.737p ps=56.35u pd=56.35u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 820 630 0 1 {name=l39 sig_type=std_logic lab=D_CS_C}
C {devices/lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cs pmos slice, 5 units of 9.5u, 2.5x the four-phase width, gm with little net current} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l41 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 0 930 0 1 {name=l42 sig_type=std_logic lab=GN}
T {4 pF, 9x cs nmos gate, so the divider keeps the gm} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l43 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 400 930 0 1 {name=l44 sig_type=std_logic lab=GP}
T {2.5 pF, 10x cs pmos gate} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R1 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l45 sig_type=std_logic lab=VB_CSN}
C {devices/lab_pin.sym} 800 930 0 1 {name=l46 sig_type=std_logic lab=GN}
T {gate feed, long for low noise, tau near 21 ns} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R2 w=0.5u l=20u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l47 sig_type=std_logic lab=VB_CSP}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l48 sig_type=std_logic lab=GP}
T {gate feed, long for low noise, tau near 26 ns} 1260 940 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=D_CG_A}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=D_CG_B}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=D_CG_C}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=D_CS_A}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=D_CS_B}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=D_CS_C}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=VB_CG}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=VB_SINK}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=VB_CSN}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=VB_CSP}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=VSS}
