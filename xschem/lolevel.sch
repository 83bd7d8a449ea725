v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=38.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=D_CG}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=Y}
T {sense filter, 20 kohm} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5u l=192.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=X}
T {5 units of 20 kohm} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=0.5u l=76.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=RFIN}
T {2 units, target 2/7 of vdd - rfin} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {filter pole near 40 mhz} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {tap pole near 30 mhz} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=2.65p ps=16.06u pd=16.06u}
C {devices/lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 380 300 0 0 {name=l12 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l14 sig_type=std_logic lab=NT}
T {pmos pair, inputs near 0.5 V} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=2.65p ps=16.06u pd=16.06u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l15 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 780 300 0 0 {name=l16 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 330 0 1 {name=l17 sig_type=std_logic lab=VB_LO}
C {devices/lab_pin.sym} 820 300 0 1 {name=l18 sig_type=std_logic lab=NT}
T {pmos pair, 20 um2 for offset} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l19 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l20 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {mirror load} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=VB_LO}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {mirror load} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l28 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l29 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 420 600 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {5 uA tail, 1:4 of pbias} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l39 sig_type=std_logic lab=VB_LO}
C {devices/lab_pin.sym} 0 930 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {dominant pole, 1 mhz loop} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l201 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l202 sig_type=std_logic lab=LO_IP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l203 sig_type=std_logic lab=LO_IN}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {on while its phase is above its opposite} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l205 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l206 sig_type=std_logic lab=LO_IN}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l207 sig_type=std_logic lab=LO_IP}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {on while its phase is above its opposite} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l209 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l210 sig_type=std_logic lab=LO_QP}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l211 sig_type=std_logic lab=LO_QN}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {on while its phase is above its opposite} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l213 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l214 sig_type=std_logic lab=LO_QN}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l215 sig_type=std_logic lab=LO_QP}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {on while its phase is above its opposite} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l218 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l219 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {pull-up, about 1 uA} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l222 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l223 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {strong pmos, trips well above the low stop level} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l225 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l226 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {inverter} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l230 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l231 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {inverter} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l233 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l234 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {inverter} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l237 sig_type=std_logic lab=VB_LO}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l238 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {holds vb_lo low while the lo is stopped} 460 1840 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=VB_LO}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=D_CG}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=RFIN}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=PBIAS}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=LO_IP}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=LO_QP}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=LO_IN}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=LO_QN}
