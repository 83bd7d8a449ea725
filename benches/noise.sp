wakiq estimated dsb noise figure, core frozen in two adjacent phases at the running operating point, 1 ghz lo

.include "../spice/wakiq_top.spice"
.include "frozen.inc"
.include "frozen_leaves.inc"
.param vdd=1.2
.param flo=1g
.param tclk={0.5/flo} tedge=30p

* running circuit, lines shared with the conversion bench
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50
xdut rfin_run clk2x_p clk2x_n ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top

* running circuit's source side and baseband loads, no rf
rsrc_run 0 rfa_run 50
cext_run rfa_run rfb_run 100p
lbond_run rfb_run rfin_run 1n
cpad_run rfin_run 0 0.2p
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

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

* running circuit started at the balance of the vb_lo loop
.param lolevel_passes=2
.include "lolevel.inc"

.control
save v(vdd) v(rfin_run) v(xdut.d_cg) v(xdut.xcore.d_cs) v(ifi_p) v(xdut.lo_ip) v(hold_ip) v(hold_in) v(vload_ip) v(rfin) v(d_cg) v(d_cs) v(out_ip) v(mid_in) v(y) v(zt_out) v(zt_out2) v(ln_p) v(ln_n)
tran 2p 25n 0 4p

* running means, from the conversion bench's settling time to the end of the run
meas tran rfin_running_v avg v(rfin_run) from=10n to=25n
meas tran dcg_running_v avg v(xdut.d_cg) from=10n to=25n
meas tran dcs_running_v avg v(xdut.xcore.d_cs) from=10n to=25n
meas tran out_running_v avg v(ifi_p) from=10n to=25n
meas tran lo_top_v max v(xdut.lo_ip) from=24n to=25n
meas tran lo_bottom_v min v(xdut.lo_ip) from=24n to=25n
set rfin_target = $&rfin_running_v
set dcg_target = $&dcg_running_v
set dcs_target = $&dcs_running_v
set out_target = $&out_running_v
let vdd_v = v(vdd)[0]
set load = $&vdd_v
set top = $&lo_top_v
set bottom = $&lo_bottom_v
alter vhold_in dc = $bottom
alter vhold_qn dc = $bottom

* held level of the two on phases, and load supplies
* rfin, d_cg and d_cs rise with the held level and out falls, so the largest error is smallest where the
* largest rising error equals the largest falling one. secant steps find that level, while every load
* supply moves by the out error.
set slope = 1.2
set top_before = 0
set balance_before = 0
set pass = 0
repeat 8
  alter vhold_ip dc = $top
  alter vhold_qp dc = $top
  alter vsupply_ip dc = $load
  alter vsupply_in dc = $load
  alter vsupply_qp dc = $load
  alter vsupply_qn dc = $load
  op
  let error_rfin = v(rfin) - $rfin_target
  let error_dcg = v(d_cg) - $dcg_target
  let error_dcs = v(d_cs) - $dcs_target
  let error_out = v(out_ip) - $out_target
  let high = (error_rfin + error_dcg + abs(error_rfin - error_dcg)) / 2
  let high = (high + error_dcs + abs(high - error_dcs)) / 2
  let low = (error_rfin + error_dcg - abs(error_rfin - error_dcg)) / 2
  let low = (low + error_dcs - abs(low - error_dcs)) / 2
  let rising = (high - error_out + abs(high + error_out)) / 2
  let falling = (error_out - low + abs(error_out + low)) / 2
  let balance = rising - falling
  if abs(balance) < 2e-4 and abs(error_out) < 2e-4
    break
  end
  let moved = $top - $top_before
  if $pass > 0 and abs(moved) > 1e-4
    let secant = (balance - $balance_before) / moved
    let secant = (secant + 0.4 + abs(secant - 0.4)) / 2
    let secant = (secant + 2.5 - abs(secant - 2.5)) / 2
    set slope = $&secant
  end
  let top_next = $top - balance / $slope
  let load_next = $load - error_out
  set top_before = $top
  set balance_before = $&balance
  set top = $&top_next
  set load = $&load_next
  let pass_next = $pass + 1
  set pass = $&pass_next
end
alter vhold_ip dc = $top
alter vhold_qp dc = $top
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load

* dc nodes of the frozen core
op
let hold_top_v = v(hold_ip)
let hold_bottom_v = v(hold_in)
let load_supply_v = v(vload_ip)
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg)
let dcs_frozen_v = v(d_cs)
let out_frozen_v = v(out_ip)
let mid_frozen_v = v(mid_in)
print hold_top_v hold_bottom_v load_supply_v rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v mid_frozen_v
echo "hold_passes = $pass"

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
