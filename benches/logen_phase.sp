wakiq drawn lo generator alone, lo phase error into fixed gate loads, lo 2.40 ghz
.include "../spice/wakiq_logen.spice"

* vb_lo at the level that the schematic bias network gives in the running circuit; each corner sets its own
.param vdd=1.2
.param vb_lo=0.70
.param fclk=4.8g
.param tclk={1/fclk}
.param tlo={2*tclk}
.param tedge=30p
.param tsettle=20n
.param tstop={tsettle+5*tlo}

* supply, held bias and the 2xLO clock, 50 ohm each side
vddlo vddlo 0 {vdd}
vbias vb_lo 0 {vb_lo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50

xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen

* each output into 140 ff: 110 ff of switch gates and the core's own lo bus, the charge that a 0.4 to 1.3 v
* step puts into lo_ip of the extracted core with the adjacent phase on (104 to 124 ff over the corners),
* and 30 ff for the top-level route to the core
cload_ip lo_ip 0 140f
cload_qp lo_qp 0 140f
cload_in lo_in 0 140f
cload_qn lo_qn 0 140f

* start in state I = Q = 1 with the coupled gates near their running levels
.param swing={0.75*vdd}
.param lo_low={vb_lo-0.25*swing}
.ic v(xlogen.i)={vdd} v(xlogen.ib)=0 v(xlogen.q)={vdd} v(xlogen.qb)=0
.ic v(lo_ip)={lo_low+swing} v(lo_qp)={lo_low} v(lo_in)={lo_low} v(lo_qn)={lo_low}

.meas tran lo_period_ps avg par('1e12*tlo') from={tstop-4*tlo} to={tstop}
.meas tran power_lo_mw avg par('-1000*v(vddlo)*i(vddlo)') from={tstop-4*tlo} to={tstop}
.meas tran lo_top_v max v(lo_ip) from={tstop-4*tlo} to={tstop}
.meas tran lo_bottom_v min v(lo_ip) from={tstop-4*tlo} to={tstop}

.tran 1p {tstop} {tsettle} 5p

.control
run
let lo_ip = v(lo_ip)
let lo_qp = v(lo_qp)
let lo_in = v(lo_in)
let lo_qn = v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata lophase.dat lo_ip lo_qp lo_in lo_qn
.endc
.end
