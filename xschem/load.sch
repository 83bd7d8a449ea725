v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=8u l=3.58u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=MID}
T {r_cs 125 ohm, z/4} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=MID}
T {c_cs 3 pF, pole near 420 mhz} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=4u l=5.5u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=OUT}
T {r_cg 375 ohm, z = 500 ohm} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l8 sig_type=std_logic lab=OUT}
T {c_cg 1 pf, pole near 420 mhz} 1260 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=MID}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=OUT}
