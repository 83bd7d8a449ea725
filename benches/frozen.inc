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

* 0 v probes between switch outputs and loads, and each load's own supply; the core goes between these
* nets: frozen_leaves.inc (the schematic leaves) or frozen_drawn.inc (the extracted core)
vprobe_ip sw_ip out_ip 0
vprobe_in sw_in out_in 0
vprobe_qp sw_qp out_qp 0
vprobe_qn sw_qn out_qn 0
vprobem_ip swm_ip mid_ip 0
vprobem_in swm_in mid_in 0
vprobem_qp swm_qp mid_qp 0
vprobem_qn swm_qn mid_qn 0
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
