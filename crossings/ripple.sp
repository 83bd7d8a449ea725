wakiq lo phase error with 20 mv of vddlo ripple at the clock frequency, whole circuit

.include "../spice/wakiq_top.spice"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk} tlo={2*tclk} tedge=30p
.param ripple=20m ripple_phase=0
.param tsettle=40n
.param tstop={tsettle+5*tlo}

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

* start near the running levels, with VB_LO from an operating point as the conversion bench takes it
.param swing={0.9*vdd} vblo=0.7
.param lo_low={vblo-0.25*swing}
.ic v(xdut.xlogen.i)={vdd} v(xdut.xlogen.ib)=0 v(xdut.xlogen.q)={vdd} v(xdut.xlogen.qb)=0
.ic v(xdut.lo_ip)={lo_low+swing} v(xdut.lo_qp)={lo_low} v(xdut.lo_in)={lo_low} v(xdut.lo_qn)={lo_low}

.meas tran lo_period_ps avg par('1e12*tlo') from={tstop-4*tlo} to={tstop}
.meas tran vddlo_ripple_v pp v(vddlo) from={tstop-4*tlo} to={tstop}

.tran 1p {tstop} {tsettle} 1p

.control
op
let vb_lo_op = v(xdut.vb_lo)
alterparam vblo = $&vb_lo_op
reset
run
let lo_ip = v(xdut.lo_ip)
let lo_qp = v(xdut.lo_qp)
let lo_in = v(xdut.lo_in)
let lo_qn = v(xdut.lo_qn)
set wr_singlescale
set wr_vecnames
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn
.endc
.end
