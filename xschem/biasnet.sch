v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {cg replica feed, 40 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cg finger, 1:32 replica} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {sets rfin above sink vdsat} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l77 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l78 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {clamps rfin at low-vt corners} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l11 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l12 sig_type=std_logic lab=VB_CG}
T {vb_cg filter, tau 0.1 us} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=VB_CG}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {rf ground at cg gate} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP2 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l17 sig_type=std_logic lab=NSK}
C {devices/lab_pin.sym} 420 300 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {sink feed, 50 uA} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN2 l=0.26u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.156p ad=1.156p ps=7.48u pd=7.48u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l19 sig_type=std_logic lab=NSK}
C {devices/lab_pin.sym} 780 300 0 0 {name=l20 sig_type=std_logic lab=NSK}
C {devices/lab_pin.sym} 820 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {sink finger, 1:28 mirror} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R3 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=NSK}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l24 sig_type=std_logic lab=VB_SINK}
T {vb_sink filter} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {sink gate rf ground} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP3 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l28 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l29 sig_type=std_logic lab=NCN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {cs nmos feed, 50 uA} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN3 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.765p ad=0.765p ps=5.18u pd=5.18u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l31 sig_type=std_logic lab=NCN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l32 sig_type=std_logic lab=NCN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {1:107 cs nmos mirror} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l35 sig_type=std_logic lab=NCN}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l36 sig_type=std_logic lab=VB_CSN}
T {vb_csn filter} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l37 sig_type=std_logic lab=VB_CSN}
C {devices/lab_pin.sym} 0 930 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {vb_csn filter} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l39 sig_type=std_logic lab=NCP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l40 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 930 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {cs pmos feed, 20 uA} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l44 sig_type=std_logic lab=NCP}
C {devices/lab_pin.sym} 820 930 0 1 {name=l45 sig_type=std_logic lab=NCP}
C {devices/lab_pin.sym} 820 900 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {1:40 cs pmos mirror} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R5 w=0.5u l=38u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l47 sig_type=std_logic lab=NCP}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l48 sig_type=std_logic lab=VB_CSP}
T {vb_csp filter} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l49 sig_type=std_logic lab=VB_CSP}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {referred to vdd} 60 1240 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=VB_CG}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=VB_SINK}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=VB_CSN}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=VB_CSP}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=PBIAS}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=NBIAS}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
