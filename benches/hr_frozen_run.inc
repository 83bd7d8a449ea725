* running wakiq_hr_top at flo until run_stop, the lo timing at its switch gates and its if outputs, then the
* core frozen at its running point for s11 and the slices' gains; the deck drives rf_run and sets vdd, flo,
* run_stop, window_start_s and window_stop_s
.csparam lo_hz={flo}
.include "hr_frozen.inc"

* running circuit and its source side, driven from rf_run
rsrc_run rf_run rfa_run 50
cext_run rfa_run rfb_run 100p
lbond_run rfb_run rfin_run 1n
cpad_run rfin_run 0 0.2p
.include "hr_running.inc"
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

.control
save v(xdut.lo_45) v(xdut.lo_90) v(xdut.lo_135) v(xdut.lo_180) v(xdut.lo_225) v(xdut.lo_270) v(xdut.lo_315)
save v(ifi_n) v(ifq_p) v(ifq_n)
save v(vdd) v(rfin_run) v(xdut.d_cg_b) v(xdut.xcore.d_cs_b) v(ifi_p) v(xdut.lo_0) v(hold_b_ip) v(hold_b_in) v(vload_ip)
save v(rfin) v(d_cg_a) v(d_cg_b) v(d_cg_c) v(d_cs_b) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(mid_in) v(zt_out) v(zt_out2) v(rfa)
save v(y_a_i) v(y_a_q) v(y_b_i) v(y_b_q) v(y_c_i) v(y_c_q)
let window_stop = run_stop
set stop = $&window_stop
tran 2p $stop 0 4p

* running means over whole lo periods, from 10 ns
meas tran rfin_running_v avg v(rfin_run) from=10n to=$stop
meas tran dcg_running_v avg v(xdut.d_cg_b) from=10n to=$stop
meas tran dcs_running_v avg v(xdut.xcore.d_cs_b) from=10n to=$stop
meas tran out_running_v avg v(ifi_p) from=10n to=$stop
meas tran hold_from_top_v max v(xdut.lo_0) from=10n to=$stop
meas tran hold_from_bottom_v min v(xdut.lo_0) from=10n to=$stop

* if outputs of the running circuit
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
set wr_singlescale
set wr_vecnames
wrdata hr_system.dat vi vq
print window_start_s window_stop_s

* the eight gates, whose last lo periods give the phases' timing
let lo_0 = v(xdut.lo_0)
let lo_45 = v(xdut.lo_45)
let lo_90 = v(xdut.lo_90)
let lo_135 = v(xdut.lo_135)
let lo_180 = v(xdut.lo_180)
let lo_225 = v(xdut.lo_225)
let lo_270 = v(xdut.lo_270)
let lo_315 = v(xdut.lo_315)
set wr_singlescale
set wr_vecnames
wrdata hr_lo.dat lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315
let lo_period_ps = 1e12 / lo_hz
print lo_period_ps

set rfin_target = $&rfin_running_v
set dcg_target = $&dcg_running_v
set dcs_target = $&dcs_running_v
set out_target = $&out_running_v
set top = $&hold_from_top_v
set bottom = $&hold_from_bottom_v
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
