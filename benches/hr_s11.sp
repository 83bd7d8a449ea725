wakiq_hr s11 at the 50 ohm source, core frozen in two adjacent phases of every slice at the running operating point, 1.2 ghz lo

.param vdd=1.2
.param flo=1.2g
.csparam lo_hz={flo}
.include "hr_frozen.inc"

* running circuit and its source side, no rf
rsrc_run 0 rfa_run 50
cext_run rfa_run rfb_run 100p
lbond_run rfb_run rfin_run 1n
cpad_run rfin_run 0 0.2p
.include "hr_idealo.inc"
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

.control
save v(vdd) v(rfin_run) v(d_cg_b_run) v(xrun.d_cs_b) v(ifi_p) v(lo_0) v(hold_b_ip) v(hold_b_in) v(vload_ip)
save v(rfin) v(d_cg_a) v(d_cg_b) v(d_cg_c) v(d_cs_b) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(mid_in) v(zt_out) v(zt_out2) v(rfa)
save v(y_a_i) v(y_a_q) v(y_b_i) v(y_b_q) v(y_c_i) v(y_c_q)
let window_stop = 10e-9 + 18 / lo_hz
set stop = $&window_stop
tran 2p $stop 0 4p

* running means over whole lo periods, from 10 ns
meas tran rfin_running_v avg v(rfin_run) from=10n to=$stop
meas tran dcg_running_v avg v(d_cg_b_run) from=10n to=$stop
meas tran dcs_running_v avg v(xrun.d_cs_b) from=10n to=$stop
meas tran out_running_v avg v(ifi_p) from=10n to=$stop
meas tran lo_top_v max v(lo_0) from=10n to=$stop
meas tran lo_bottom_v min v(lo_0) from=10n to=$stop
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
* the source is 1 v open circuit, so the incident wave at rfa is 0.5 v
ac lin 45 0.3g 2.5g
let vport = v(rfa)
set wr_singlescale
set wr_vecnames
wrdata s11.dat vport
.endc
.include "hr_slices.inc"
.end
