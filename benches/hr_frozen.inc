* wakiq_hr core frozen from its schematic leaves, every slice's quad on its own held gates, a 0 v probe
* between every switch output and its load, and each load on its own supply
vdd vdd 0 {vdd}

* bias
xref pbias nbias vdd 0 cgm_ref
xbias vb_cg vb_sink vb_csn vb_csp pbias nbias vdd 0 biasnet

* transconductor, quads and loads
xgm rfin d_cg_a d_cg_b d_cg_c d_cs_a d_cs_b d_cs_c vb_cg vb_sink vb_csn vb_csp vdd 0 gm_hr
xquad_a d_cg_a d_cs_a hold_a_ip hold_a_qp hold_a_in hold_a_qn sw_a_ip sw_a_in sw_a_qp sw_a_qn
+ swm_a_ip swm_a_in swm_a_qp swm_a_qn 0 hrquad5
xquad_b d_cg_b d_cs_b hold_b_ip hold_b_qp hold_b_in hold_b_qn sw_b_ip sw_b_in sw_b_qp sw_b_qn
+ swm_b_ip swm_b_in swm_b_qp swm_b_qn 0 hrquad7
xquad_c d_cg_c d_cs_c hold_c_ip hold_c_qp hold_c_in hold_c_qn sw_c_ip sw_c_in sw_c_qp sw_c_qn
+ swm_c_ip swm_c_in swm_c_qp swm_c_qn 0 hrquad5
xload_ip vload_ip mid_ip out_ip load
xload_in vload_in mid_in out_in load
xload_qp vload_qp mid_qp out_qp load
xload_qn vload_qn mid_qn out_qn load

* the same estimated wire loads as wakiq_hr_core
cw_rfin rfin 0 30f
cw_d_cg_a d_cg_a 0 12f
cw_d_cg_b d_cg_b 0 17f
cw_d_cg_c d_cg_c 0 12f
cw_d_cs_a d_cs_a 0 20f
cw_d_cs_b d_cs_b 0 28f
cw_d_cs_c d_cs_c 0 20f
cw_mid_ip mid_ip 0 15f
cw_mid_in mid_in 0 15f
cw_mid_qp mid_qp 0 15f
cw_mid_qn mid_qn 0 15f
cw_out_ip out_ip 0 15f
cw_out_in out_in 0 15f
cw_out_qp out_qp 0 15f
cw_out_qn out_qn 0 15f

* held gates, set by each deck before its analyses
vhold_a_ip hold_a_ip 0 dc 0
vhold_a_qp hold_a_qp 0 dc 0
vhold_a_in hold_a_in 0 dc 0
vhold_a_qn hold_a_qn 0 dc 0
vhold_b_ip hold_b_ip 0 dc 0
vhold_b_qp hold_b_qp 0 dc 0
vhold_b_in hold_b_in 0 dc 0
vhold_b_qn hold_b_qn 0 dc 0
vhold_c_ip hold_c_ip 0 dc 0
vhold_c_qp hold_c_qp 0 dc 0
vhold_c_in hold_c_in 0 dc 0
vhold_c_qn hold_c_qn 0 dc 0

* probes, cg side into the outputs and cs side into the mid nodes
vprobe_a_ip sw_a_ip out_ip 0
vprobe_a_in sw_a_in out_in 0
vprobe_a_qp sw_a_qp out_qp 0
vprobe_a_qn sw_a_qn out_qn 0
vprobem_a_ip swm_a_ip mid_ip 0
vprobem_a_in swm_a_in mid_in 0
vprobem_a_qp swm_a_qp mid_qp 0
vprobem_a_qn swm_a_qn mid_qn 0
vprobe_b_ip sw_b_ip out_ip 0
vprobe_b_in sw_b_in out_in 0
vprobe_b_qp sw_b_qp out_qp 0
vprobe_b_qn sw_b_qn out_qn 0
vprobem_b_ip swm_b_ip mid_ip 0
vprobem_b_in swm_b_in mid_in 0
vprobem_b_qp swm_b_qp mid_qp 0
vprobem_b_qn swm_b_qn mid_qn 0
vprobe_c_ip sw_c_ip out_ip 0
vprobe_c_in sw_c_in out_in 0
vprobe_c_qp sw_c_qp out_qp 0
vprobe_c_qn sw_c_qn out_qn 0
vprobem_c_ip swm_c_ip mid_ip 0
vprobem_c_in swm_c_in mid_in 0
vprobem_c_qp swm_c_qp mid_qp 0
vprobem_c_qn swm_c_qn mid_qn 0
vsupply_ip vload_ip 0 {vdd}
vsupply_in vload_in 0 {vdd}
vsupply_qp vload_qp 0 {vdd}
vsupply_qn vload_qn 0 {vdd}

* baseband loads
cout_ip out_ip 0 1p
cout_in out_in 0 1p
cout_qp out_qp 0 1p
cout_qn out_qn 0 1p

* rf source, off-chip coupling, bondwire and pad
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

* load transimpedances at if, cg side and cs side
xzt_out vdd zt_mid1 zt_out load
czt_out zt_out 0 1p
izt_out 0 zt_out dc 0 ac 1
xzt_mid vdd zt_mid zt_out2 load
czt_mid zt_out2 0 1p
izt_mid 0 zt_mid dc 0 ac 1

* each slice's i and q outputs with its two held phases: probe currents weighted by one path's if
* transimpedance, which the decks set on zout and zmid after an ac run at if
vzout zout 0 dc 0
vzmid zmid 0 dc 0
by_a_i y_a_i 0 v = v(zout)*i(vprobe_a_ip) - v(zmid)*i(vprobem_a_in)
by_a_q y_a_q 0 v = v(zout)*i(vprobe_a_qp) - v(zmid)*i(vprobem_a_qn)
by_b_i y_b_i 0 v = v(zout)*i(vprobe_b_ip) - v(zmid)*i(vprobem_b_in)
by_b_q y_b_q 0 v = v(zout)*i(vprobe_b_qp) - v(zmid)*i(vprobem_b_qn)
by_c_i y_c_i 0 v = v(zout)*i(vprobe_c_ip) - v(zmid)*i(vprobem_c_in)
by_c_q y_c_q 0 v = v(zout)*i(vprobe_c_qp) - v(zmid)*i(vprobem_c_qn)
