* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* bias
xref pbias nbias vdd 0 cgm_ref
xbias vb_cg vb_sink vb_csn vb_csp pbias nbias vdd 0 biasnet

* held phases, set by each bench before its analyses
vhold_ip hold_ip 0 dc 0
vhold_qp hold_qp 0 dc 0
vhold_in hold_in 0 dc 0
vhold_qn hold_qn 0 dc 0

* core under test, 0 v probes between switch outputs and loads
xgm rfin d_cg d_cs vb_cg vb_sink vb_csn vb_csp vdd 0 gm
xquad d_cg d_cs hold_ip hold_qp hold_in hold_qn sw_ip sw_in sw_qp sw_qn swm_ip swm_in swm_qp swm_qn 0 quad
vprobe_ip sw_ip out_ip 0
vprobe_in sw_in out_in 0
vprobe_qp sw_qp out_qp 0
vprobe_qn sw_qn out_qn 0
vprobem_ip swm_ip mid_ip 0
vprobem_in swm_in mid_in 0
vprobem_qp swm_qp mid_qp 0
vprobem_qn swm_qn mid_qn 0
xload_ip vload_ip mid_ip out_ip load
xload_in vload_in mid_in out_in load
xload_qp vload_qp mid_qp out_qp load
xload_qn vload_qn mid_qn out_qn load
vsupply_ip vload_ip 0 {vdd}
vsupply_in vload_in 0 {vdd}
vsupply_qp vload_qp 0 {vdd}
vsupply_qn vload_qn 0 {vdd}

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
