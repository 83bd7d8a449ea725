.include "wakiq_core.spice"
.include "wakiq_logen.spice"

.subckt wakiq_top RFIN CLK2X_P CLK2X_N IFI_P IFI_N IFQ_P IFQ_N VDD VDDLO VSS
xcore RFIN D_CG VB_CG VB_SINK VB_CSN VB_CSP LO_IP LO_QP LO_IN LO_QN IFI_P IFI_N IFQ_P IFQ_N VDD VSS wakiq_core
xlogen CLK2X_P CLK2X_N VB_LO LO_IP LO_QP LO_IN LO_QN VDDLO VSS wakiq_logen
xref PBIAS NBIAS VDD VSS cgm_ref
xbias VB_CG VB_SINK VB_CSN VB_CSP PBIAS NBIAS VDD VSS biasnet

* vb_lo holds the running cg drain-source voltage, through the sense line from the core
xlevel VB_LO D_CG RFIN PBIAS VDD VSS LO_IP LO_QP LO_IN LO_QN lolevel

* vddlo decoupling, because the bondwire leaves the lo generator's supply ripple in the pulse timing
xdecap_lo1 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo2 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo3 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo4 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo5 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo6 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo7 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo8 VDDLO VSS cap_cmim w=60u l=60u m=1

* estimated wire loads, lo routes to the quad and bias lines
cw_lo_ip LO_IP VSS 30f
cw_lo_qp LO_QP VSS 30f
cw_lo_in LO_IN VSS 30f
cw_lo_qn LO_QN VSS 30f
cw_vb_cg VB_CG VSS 10f
cw_vb_sink VB_SINK VSS 10f
cw_vb_csn VB_CSN VSS 10f
cw_vb_csp VB_CSP VSS 10f
cw_vb_lo VB_LO VSS 20f
cw_d_cg D_CG VSS 15f
.ends wakiq_top
