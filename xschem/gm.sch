v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.92p ad=24.92p ps=144.5u pd=144.5u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VB_CG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cg 1.2 mA, gm + gmb 20 mS} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.26u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.84p ad=18.84p ps=109.4u pd=109.4u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sink 1.2 mA, long for low gm} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=46.2p ps=267.1u pd=267.1u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cs nmos, most of 4x cg gm} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.76p ps=74.38u pd=74.38u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=D_CS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cs pmos, gm with little net current} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=GN}
T {3 pF, 10x cs nmos gate} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l19 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 400 330 0 1 {name=l20 sig_type=std_logic lab=GP}
T {1 pF, 10x cs pmos gate} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=l21 sig_type=std_logic lab=VB_CSN}
C {devices/lab_pin.sym} 800 330 0 1 {name=l22 sig_type=std_logic lab=GN}
T {gate feed, tau near 8 ns} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=0.5u l=10u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=VB_CSP}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l24 sig_type=std_logic lab=GP}
T {gate feed, tau near 8 ns} 1260 340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=D_CG}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=D_CS}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=VB_CG}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=VB_SINK}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=VB_CSN}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=VB_CSP}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
