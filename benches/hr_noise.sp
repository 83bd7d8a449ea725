wakiq_hr estimated dsb noise figure, core frozen in two adjacent phases of every slice at the running operating point, 0.9 ghz lo

.param vdd=1.2
.param flo=0.9g
.csparam lo_hz={flo}
.include "hr_frozen.inc"

* running circuit and its source side, no rf
rsrc_run 0 rfa_run 50
cext_run rfa_run rfb_run 100p
lbond_run rfb_run rfin_run 1n
cpad_run rfin_run 0 0.2p
.include "hr_running.inc"
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* effective lo at harmonic k: slices a and c sit 45 degrees either side of b, so the cosine sum weighs them
* by +0.7071 at k = 1 and 7 and by -0.7071 at k = 3 and 5. the sine sum weighs them by 0.7071 with opposite
* signs at every k, and its overall sign does not change its noise.
by_plus y_plus 0 v = v(y_b_i) + v(y_b_q) + 0.70711 * (v(y_a_i) + v(y_a_q) + v(y_c_i) + v(y_c_q))
by_minus y_minus 0 v = v(y_b_i) + v(y_b_q) - 0.70711 * (v(y_a_i) + v(y_a_q) + v(y_c_i) + v(y_c_q))
by_sine y_sine 0 v = 0.70711 * (v(y_c_i) + v(y_c_q) - v(y_a_i) - v(y_a_q))

* a differential pair of loads alone, for their own noise at if
xln_p vdd lnm_p ln_p load
xln_n vdd lnm_n ln_n load
cln_p ln_p 0 1p
cln_n ln_n 0 1p

.control
save v(vdd) v(rfin_run) v(xdut.d_cg_b) v(xdut.xcore.d_cs_b) v(ifi_p) v(xdut.lo_0) v(hold_b_ip) v(hold_b_in) v(vload_ip)
save v(rfin) v(d_cg_a) v(d_cg_b) v(d_cg_c) v(d_cs_b) v(out_ip) v(mid_in) v(zt_out) v(zt_out2)
let window_stop = 10e-9 + 14 / lo_hz
set stop = $&window_stop
tran 2p $stop 0 4p

* running means over whole lo periods, from 10 ns
meas tran rfin_running_v avg v(rfin_run) from=10n to=$stop
meas tran dcg_running_v avg v(xdut.d_cg_b) from=10n to=$stop
meas tran dcs_running_v avg v(xdut.xcore.d_cs_b) from=10n to=$stop
meas tran out_running_v avg v(ifi_p) from=10n to=$stop
meas tran lo_top_v max v(xdut.lo_0) from=10n to=$stop
meas tran lo_bottom_v min v(xdut.lo_0) from=10n to=$stop
set rfin_target = $&rfin_running_v
set dcg_target = $&dcg_running_v
set dcs_target = $&dcs_running_v
set out_target = $&out_running_v
set top = $&lo_top_v
set bottom = $&lo_bottom_v
let vdd_v = v(vdd)[0]
set load = $&vdd_v
.endc
.include "hr_hold.inc"
.control
* noise keeps nothing under a selective save
save all

let harmonic_hz = 1 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_plus) vrf lin 1 $harmonic $harmonic 1
let noise_total_k1_cos = onoise_spectrum^2
let noise_source_k1_cos = onoise_rsrc^2
let noise_device_sink_k1_cos = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k1_cos = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k1_cos = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k1_cos = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k1_cos = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k1_cos = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k1_cos = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k1_cos noise_source_k1_cos
print noise_device_sink_k1_cos noise_device_cg_a_k1_cos noise_device_cg_b_k1_cos noise_device_cg_c_k1_cos
print noise_device_cs_k1_cos noise_device_gate_feeds_k1_cos noise_device_switches_k1_cos

let harmonic_hz = 1 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_sine) vrf lin 1 $harmonic $harmonic 1
let noise_total_k1_sin = onoise_spectrum^2
let noise_source_k1_sin = onoise_rsrc^2
let noise_device_sink_k1_sin = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k1_sin = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k1_sin = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k1_sin = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k1_sin = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k1_sin = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k1_sin = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k1_sin noise_source_k1_sin
print noise_device_sink_k1_sin noise_device_cg_a_k1_sin noise_device_cg_b_k1_sin noise_device_cg_c_k1_sin
print noise_device_cs_k1_sin noise_device_gate_feeds_k1_sin noise_device_switches_k1_sin

let harmonic_hz = 3 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_minus) vrf lin 1 $harmonic $harmonic 1
let noise_total_k3_cos = onoise_spectrum^2
let noise_source_k3_cos = onoise_rsrc^2
let noise_device_sink_k3_cos = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k3_cos = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k3_cos = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k3_cos = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k3_cos = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k3_cos = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k3_cos = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k3_cos noise_source_k3_cos
print noise_device_sink_k3_cos noise_device_cg_a_k3_cos noise_device_cg_b_k3_cos noise_device_cg_c_k3_cos
print noise_device_cs_k3_cos noise_device_gate_feeds_k3_cos noise_device_switches_k3_cos

