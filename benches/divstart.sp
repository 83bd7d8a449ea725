wakiq divider start-up from equal and mid-rail latch outputs
.include "../spice/wakiq_logen.spice"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tedge=30p
.param tstop=8n
.param vblo=0.62

* one copy of the lo generator for each start state
vddlo vddlo 0 {vdd}
vbias vb_src 0 {vblo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vdrain drain 0 0.9
vsource source 0 0.5

.subckt startcase clk_src_p clk_src_n vb_src lo_ip lo_qp vddlo drain source
rbias vb_src vb_lo 1k
cbias vb_lo 0 10p
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50
xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen
xcg_ip drain lo_ip source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_ip drain lo_ip source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qp drain lo_qp source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qp drain lo_qp source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_in drain lo_in source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_in drain lo_in source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qn drain lo_qn source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qn drain lo_qn source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
.ends startcase

xiq clk_src_p clk_src_n vb_src ip_iq qp_iq vddlo drain source startcase
xqi clk_src_p clk_src_n vb_src ip_qi qp_qi vddlo drain source startcase
xhigh clk_src_p clk_src_n vb_src ip_high qp_high vddlo drain source startcase
xlow clk_src_p clk_src_n vb_src ip_low qp_low vddlo drain source startcase
xmid clk_src_p clk_src_n vb_src ip_mid qp_mid vddlo drain source startcase

* equal latch outputs: I = IB high with Q = QB low and the reverse, all four high, all four low, all four at mid-rail
.ic v(xiq.xlogen.i)={vdd} v(xiq.xlogen.ib)={vdd} v(xiq.xlogen.q)=0 v(xiq.xlogen.qb)=0
.ic v(xqi.xlogen.i)=0 v(xqi.xlogen.ib)=0 v(xqi.xlogen.q)={vdd} v(xqi.xlogen.qb)={vdd}
.ic v(xhigh.xlogen.i)={vdd} v(xhigh.xlogen.ib)={vdd} v(xhigh.xlogen.q)={vdd} v(xhigh.xlogen.qb)={vdd}
.ic v(xlow.xlogen.i)=0 v(xlow.xlogen.ib)=0 v(xlow.xlogen.q)=0 v(xlow.xlogen.qb)=0
.ic v(xmid.xlogen.i)={vdd/2} v(xmid.xlogen.ib)={vdd/2} v(xmid.xlogen.q)={vdd/2} v(xmid.xlogen.qb)={vdd/2}

.meas tran lo_period_ps avg par('2e12*tclk') from=1n to=2n

.tran 1p {tstop} 0 2p

* the pulse spacing is judged by divstart.py, because with the clock gating a divider that does not divide
* still puts out a pulse on LO_IP in every clock period
* it reads the drivers ahead of the coupling capacitors, whose levels do not drift while the coupling settles
.control
run
set wr_singlescale
set wr_vecnames
let ip_iq = v(xiq.xlogen.d_ip)
let qp_iq = v(xiq.xlogen.d_qp)
let ip_qi = v(xqi.xlogen.d_ip)
let qp_qi = v(xqi.xlogen.d_qp)
let ip_high = v(xhigh.xlogen.d_ip)
let qp_high = v(xhigh.xlogen.d_qp)
let ip_low = v(xlow.xlogen.d_ip)
let qp_low = v(xlow.xlogen.d_qp)
let ip_mid = v(xmid.xlogen.d_ip)
let qp_mid = v(xmid.xlogen.d_qp)
wrdata divstart.dat ip_iq qp_iq ip_qi qp_qi ip_high qp_high ip_low qp_low ip_mid qp_mid
.endc
.end
