* two fingers of one device in both orientations, a shorted dummy, a longer device, a resistor and a wire
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.3p ps=2u w=2u l=0.26u pre_layout=0
X4 A B VSS rppd l=5u w=0.5u b=0
Cw0 A B 3e-15
.ends pair