let harmonic_hz = 3 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_sine) vrf lin 1 $harmonic $harmonic 1
let noise_total_k3_sin = onoise_spectrum^2
let noise_source_k3_sin = onoise_rsrc^2
let noise_device_sink_k3_sin = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k3_sin = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k3_sin = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k3_sin = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k3_sin = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k3_sin = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k3_sin = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k3_sin noise_source_k3_sin
print noise_device_sink_k3_sin noise_device_cg_a_k3_sin noise_device_cg_b_k3_sin noise_device_cg_c_k3_sin
print noise_device_cs_k3_sin noise_device_gate_feeds_k3_sin noise_device_switches_k3_sin

let harmonic_hz = 5 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_minus) vrf lin 1 $harmonic $harmonic 1
let noise_total_k5_cos = onoise_spectrum^2
let noise_source_k5_cos = onoise_rsrc^2
let noise_device_sink_k5_cos = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k5_cos = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k5_cos = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k5_cos = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k5_cos = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k5_cos = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k5_cos = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k5_cos noise_source_k5_cos
print noise_device_sink_k5_cos noise_device_cg_a_k5_cos noise_device_cg_b_k5_cos noise_device_cg_c_k5_cos
print noise_device_cs_k5_cos noise_device_gate_feeds_k5_cos noise_device_switches_k5_cos

let harmonic_hz = 5 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_sine) vrf lin 1 $harmonic $harmonic 1
let noise_total_k5_sin = onoise_spectrum^2
let noise_source_k5_sin = onoise_rsrc^2
let noise_device_sink_k5_sin = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k5_sin = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k5_sin = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k5_sin = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k5_sin = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k5_sin = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k5_sin = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k5_sin noise_source_k5_sin
print noise_device_sink_k5_sin noise_device_cg_a_k5_sin noise_device_cg_b_k5_sin noise_device_cg_c_k5_sin
print noise_device_cs_k5_sin noise_device_gate_feeds_k5_sin noise_device_switches_k5_sin

let harmonic_hz = 7 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_plus) vrf lin 1 $harmonic $harmonic 1
let noise_total_k7_cos = onoise_spectrum^2
let noise_source_k7_cos = onoise_rsrc^2
let noise_device_sink_k7_cos = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k7_cos = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k7_cos = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k7_cos = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k7_cos = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k7_cos = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k7_cos = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k7_cos noise_source_k7_cos
print noise_device_sink_k7_cos noise_device_cg_a_k7_cos noise_device_cg_b_k7_cos noise_device_cg_c_k7_cos
print noise_device_cs_k7_cos noise_device_gate_feeds_k7_cos noise_device_switches_k7_cos

let harmonic_hz = 7 * lo_hz
set harmonic = $&harmonic_hz
noise v(y_sine) vrf lin 1 $harmonic $harmonic 1
let noise_total_k7_sin = onoise_spectrum^2
let noise_source_k7_sin = onoise_rsrc^2
let noise_device_sink_k7_sin = onoise_n.xgm.xm_sink.nsg13_lv_nmos^2
let noise_device_cg_a_k7_sin = onoise_n.xgm.xm_cg_a.nsg13_lv_nmos^2
let noise_device_cg_b_k7_sin = onoise_n.xgm.xm_cg_b.nsg13_lv_nmos^2
let noise_device_cg_c_k7_sin = onoise_n.xgm.xm_cg_c.nsg13_lv_nmos^2
let noise_device_cs_k7_sin = onoise_n.xgm.xm_csn_a.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_b.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csn_c.nsg13_lv_nmos^2 + onoise_n.xgm.xm_csp_a.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_b.nsg13_lv_pmos^2 + onoise_n.xgm.xm_csp_c.nsg13_lv_pmos^2
let noise_device_gate_feeds_k7_sin = onoise_n.xgm.xr1.nr1^2 + onoise_n.xgm.xr2.nr1^2
let noise_device_switches_k7_sin = onoise_n.xquad_a.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_a.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_b.xm8.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm1.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm2.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm3.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm4.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm5.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm6.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm7.nsg13_lv_nmos^2 + onoise_n.xquad_c.xm8.nsg13_lv_nmos^2
print noise_total_k7_sin noise_source_k7_sin
print noise_device_sink_k7_sin noise_device_cg_a_k7_sin noise_device_cg_b_k7_sin noise_device_cg_c_k7_sin
print noise_device_cs_k7_sin noise_device_gate_feeds_k7_sin noise_device_switches_k7_sin

noise v(ln_p,ln_n) vrf lin 1 20meg 20meg
let noise_load = onoise_spectrum^2
print noise_load
.endc
.end
