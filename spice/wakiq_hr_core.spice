.subckt wakiq_hr_core RFIN D_CG_A D_CG_B D_CG_C VB_CG VB_SINK VB_CSN VB_CSP LO_0 LO_45 LO_90 LO_135 LO_180 LO_225
+ LO_270 LO_315 IFI_P IFI_N IFQ_P IFQ_N VDD VSS
xgm RFIN D_CG_A D_CG_B D_CG_C D_CS_A D_CS_B D_CS_C VB_CG VB_SINK VB_CSN VB_CSP VDD VSS gm_hr

* slice a switches 45 degrees before slice b, slice c 45 degrees after
xquad_a D_CG_A D_CS_A LO_315 LO_45 LO_135 LO_225 IFI_P IFI_N IFQ_P IFQ_N MID_IP MID_IN MID_QP MID_QN VSS hrquad5
xquad_b D_CG_B D_CS_B LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N MID_IP MID_IN MID_QP MID_QN VSS hrquad7
xquad_c D_CG_C D_CS_C LO_45 LO_135 LO_225 LO_315 IFI_P IFI_N IFQ_P IFQ_N MID_IP MID_IN MID_QP MID_QN VSS hrquad5

xload_ip VDD MID_IP IFI_P load
xload_in VDD MID_IN IFI_N load
xload_qp VDD MID_QP IFQ_P load
xload_qn VDD MID_QN IFQ_N load

* estimated wire loads: rf across three slices, each slice drain in proportion to its units, outputs
* shared by three quads
cw_rfin RFIN VSS 30f
cw_d_cg_a D_CG_A VSS 12f
cw_d_cg_b D_CG_B VSS 17f
cw_d_cg_c D_CG_C VSS 12f
cw_d_cs_a D_CS_A VSS 20f
cw_d_cs_b D_CS_B VSS 28f
cw_d_cs_c D_CS_C VSS 20f
cw_mid_ip MID_IP VSS 15f
cw_mid_in MID_IN VSS 15f
cw_mid_qp MID_QP VSS 15f
cw_mid_qn MID_QN VSS 15f
cw_out_ip IFI_P VSS 15f
cw_out_in IFI_N VSS 15f
cw_out_qp IFQ_P VSS 15f
cw_out_qn IFQ_N VSS 15f
.ends wakiq_hr_core
