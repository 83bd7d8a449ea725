.subckt wakiq_core RFIN D_CG VB_CG VB_SINK VB_CSN VB_CSP LO_IP LO_QP LO_IN LO_QN IFI_P IFI_N IFQ_P IFQ_N VDD VSS
xgm RFIN D_CG D_CS VB_CG VB_SINK VB_CSN VB_CSP VDD VSS gm
xquad D_CG D_CS LO_IP LO_QP LO_IN LO_QN IFI_P IFI_N IFQ_P IFQ_N MID_IP MID_IN MID_QP MID_QN VSS quad

* each output takes its own cg phase and, through r_cg, the cs current of the opposite phase
xload_ip VDD MID_IP IFI_P load
xload_in VDD MID_IN IFI_N load
xload_qp VDD MID_QP IFQ_P load
xload_qn VDD MID_QN IFQ_N load
.ends wakiq_core
