wakiq estimated dsb noise figure, core frozen in two adjacent phases, 1 ghz lo

.include "../spice/wakiq_logen.spice"
.include "frozen.inc"
.param vdd=1.2
.param flo=1g

* output y: probe currents of both held phases added, then weighted by one path's if transimpedance
hy_ip y1 0 vprobe_ip 1
hy_qp y2 y1 vprobe_qp 1
hy_in y3 y2 vprobem_in -1
hy_qn y y3 vprobem_qn -1

* load transimpedances at if, cg side and cs side
xzt_out vdd zt_mid1 zt_out load
czt_out zt_out 0 1p
izt_out 0 zt_out dc 0 ac 1
xzt_mid vdd zt_mid zt_out2 load
czt_mid zt_out2 0 1p
izt_mid 0 zt_mid dc 0 ac 1

* a differential pair of loads alone, for their own noise at if
xln_p vdd lnm_p ln_p load
xln_n vdd lnm_n ln_n load
cln_p ln_p 0 1p
cln_n ln_n 0 1p

.control
save v(lo_ip) v(y) v(rfin) v(d_cg) v(d_cs) v(out_ip) v(mid_in) v(zt_out) v(zt_out2) v(ln_p) v(ln_n)
tran 1p 40n 0 2p
meas tran lo_top_v max v(lo_ip) from=39n to=40n
meas tran lo_bottom_v min v(lo_ip) from=39n to=40n
alter vhold_ip dc = lo_top_v
alter vhold_qp dc = lo_top_v
alter vhold_in dc = lo_bottom_v
alter vhold_qn dc = lo_bottom_v

* dc nodes of the frozen core
op
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg)
let dcs_frozen_v = v(d_cs)
let out_frozen_v = v(out_ip)
let mid_frozen_v = v(mid_in)
print rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v mid_frozen_v

ac lin 1 20meg 20meg
let zout_ohm = mag(v(zt_out))
let zmid_ohm = mag(v(zt_out2))
print zout_ohm zmid_ohm
alter hy_ip gain = zout_ohm
alter hy_qp gain = zout_ohm
alter hy_in gain = -zmid_ohm
alter hy_qn gain = -zmid_ohm

* noise keeps nothing under a selective save
save all
noise v(y) vrf lin 1 1g 1g 1
let noise_total_k1 = onoise_spectrum*onoise_spectrum
let noise_source_k1 = onoise_rsrc*onoise_rsrc
print noise_total_k1 noise_source_k1

* largest contributors at f_lo
let noise_device_sink_k1 = onoise_n.xgm.xm2.nsg13_lv_nmos^2
let noise_device_cg_k1 = onoise_n.xgm.xm1.nsg13_lv_nmos^2
let noise_device_cs_nmos_k1 = onoise_n.xgm.xm3.nsg13_lv_nmos^2
let noise_device_cs_pmos_k1 = onoise_n.xgm.xm4.nsg13_lv_pmos^2
let noise_device_gate_feeds_k1 = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k1 = onoise_n.xquad.xm1.nsg13_lv_nmos^2 + onoise_n.xquad.xm2.nsg13_lv_nmos^2 + onoise_n.xquad.xm5.nsg13_lv_nmos^2 + onoise_n.xquad.xm6.nsg13_lv_nmos^2
print noise_device_sink_k1 noise_device_cg_k1 noise_device_cs_nmos_k1 noise_device_cs_pmos_k1 noise_device_gate_feeds_k1 noise_device_switches_k1
noise v(y) vrf lin 1 3g 3g 1
let noise_total_k3 = onoise_spectrum*onoise_spectrum
let noise_source_k3 = onoise_rsrc*onoise_rsrc
print noise_total_k3 noise_source_k3
noise v(y) vrf lin 1 5g 5g 1
let noise_total_k5 = onoise_spectrum*onoise_spectrum
let noise_source_k5 = onoise_rsrc*onoise_rsrc
print noise_total_k5 noise_source_k5
noise v(y) vrf lin 1 7g 7g 1
let noise_total_k7 = onoise_spectrum*onoise_spectrum
let noise_source_k7 = onoise_rsrc*onoise_rsrc
print noise_total_k7 noise_source_k7

noise v(ln_p,ln_n) vrf lin 1 20meg 20meg
let noise_load = onoise_spectrum*onoise_spectrum
print noise_load
.endc
.end
