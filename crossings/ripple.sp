wakiq lo phase error with 20 mv of vddlo ripple at the clock frequency, whole circuit

.include "../spice/wakiq_top.spice"

.param vdd=1.2
.param flo=2.4g
.param fclk={2*flo}
.param tclk={1/fclk} tlo={2*tclk} tedge=30p
.param ripple=20m ripple_phase=0

* core supply clean, vddlo through its bondwire with ripple at the package side
vdd vdd 0 {vdd}
vddlo_pkg vddlo_pkg 0 dc {vdd} sin({vdd} {ripple} {fclk} 0 0 {ripple_phase})
lbond_lo vddlo_pkg vddlo 1n

* 2xlo clock, 50 ohm each side
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50

* rf port terminated, baseband loads
rsrc 0 rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p
xdut rfin clk2x_p clk2x_n ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* start at the balance of the vb_lo loop
.param lolevel_passes=2
.include "../benches/lolevel.inc"

.control
let ripple_vector = 25e-9 + 5 * $lolevel_tlo
set ripple_stop = $&ripple_vector
let ripple_vector = 25e-9 + $lolevel_tlo
set ripple_from = $&ripple_vector
save v(vddlo) v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn)
tran 1p $ripple_stop 25n 1p
meas tran vddlo_ripple_v pp v(vddlo) from=$ripple_from to=$ripple_stop
let ripple_vector = 1e12 * $lolevel_tlo
echo "lo_period_ps = $&ripple_vector"
let lo_ip = v(xdut.lo_ip)
let lo_qp = v(xdut.lo_qp)
let lo_in = v(xdut.lo_in)
let lo_qn = v(xdut.lo_qn)
set wr_singlescale
set wr_vecnames
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn
.endc
.end
