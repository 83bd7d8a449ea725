wakiq s11 at the 50 ohm source, core frozen in two adjacent phases at the running operating point

.include "../spice/wakiq_top.spice"
.param vdd=1.2
.param flo=2.4g
.param tclk={0.5/flo} tedge=30p

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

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

* frozen core with its own bias, lo pins held
xref pbias nbias vdd 0 cgm_ref
xbias vb_cg vb_sink vb_csn vb_csp pbias nbias vdd 0 biasnet
vhold_ip hold_ip 0 dc 0
vhold_qp hold_qp 0 dc 0
vhold_in hold_in 0 dc 0
vhold_qn hold_qn 0 dc 0
xcore rfin d_cg vb_cg vb_sink vb_csn vb_csp hold_ip hold_qp hold_in hold_qn out_ip out_in out_qp out_qn vdd 0 wakiq_core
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

* running circuit started at the balance of the vb_lo loop
.param lolevel_passes=2
.include "lolevel.inc"

.control
save v(rfin_run) v(xdut.d_cg) v(xdut.xcore.d_cs) v(ifi_p) v(xdut.lo_ip) v(hold_ip) v(hold_in) v(rfin) v(d_cg) v(xcore.d_cs) v(out_ip) v(xcore.mid_in) v(rfa)
tran 2p 25n 0 4p

* running means, from the conversion bench's settling time to the end of the run
meas tran rfin_running_v avg v(rfin_run) from=10n to=25n
meas tran dcg_running_v avg v(xdut.d_cg) from=10n to=25n
meas tran dcs_running_v avg v(xdut.xcore.d_cs) from=10n to=25n
meas tran out_running_v avg v(ifi_p) from=10n to=25n
* pulse levels over the last 2.5 ns, one whole period at the lowest lo of the band
meas tran lo_top_v max v(xdut.lo_ip) from=22.5n to=25n
meas tran lo_bottom_v min v(xdut.lo_ip) from=22.5n to=25n
set rfin_target = $&rfin_running_v
set dcg_target = $&dcg_running_v
set dcs_target = $&dcs_running_v
set out_target = $&out_running_v
set top = $&lo_top_v
set bottom = $&lo_bottom_v
alter vhold_in dc = $bottom
alter vhold_qn dc = $bottom

* held level of the two on phases
* rfin, d_cg and d_cs rise with it and out falls, so the largest error is smallest where the largest
* rising error equals the largest falling one. secant steps find that level.
set slope = 1.2
set top_before = 0
set balance_before = 0
set pass = 0
repeat 8
  alter vhold_ip dc = $top
  alter vhold_qp dc = $top
  op
  let error_rfin = v(rfin) - $rfin_target
  let error_dcg = v(d_cg) - $dcg_target
  let error_dcs = v(xcore.d_cs) - $dcs_target
  let error_out = v(out_ip) - $out_target
  let high = (error_rfin + error_dcg + abs(error_rfin - error_dcg)) / 2
  let high = (high + error_dcs + abs(high - error_dcs)) / 2
  let low = (error_rfin + error_dcg - abs(error_rfin - error_dcg)) / 2
  let low = (low + error_dcs - abs(low - error_dcs)) / 2
  let rising = (high - error_out + abs(high + error_out)) / 2
  let falling = (error_out - low + abs(error_out + low)) / 2
  let balance = rising - falling
  if abs(balance) < 2e-4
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
  set top_before = $top
  set balance_before = $&balance
  set top = $&top_next
  let pass_next = $pass + 1
  set pass = $&pass_next
end
alter vhold_ip dc = $top
alter vhold_qp dc = $top

* dc nodes of the frozen core
op
let hold_top_v = v(hold_ip)
let hold_bottom_v = v(hold_in)
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg)
let dcs_frozen_v = v(xcore.d_cs)
let out_frozen_v = v(out_ip)
let mid_frozen_v = v(xcore.mid_in)
print hold_top_v hold_bottom_v rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v mid_frozen_v
echo "hold_passes = $pass"

* the source is 1 v open circuit, so the incident wave at rfa is 0.5 v
ac lin 43 0.4g 2.5g
let vport = v(rfa)
set wr_singlescale
set wr_vecnames
wrdata s11.dat vport
.endc
.end
