wakiq conversion gain, power and if phase, whole circuit

.include "../spice/wakiq_top.spice"

.param vdd=1.2
.param flo=2.4g frf={flo+20meg}
.param tclk={0.5/flo} tedge=30p
.csparam lo_hz={flo}
* -40 dbm available from 50 ohm, so 3.162 mv incident
.param vinc=3.1623m

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* rf source, off-chip coupling, bondwire and pad
vrf rfsrc 0 dc 0 sin(0 {2*vinc} {frf})
rsrc rfsrc rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

* 2xlo clock, 50 ohm differential with real edges
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50

xdut rfin clk2x_p clk2x_n ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top

* start the divider and the coupled gates near their running levels, because an operating point with
* a static lo leaves every switch half on and the cs gate feed then needs about 60 ns to recover
* the gates start around VB_LO, which the control block takes from an operating point first
.param swing={0.9*vdd} vblo=0.7
.param lo_low={vblo-0.25*swing}
.ic v(xdut.xlogen.i)={vdd} v(xdut.xlogen.ib)=0 v(xdut.xlogen.q)={vdd} v(xdut.xlogen.qb)=0
.ic v(xdut.lo_ip)={lo_low+swing} v(xdut.lo_qp)={lo_low} v(xdut.lo_in)={lo_low} v(xdut.lo_qn)={lo_low}

* baseband loads
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

.control
op
let vb_lo_op = v(xdut.vb_lo)
alterparam vblo = $&vb_lo_op
reset
save v(vdd) v(xdut.lo_ip) v(xdut.vb_lo) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vddlo) v(xdut.xcore.d_cg) v(xdut.xcore.d_cs) v(rfin) v(xdut.xcore.mid_ip) v(xdut.xcore.mid_in)
save i(vrf)
tran 2p 90n 0 4p

* if outputs
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vi vq

* current of the rf source, for the lo harmonics that reach it
let source_a = i(vrf)
wrdata emission.dat source_a
print lo_hz
echo "source_ohm = 50"

* window of one if period after 40 ns, because the lo coupling networks settle with a 7 ns time constant
echo "rf_incident_v = 3.1623e-3"
echo "if_hz = 20e6"
echo "window_start_s = 40e-9"
echo "window_stop_s = 90e-9"

* supply currents, and the lowest switch sources over the whole window
meas tran supply_v avg v(vdd) from=40n to=90n
meas tran idd_avg_a avg i(vdd) from=40n to=90n
meas tran iddlo_avg_a avg i(vddlo) from=40n to=90n
meas tran dcg_min_v min v(xdut.xcore.d_cg) from=40n to=90n
meas tran dcs_min_v min v(xdut.xcore.d_cs) from=40n to=90n

* switch-gate pulse, whose top must stay under the thin-oxide limit
meas tran lo_top_v max v(xdut.lo_ip) from=40n to=90n
meas tran lo_bottom_v min v(xdut.lo_ip) from=40n to=90n
meas tran vb_lo_v avg v(xdut.vb_lo) from=40n to=90n

* running means, compared with the frozen benches
meas tran rfin_mean_v avg v(rfin) from=40n to=90n
meas tran dcg_mean_v avg v(xdut.xcore.d_cg) from=40n to=90n
meas tran dcs_mean_v avg v(xdut.xcore.d_cs) from=40n to=90n
meas tran out_mean_v avg v(ifi_p) from=40n to=90n
meas tran mid_mean_v avg v(xdut.xcore.mid_ip) from=40n to=90n

* drain-source voltage of the cg device
let cg_vds_v = dcg_mean_v - rfin_mean_v
print cg_vds_v
.endc
.end
