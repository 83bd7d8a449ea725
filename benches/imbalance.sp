wakiq i/q gain imbalance, core frozen in one phase at a time

.include "../spice/wakiq_logen.spice"
.include "frozen.inc"
.include "frozen_drawn.inc"
.param vdd=1.2
.param flo=2.4g
.param tclk={0.5/flo} tedge=30p

* running lo into a dummy quad, for the pulse top, bottom and widths
* vb_lo comes from a source at the loop's running level at slow_cold, the one corner of this row,
* because the pulse levels only set the held levels and a running loop would cost a whole circuit a sample
.param vblo=0.57 swing={0.83*vdd}
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50
vbias vb_src 0 {vblo}
rbias vb_src vb_lo 1k
cbias vb_lo 0 10p
xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen
xlodummy lod_cg lod_cs lo_ip lo_qp lo_in lo_qn vdd vdd vdd vdd vdd vdd vdd vdd 0 quad
vlod_cg lod_cg 0 0.55
vlod_cs lod_cs 0 0.55
cw_lo_ip lo_ip 0 30f
cw_lo_qp lo_qp 0 30f
cw_lo_in lo_in 0 30f
cw_lo_qn lo_qn 0 30f
.ic v(xlogen.i)={vdd} v(xlogen.ib)=0 v(xlogen.q)={vdd} v(xlogen.qb)=0
.ic v(lo_ip)={vblo+0.75*swing} v(lo_qp)={vblo-0.25*swing} v(lo_in)={vblo-0.25*swing} v(lo_qn)={vblo-0.25*swing}

.control
save v(vdd) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(mid_ip) v(mid_in) v(mid_qp) v(mid_qn) v(d_cg) v(d_cs)
tran 1p 12.5n 10n 5p
meas tran lo_top_v max v(lo_ip) from=12.083n to=12.5n
meas tran lo_bottom_v min v(lo_ip) from=12.083n to=12.5n

* pulse widths of the same sample, for the gain ratio they cause
set wr_singlescale
set wr_vecnames
let lo_ip = v(lo_ip)
let lo_qp = v(lo_qp)
let lo_in = v(lo_in)
let lo_qn = v(lo_qn)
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
