v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit nmos, long for rout} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.34p ad=3.34p ps=21.34u pd=21.34u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4x unit sets gm} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {unit pmos, 20 uA} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {unit pmos, 20 uA} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {sets reference current} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 420 300 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak start-up pull-up} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l23 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {releases start-up when running} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l28 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {kicks loop out of zero} 1260 340 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=PBIAS}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VSS}
