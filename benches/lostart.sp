wakiq lo start after a held clock, whole circuit, highest switch gate while the vb_lo loop recovers

.include "../spice/wakiq_top.spice"
.param vdd=1.2
.param flo=2.4g
.param tclk={0.5/flo} tedge=30p
.param tstart=1n

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* 2xlo clock, held until tstart, 50 ohm each side
vclkp clkp_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clk2x_p 50
rclkn clkn_src clk2x_n 50

* quiet source, off-chip coupling, bondwire and pad
rsrc 0 rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

xdut rfin clk2x_p clk2x_n ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* a divider in a defined state, because the held operating point leaves its latches undecided
.ic v(xdut.xlogen.i)={vdd} v(xdut.xlogen.ib)=0 v(xdut.xlogen.q)={vdd} v(xdut.xlogen.qb)=0

.control
save v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn) v(xdut.vb_lo)
tran 2p 16n 0 4p
meas tran held_vb_lo_v find v(xdut.vb_lo) at=0.9n
meas tran start_ip max v(xdut.lo_ip) from=0 to=16n
meas tran start_qp max v(xdut.lo_qp) from=0 to=16n
meas tran start_in max v(xdut.lo_in) from=0 to=16n
meas tran start_qn max v(xdut.lo_qn) from=0 to=16n
meas tran vb_lo_end_v find v(xdut.vb_lo) at=15.9n
let lo_start_top_v = start_ip
if start_qp > lo_start_top_v
  let lo_start_top_v = start_qp
end
if start_in > lo_start_top_v
  let lo_start_top_v = start_in
end
if start_qn > lo_start_top_v
  let lo_start_top_v = start_qn
end
print lo_start_top_v
.endc
.end
