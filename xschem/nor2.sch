v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=44u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.588p ad=8.588p ps=56.84u pd=56.84u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PY}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives coupled switch gates} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=44u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.588p ad=8.588p ps=56.84u pd=56.84u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=PY}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {late input next to output} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=7u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.54p ad=1.54p ps=10.6u pd=10.6u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds output low} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=7u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.54p ad=1.54p ps=10.6u pd=10.6u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {slow fall for overlap} 1260 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
