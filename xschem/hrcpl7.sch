v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10.5u l=13.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=A}
T {7/10 of hrcpl10} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=54.86u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=G}
T {10/7 of hrcpl10, same tau} 460 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VSS}
