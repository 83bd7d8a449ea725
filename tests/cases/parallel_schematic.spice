* three nmos on one set of nets, one twice as wide, and a pmos stack with its node inside the leaf
.subckt leaf A Y VDD VSS
XMNa Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.5p ad=0.5p ps=4u pd=4u
XMNb Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.5p ad=0.5p ps=4u pd=4u
XMNc Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1 as=1p ad=1p ps=8u pd=8u
XMPa Y A N VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1p ad=1p ps=7u pd=7u
XMPb N A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1p ad=1p ps=7u pd=7u
.ends

.subckt buffer IN OUT VDD VSS
xone IN OUT VDD VSS leaf
.ends buffer
