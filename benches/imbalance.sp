wakiq i/q gain imbalance, core frozen in one phase at a time

.include "../spice/wakiq_top.spice"
.include "frozen.inc"
.param vdd=1.2
.param flo=2.4g
.param tclk={0.5/flo} tedge=30p

* running circuit with a quiet source, for the pulse top and bottom
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50
xdut rfin_run clk2x_p clk2x_n ifi_p_run ifi_n_run ifq_p_run ifq_n_run vdd vddlo 0 wakiq_top
rsrc_run 0 rfa_run 50
cext_run rfa_run rfb_run 100p
lbond_run rfb_run rfin_run 1n
cpad_run rfin_run 0 0.2p
cifi_p_run ifi_p_run 0 1p
cifi_n_run ifi_n_run 0 1p
cifq_p_run ifq_p_run 0 1p
cifq_n_run ifq_n_run 0 1p

* started at the balance of the vb_lo loop
.include "lolevel.inc"

.control
save v(vdd) v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(mid_ip) v(mid_in) v(mid_qp) v(mid_qn) v(d_cg) v(d_cs)
tran 1p 12.5n 10n 5p
meas tran lo_top_v max v(xdut.lo_ip) from=12.083n to=12.5n
meas tran lo_bottom_v min v(xdut.lo_ip) from=12.083n to=12.5n

* pulse widths of the same sample, for the gain ratio they cause
set wr_singlescale
set wr_vecnames
let lo_ip = v(xdut.lo_ip)
let lo_qp = v(xdut.lo_qp)
let lo_in = v(xdut.lo_in)
let lo_qn = v(xdut.lo_qn)
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn
echo "lo_period_ps = 416.667"

* levels kept as variables, because vectors stay behind in the plot that made them
let vdd_v = v(vdd)[0]
set supply = $&vdd_v
set top = $&lo_top_v
set bottom = $&lo_bottom_v

* phase IP held
alter vhold_ip dc = $top
alter vhold_qp dc = $bottom
alter vhold_in dc = $bottom
alter vhold_qn dc = $bottom
alter vsupply_ip dc = $supply
alter vsupply_in dc = $supply
alter vsupply_qp dc = $supply
alter vsupply_qn dc = $supply
op
let lift_ip = ($supply - v(out_ip)) / 2
let lift_in = ($supply - v(out_in)) / 2
let lift_qp = ($supply - v(out_qp)) / 2
let lift_qn = ($supply - v(out_qn)) / 2
alter vsupply_ip dc = $supply + lift_ip
alter vsupply_in dc = $supply + lift_in
alter vsupply_qp dc = $supply + lift_qp
alter vsupply_qn dc = $supply + lift_qn
op
let dcg_ip_v = v(d_cg)
let dcs_ip_v = v(d_cs)
let out_ip_v = v(out_ip)
let mid_ip_v = v(mid_in)
print dcg_ip_v dcs_ip_v out_ip_v mid_ip_v
ac lin 1 20meg 20meg
let gain_ip = mag(v(out_ip) - v(out_in))
print gain_ip

* phase IN held
alter vhold_ip dc = $bottom
alter vhold_qp dc = $bottom
alter vhold_in dc = $top
alter vhold_qn dc = $bottom
alter vsupply_ip dc = $supply
alter vsupply_in dc = $supply
alter vsupply_qp dc = $supply
alter vsupply_qn dc = $supply
op
let lift_ip = ($supply - v(out_ip)) / 2
let lift_in = ($supply - v(out_in)) / 2
let lift_qp = ($supply - v(out_qp)) / 2
let lift_qn = ($supply - v(out_qn)) / 2
alter vsupply_ip dc = $supply + lift_ip
alter vsupply_in dc = $supply + lift_in
alter vsupply_qp dc = $supply + lift_qp
alter vsupply_qn dc = $supply + lift_qn
op
let dcg_in_v = v(d_cg)
let dcs_in_v = v(d_cs)
let out_in_v = v(out_in)
let mid_in_v = v(mid_ip)
print dcg_in_v dcs_in_v out_in_v mid_in_v
ac lin 1 20meg 20meg
let gain_in = mag(v(out_ip) - v(out_in))
print gain_in

* phase QP held
alter vhold_ip dc = $bottom
alter vhold_qp dc = $top
alter vhold_in dc = $bottom
alter vhold_qn dc = $bottom
alter vsupply_ip dc = $supply
alter vsupply_in dc = $supply
alter vsupply_qp dc = $supply
alter vsupply_qn dc = $supply
op
let lift_ip = ($supply - v(out_ip)) / 2
let lift_in = ($supply - v(out_in)) / 2
let lift_qp = ($supply - v(out_qp)) / 2
let lift_qn = ($supply - v(out_qn)) / 2
alter vsupply_ip dc = $supply + lift_ip
alter vsupply_in dc = $supply + lift_in
alter vsupply_qp dc = $supply + lift_qp
alter vsupply_qn dc = $supply + lift_qn
op
let dcg_qp_v = v(d_cg)
let dcs_qp_v = v(d_cs)
let out_qp_v = v(out_qp)
let mid_qp_v = v(mid_qn)
print dcg_qp_v dcs_qp_v out_qp_v mid_qp_v
ac lin 1 20meg 20meg
let gain_qp = mag(v(out_qp) - v(out_qn))
print gain_qp

* phase QN held
alter vhold_ip dc = $bottom
alter vhold_qp dc = $bottom
alter vhold_in dc = $bottom
alter vhold_qn dc = $top
alter vsupply_ip dc = $supply
alter vsupply_in dc = $supply
alter vsupply_qp dc = $supply
alter vsupply_qn dc = $supply
op
let lift_ip = ($supply - v(out_ip)) / 2
let lift_in = ($supply - v(out_in)) / 2
let lift_qp = ($supply - v(out_qp)) / 2
let lift_qn = ($supply - v(out_qn)) / 2
alter vsupply_ip dc = $supply + lift_ip
alter vsupply_in dc = $supply + lift_in
alter vsupply_qp dc = $supply + lift_qp
alter vsupply_qn dc = $supply + lift_qn
op
let dcg_qn_v = v(d_cg)
let dcs_qn_v = v(d_cs)
let out_qn_v = v(out_qn)
let mid_qn_v = v(mid_qp)
print dcg_qn_v dcs_qn_v out_qn_v mid_qn_v
ac lin 1 20meg 20meg
let gain_qn = mag(v(out_qp) - v(out_qn))
print gain_qn

.endc
.end
