* frozen core from the extracted core (make pex, then benches/frozen_core.py), between the nets of frozen.inc:
* the switch outputs on the probes' switch side and each load on its own supply
.include "../build/pex/wakiq_core_frozen.spice"
xfz rfin d_cg d_cs vb_cg vb_sink vb_csn vb_csp hold_ip hold_qp hold_in hold_qn out_ip out_in out_qp out_qn
+ mid_ip mid_in mid_qp mid_qn sw_ip sw_in sw_qp sw_qn swm_ip swm_in swm_qp swm_qn
+ vload_ip vload_in vload_qp vload_qn vdd 0 wakiq_core_frozen
