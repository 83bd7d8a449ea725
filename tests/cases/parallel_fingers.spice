* buffer written in the form of a magic extraction, one device a finger
.subckt buffer IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 VSS IN OUT VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X3 VSS IN OUT VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X4 OUT IN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X5 VSS IN OUT VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X6 OUT IN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X7 VSS IN OUT VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X8 OUT IN xone_n VDD sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u w=3u l=0.13u pre_layout=0
X9 xone_n IN VDD VDD sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u w=3u l=0.13u pre_layout=0
C0 OUT VSS 2e-15
.ends
