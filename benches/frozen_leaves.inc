* frozen core from the schematic leaves, between the nets of frozen.inc
xgm rfin d_cg d_cs vb_cg vb_sink vb_csn vb_csp vdd 0 gm
xquad d_cg d_cs hold_ip hold_qp hold_in hold_qn sw_ip sw_in sw_qp sw_qn swm_ip swm_in swm_qp swm_qn 0 quad
xload_ip vload_ip mid_ip out_ip load
xload_in vload_in mid_in out_in load
xload_qp vload_qp mid_qp out_qp load
xload_qn vload_qn mid_qn out_qn load

* the same estimated wire loads as wakiq_core
cw_rfin rfin 0 25f
cw_d_cg d_cg 0 20f
cw_d_cs d_cs 0 40f
cw_mid_ip mid_ip 0 10f
cw_mid_in mid_in 0 10f
cw_mid_qp mid_qp 0 10f
cw_mid_qn mid_qn 0 10f
cw_out_ip out_ip 0 10f
cw_out_in out_in 0 10f
cw_out_qp out_qp 0 10f
cw_out_qn out_qn 0 10f
