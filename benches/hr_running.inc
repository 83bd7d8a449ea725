* running wakiq_hr_top at flo from its 4xlo clock, for decks that set flo and vdd, supply vdd and drive
* rfin_run and ifi_p to ifq_n; the decks read rfin_run, xdut.d_cg_b, xdut.xcore.d_cs_b, ifi_p and xdut.lo_0
.include "../spice/wakiq_hr_top.spice"
.param tclk={0.25/flo} tedge=30p

vddlo vddlo 0 {vdd}
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50
xdut rfin_run clkp clkn ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_hr_top

* start at the balance of the vb_lo loop
.include "hr_lolevel.inc"
