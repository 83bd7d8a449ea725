* a small drawn core for benches/frozen_core.py: one device of each kind, two wiring capacitances
* from switched drains to baseband nets, one to ground, and a continuation line
.subckt wakiq_core RFIN D_CG VB_CG VB_SINK VB_CSN VB_CSP LO_IP LO_QP LO_IN LO_QN IFI_P IFI_N IFQ_P IFQ_N VDD VSS
Cw0 D_CG IFI_P 6e-15
Cw1 mid_in d_cs 10e-15
Cw2 IFI_P VSS 20e-15
Xxgm_XM1 D_CG VB_CG RFIN VSS sg13_lv_nmos w=128u l=0.13u ng=32 ad=24p pd=140u as=25p ps=148u
Xxgm_XM3 VSS xgm_gn d_cs VSS sg13_lv_nmos w=240u l=0.13u ng=60 ad=48p pd=280u as=45p ps=262u
Xxquad_XM1 D_CG LO_IP IFI_P VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6p pd=38u as=7p ps=47u
Xxquad_XM2 IFQ_P LO_QP D_CG VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6p pd=38u as=7p ps=47u
Xxquad_XM3 D_CG LO_IN IFI_N VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6p pd=38u as=7p ps=47u
Xxquad_XM4 D_CG LO_QN IFQ_N VSS sg13_lv_nmos w=32u l=0.13u ng=16 ad=6p pd=38u as=7p ps=47u
Xxquad_XM5 d_cs LO_IP mid_in VSS sg13_lv_nmos w=64u l=0.13u ng=16 ad=12p pd=70u as=14p ps=87u
Xxquad_XM6 d_cs LO_QP mid_qn VSS sg13_lv_nmos w=64u l=0.13u ng=16 ad=12p pd=70u as=14p ps=87u
Xxquad_XM7 d_cs LO_IN mid_ip VSS sg13_lv_nmos w=64u l=0.13u ng=16
+ ad=12p pd=70u as=14p ps=87u
Xxquad_XM8 mid_qp LO_QN d_cs VSS sg13_lv_nmos w=64u l=0.13u ng=16 ad=12p pd=70u as=14p ps=87u
Xxload_ip_XR1 mid_ip VDD VDD rppd l=3.58u w=8u b=0
Xxload_in_XR1 mid_in VDD VDD rppd l=3.58u w=8u b=0
Xxload_qp_XR2 mid_qp IFQ_P VDD rppd l=5.5u w=4u b=0
Xxload_qn_XC1 VDD mid_qn cap_cmim l=45u w=45u
.ends wakiq_core
