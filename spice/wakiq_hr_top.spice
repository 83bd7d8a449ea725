.include "wakiq_hr_core.spice"
.include "wakiq_hr_logen.spice"

.subckt wakiq_hr_top RFIN CLK4X_P CLK4X_N IFI_P IFI_N IFQ_P IFQ_N VDD VDDLO VSS
xcore RFIN D_CG_A D_CG_B D_CG_C VB_CG VB_SINK VB_CSN VB_CSP LO_0 LO_45 LO_90 LO_135 LO_180 LO_225 LO_270 LO_315
+ IFI_P IFI_N IFQ_P IFQ_N VDD VSS wakiq_hr_core
xlogen CLK4X_P CLK4X_N VB_LO LO_0 LO_45 LO_90 LO_135 LO_180 LO_225 LO_270 LO_315 VDDLO VSS wakiq_hr_logen
xref PBIAS NBIAS VDD VSS cgm_ref
xbias VB_CG VB_SINK VB_CSN VB_CSP PBIAS NBIAS VDD VSS biasnet

* vb_lo holds the running cg drain-source voltage of slice b; the three slices carry the same current
* density, so their drains sit within a switch drop of each other
xlevel VB_LO D_CG_B RFIN PBIAS VDD VSS LO_0 LO_90 LO_180 LO_270 lolevel

* vddlo decoupling, as in the four-phase product
xdecap_lo1 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo2 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo3 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo4 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo5 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo6 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo7 VDDLO VSS cap_cmim w=60u l=60u m=1
xdecap_lo8 VDDLO VSS cap_cmim w=60u l=60u m=1

* estimated wire loads: each odd phase runs to two quads, each even phase to one
cw_lo_0 LO_0 VSS 30f
cw_lo_45 LO_45 VSS 45f
cw_lo_90 LO_90 VSS 30f
cw_lo_135 LO_135 VSS 45f
cw_lo_180 LO_180 VSS 30f
cw_lo_225 LO_225 VSS 45f
cw_lo_270 LO_270 VSS 30f
cw_lo_315 LO_315 VSS 45f
cw_vb_cg VB_CG VSS 10f
cw_vb_sink VB_SINK VSS 10f
cw_vb_csn VB_CSN VSS 10f
cw_vb_csp VB_CSP VSS 10f
cw_vb_lo VB_LO VSS 30f
cw_d_cg_a D_CG_A VSS 15f
cw_d_cg_b D_CG_B VSS 15f
cw_d_cg_c D_CG_C VSS 15f
.ends wakiq_hr_top
