wakiq model parameters, lo windows at the switch gates, gm transfer, frozen-phase rf transfer and loads

.include "../spice/wakiq_top.spice"
.include "frozen.inc"
.include "frozen_drawn.inc"
.param vdd=1.2
.param flo=2.4g frf={flo+20meg}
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

* a second frozen copy of the drawn core, all switches off and their outputs held, for the transconductor
* with its pins held at the running levels (sig moves rfin and both cs gates together) and for two loads,
* one driven at mid and one at out with the other node held
vsig sig 0 dc 0
vrfin_dc rfin_dc sig dc 0.2
vcsn_dc csn_dc sig dc 0.5
vcsp_dc csp_dc sig dc 0.5
vcg_dc cg_dc 0 dc 0.7
vsink_dc sink_dc 0 dc 0.5
vdcg_dc dcg_dc 0 dc 0.5
vdcs_dc dcs_dc 0 dc 0.5
vsw_off sw_off 0 dc 0.9
vmid_a mid_a 0 dc 1.0 ac 1
vout_a out_a 0 dc 0.9 ac 0
vmid_b mid_b 0 dc 1.0 ac 0
vout_b out_b 0 dc 0.9 ac 1
xblocks rfin_dc dcg_dc dcs_dc cg_dc sink_dc csn_dc csp_dc 0 0 0 0 out_a out_x out_b out_y mid_a mid_x mid_b mid_y
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw_off vdd vdd vdd vdd vdd 0 wakiq_core_frozen

* running circuit started at the balance of the vb_lo loop
.param lolevel_passes=2
.include "lolevel.inc"

.control
save v(vdd) v(rfin_run) v(xdut.d_cg) v(xdut.xcore.d_cs) v(ifi_p) v(xdut.xcore.mid_ip) v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn) v(xdut.vb_cg) v(xdut.vb_sink) v(xdut.vb_csn) v(xdut.vb_csp) v(hold_ip) v(hold_in) v(vload_ip) v(rfin) v(d_cg) v(d_cs) v(out_ip) v(mid_in)
tran 2p 25n 0 4p

* running means, from the conversion bench's settling time to the end of the run
meas tran rfin_running_v avg v(rfin_run) from=10n to=25n
meas tran dcg_running_v avg v(xdut.d_cg) from=10n to=25n
meas tran dcs_running_v avg v(xdut.xcore.d_cs) from=10n to=25n
meas tran out_running_v avg v(ifi_p) from=10n to=25n
meas tran mid_running_v avg v(xdut.xcore.mid_ip) from=10n to=25n
meas tran vb_cg_v avg v(xdut.vb_cg) from=10n to=25n
meas tran vb_sink_v avg v(xdut.vb_sink) from=10n to=25n
meas tran vb_csn_v avg v(xdut.vb_csn) from=10n to=25n
meas tran vb_csp_v avg v(xdut.vb_csp) from=10n to=25n
meas tran lo_top_v max v(xdut.lo_ip) from=24.583n to=25n
meas tran lo_bottom_v min v(xdut.lo_ip) from=24.583n to=25n

* lo pulses at the switch gates of the running core
set wr_singlescale
set wr_vecnames
wrdata model_lo.dat v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn)
echo "lo_period_ps = 416.667"

set csn_level = $&vb_csn_v
set csp_level = $&vb_csp_v
set cg_level = $&vb_cg_v
set sink_level = $&vb_sink_v
set rfin_target = $&rfin_running_v
set dcg_target = $&dcg_running_v
set dcs_target = $&dcs_running_v
set out_target = $&out_running_v
set mid_target = $&mid_running_v
let vdd_v = v(vdd)[0]
set load = $&vdd_v
set top = $&lo_top_v
set bottom = $&lo_bottom_v
alter vhold_qp dc = $bottom
alter vhold_in dc = $bottom
alter vhold_qn dc = $bottom

* held level of phase ip and load supplies, as in the noise bench but with one phase on
set slope = 1.2
set top_before = 0
set balance_before = 0
set pass = 0
repeat 8
  alter vhold_ip dc = $top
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
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load

* dc nodes of the frozen core
op
let hold_top_v = v(hold_ip)
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg)
let dcs_frozen_v = v(d_cs)
let out_frozen_v = v(out_ip)
print hold_top_v rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v
echo "hold_passes = $pass"

* gm cell pins at the running levels
alter vrfin_dc dc = $rfin_target
alter vcsn_dc dc = $csn_level
alter vcsp_dc dc = $csp_level
alter vcg_dc dc = $cg_level
alter vsink_dc dc = $sink_level
alter vdcg_dc dc = $dcg_target
alter vdcs_dc dc = $dcs_target
alter vmid_a dc = $mid_target
alter vmid_b dc = $mid_target
alter vout_a dc = $out_target
alter vout_b dc = $out_target

* rf transfer of the frozen core at f_rf and at the if, currents pulled from the loads
save all
ac lin 1 2.42g 2.42g
let pulled_cg = -(i(vprobe_ip) + i(vprobe_in) + i(vprobe_qp) + i(vprobe_qn))
let pulled_cs = -(i(vprobem_ip) + i(vprobem_in) + i(vprobem_qp) + i(vprobem_qn))
let mid_admittance = -i(vmid_a)
let out_admittance = -i(vout_b)
let rf_rfin_re = real(v(rfin))
let rf_rfin_im = imag(v(rfin))
let rf_gate_re = real(v(xfz.xgm_gn))
let rf_gate_im = imag(v(xfz.xgm_gn))
let rf_cg_re = real(pulled_cg)
let rf_cg_im = imag(pulled_cg)
let rf_cs_re = real(pulled_cs)
let rf_cs_im = imag(pulled_cs)
let rf_mid_g = real(mid_admittance)
let rf_mid_b = imag(mid_admittance)
let rf_out_g = real(out_admittance)
let rf_out_b = imag(out_admittance)
print rf_rfin_re rf_rfin_im rf_gate_re rf_gate_im rf_cg_re rf_cg_im rf_cs_re rf_cs_im rf_mid_g rf_mid_b rf_out_g rf_out_b

ac lin 1 20meg 20meg
let pulled_cg = -(i(vprobe_ip) + i(vprobe_in) + i(vprobe_qp) + i(vprobe_qn))
let pulled_cs = -(i(vprobem_ip) + i(vprobem_in) + i(vprobem_qp) + i(vprobem_qn))
let mid_admittance = -i(vmid_a)
let out_admittance = -i(vout_b)
let if_rfin_re = real(v(rfin))
let if_rfin_im = imag(v(rfin))
let if_gate_re = real(v(xfz.xgm_gn))
let if_gate_im = imag(v(xfz.xgm_gn))
let if_cg_re = real(pulled_cg)
let if_cg_im = imag(pulled_cg)
let if_cs_re = real(pulled_cs)
let if_cs_im = imag(pulled_cs)
let if_mid_g = real(mid_admittance)
let if_mid_b = imag(mid_admittance)
let if_out_g = real(out_admittance)
let if_out_b = imag(out_admittance)
print if_rfin_re if_rfin_im if_gate_re if_gate_im if_cg_re if_cg_im if_cs_re if_cs_im if_mid_g if_mid_b if_out_g if_out_b
echo "rf_hz = 2.42e9"
echo "if_hz = 20e6"

* gm cell transfer, currents pulled into the held drains
dc vsig -80m 80m 4m
let pulled_dcg = -i(vdcg_dc)
let pulled_dcs = -i(vdcs_dc)
wrdata model_gm.dat pulled_dcg pulled_dcs
.endc
.end
