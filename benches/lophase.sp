wakiq lo phase error, lo generator into the switch quad's gates, lo 2.40 ghz
.include "../spice/wakiq_logen.spice"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tlo={2*tclk}
.param tedge=30p
.param skew=0
.param tsettle=40n
.param tstop={tsettle+5*tlo}

* supplies, reference and bias network
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
xref pbias nbias vdd 0 cgm_ref
xbias vb_cg vb_sink vb_csn vb_csp vb_lo pbias nbias vdd 0 biasnet

* 2xLO clock, 50 ohm each side
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 {skew} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50

xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen

* switch quad as the gate load, its stack held near the running levels, with the top level's lo routes
vdrain drain 0 0.9
vsource source 0 0.5
xquad source source lo_ip lo_qp lo_in lo_qn drain drain drain drain drain drain drain drain 0 quad
cw_lo_ip lo_ip 0 30f
cw_lo_qp lo_qp 0 30f
cw_lo_in lo_in 0 30f
cw_lo_qn lo_qn 0 30f

* start in state I = Q = 1, so LO_IP is the phase that is high
* the coupled gates start around VB_LO, which the control block takes from an operating point first
* because it differs by corner, and the run settles 40 ns because VB_LO moves about 7 mV once the lo runs
.param vblo=0.7
.param swing={0.9*vdd}
.param lo_low={vblo-0.25*swing}
.ic v(xlogen.i)={vdd} v(xlogen.ib)=0 v(xlogen.q)={vdd} v(xlogen.qb)=0
.ic v(lo_ip)={lo_low+swing} v(lo_qp)={lo_low} v(lo_in)={lo_low} v(lo_qn)={lo_low}

.meas tran lo_period_ps avg par('1e12*tlo') from={tstop-4*tlo} to={tstop}
.meas tran power_lo_mw avg par('-1000*v(vddlo)*i(vddlo)') from={tstop-4*tlo} to={tstop}
.meas tran lo_top_v max v(lo_ip) from={tstop-4*tlo} to={tstop}
.meas tran lo_bottom_v min v(lo_ip) from={tstop-4*tlo} to={tstop}
.meas tran vb_lo_v avg v(vb_lo) from={tstop-4*tlo} to={tstop}

.tran 1p {tstop} {tsettle} 5p

.control
op
let vb_lo_op = v(vb_lo)
alterparam vblo = $&vb_lo_op
reset
run
let lo_ip = v(lo_ip)
let lo_qp = v(lo_qp)
let lo_in = v(lo_in)
let lo_qn = v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn

* driver outputs ahead of the coupling capacitors, for the deselected level
let d_ip = v(xlogen.d_ip)
let d_qp = v(xlogen.d_qp)
let d_in = v(xlogen.d_in)
let d_qn = v(xlogen.d_qn)
wrdata lodrive.dat d_ip d_qp d_in d_qn
.endc
.end
