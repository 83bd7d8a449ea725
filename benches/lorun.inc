* lo generator and core running with no rf, lo 2.40 ghz, for lophase and headroom
.include "../spice/wakiq_top.spice"

.param vdd=1.2
.param flo=2.4g
.param tclk={0.5/flo}
.param tlo={1/flo}
.param tedge=30p
.param skew=0
.param duty=0.5

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* 2xLO clock, 50 ohm each side
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 {skew} {tedge} {tedge} {duty*tclk-tedge} {tclk})
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50

* quiet 50 ohm source, off-chip coupling, bondwire and pad
rsrc 0 rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

xdut rfin clk2x_p clk2x_n ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top

* baseband loads
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* start at the balance of the vb_lo loop, with the deck's number of passes
.include "lolevel.inc"

.control
* the coupled gates leave about 30 mV of their start behind after 10 ns and 6 mV after 25 ns
let lophase_vector = 25e-9 + 5 * $lolevel_tlo
set lophase_stop = $&lophase_vector
let lophase_vector = 25e-9 + $lolevel_tlo
set lophase_from = $&lophase_vector
save v(vddlo) i(vddlo) v(xdut.d_cg) v(rfin) v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn) v(xdut.vb_lo) v(xdut.xlevel.y) v(xdut.xlevel.x) v(xdut.xlogen.d_ip) v(xdut.xlogen.d_qp) v(xdut.xlogen.d_in) v(xdut.xlogen.d_qn)
tran 1p $lophase_stop 25n 5p
let lo_ip = v(xdut.lo_ip)
let lo_qp = v(xdut.lo_qp)
let lo_in = v(xdut.lo_in)
let lo_qn = v(xdut.lo_qn)
set wr_singlescale
set wr_vecnames
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn
let lophase_vector = 1e12 * $lolevel_tlo
echo "lo_period_ps = $&lophase_vector"

* driver outputs ahead of the coupling capacitors, for the deselected level
let d_ip = v(xdut.xlogen.d_ip)
let d_qp = v(xdut.xlogen.d_qp)
let d_in = v(xdut.xlogen.d_in)
let d_qn = v(xdut.xlogen.d_qn)
wrdata lodrive.dat d_ip d_qp d_in d_qn

let lo_power = -1000 * v(vddlo) * i(vddlo)
meas tran power_lo_mw avg lo_power from=$lophase_from to=$lophase_stop
meas tran lo_bottom_v min v(xdut.lo_ip) from=$lophase_from to=$lophase_stop
meas tran vb_lo_v avg v(xdut.vb_lo) from=$lophase_from to=$lophase_stop

* oxide stress: the highest top of the four phases
meas tran top_ip max v(xdut.lo_ip) from=$lophase_from to=$lophase_stop
meas tran top_qp max v(xdut.lo_qp) from=$lophase_from to=$lophase_stop
meas tran top_in max v(xdut.lo_in) from=$lophase_from to=$lophase_stop
meas tran top_qn max v(xdut.lo_qn) from=$lophase_from to=$lophase_stop
let lo_top_v = top_ip
if top_qp > lo_top_v
  let lo_top_v = top_qp
end
if top_in > lo_top_v
  let lo_top_v = top_in
end
if top_qn > lo_top_v
  let lo_top_v = top_qn
end
print lo_top_v

* cg headroom, and what is left of the loop's balance
meas tran dcg_mean_v avg v(xdut.d_cg) from=$lophase_from to=$lophase_stop
meas tran rfin_mean_v avg v(rfin) from=$lophase_from to=$lophase_stop
meas tran level_y avg v(xdut.xlevel.y) from=$lophase_from to=$lophase_stop
meas tran level_x avg v(xdut.xlevel.x) from=$lophase_from to=$lophase_stop
meas tran vb_lo_start find v(xdut.vb_lo) at=$lophase_from
meas tran vb_lo_end find v(xdut.vb_lo) at=$lophase_stop
let cg_vds_v = dcg_mean_v - rfin_mean_v
let loop_input_mv = 1000 * (level_y - level_x)
let vb_lo_drift_mv = 1000 * (vb_lo_end - vb_lo_start)
print cg_vds_v loop_input_mv vb_lo_drift_mv
.endc
