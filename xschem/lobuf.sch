v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.935p ad=1.935p ps=13.08u pd=13.08u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drives two nor inputs} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=33u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.495p ad=6.495p ps=43.16u pd=43.16u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {nor load is mostly pmos} 460 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VSS}
