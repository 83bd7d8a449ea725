lophase: LO generator into the switch gates, LO 2.40 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include "../spice/wakiq_logen.spice"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tedge=30p
.param tlo={2*tclk}
.param tsettle=3n
.param tstop={tsettle+4*tlo}

* supplies
vddlo vddlo 0 {vdd}
vbias vb_src 0 0.62
rbias vb_src vb_lo 1k
cbias vb_lo 0 10p

* 2xLO clock, 50 ohm each side
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50

xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen

* switch-gate load, one CG-side and one CS-side switch per phase
vdrain drain 0 0.9
vsource source 0 0.5
xcg_ip drain lo_ip source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_ip drain lo_ip source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qp drain lo_qp source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qp drain lo_qp source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_in drain lo_in source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_in drain lo_in source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qn drain lo_qn source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qn drain lo_qn source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u

.ic v(xlogen.i)={vdd} v(xlogen.ib)=0

.meas tran lo_period_ps param='1e12*tlo'
.meas tran ilo avg i(vddlo) from={tsettle} to={tstop}
.meas tran power_lo_mw param='-1000*vdd*ilo'
.meas tran lo_top_v max v(lo_ip) from={tsettle} to={tstop}
.meas tran lo_bottom_v min v(lo_ip) from={tsettle} to={tstop}

.control
save v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vddlo)
tran 1p 4.6667n 0 1p
.endc
.end
