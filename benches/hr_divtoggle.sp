wakiq_hr eight-phase divider at a 5.3 ghz clock from one token
.include "hr_gates.inc"

.param vdd=1.2
.param fclk=5.3g
.param tclk={1/fclk}
.param tedge=25p
.param periods=8
.param tstop={4*periods*tclk}
.param vblo=0.62

vddlo vddlo 0 {vdd}
vbias vb_lo 0 {vblo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})

* one token in latches 6 and 7, which latch 0 takes as the clock starts
xgen clk_src_p clk_src_n vb_lo vddlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 hrgates

.ic v(xgen.xlogen.x0)=0 v(xgen.xlogen.xb0)={vdd}
.ic v(xgen.xlogen.x1)=0 v(xgen.xlogen.xb1)={vdd} v(xgen.xlogen.x2)=0 v(xgen.xlogen.xb2)={vdd}
.ic v(xgen.xlogen.x3)=0 v(xgen.xlogen.xb3)={vdd} v(xgen.xlogen.x4)=0 v(xgen.xlogen.xb4)={vdd}
.ic v(xgen.xlogen.x5)=0 v(xgen.xlogen.xb5)={vdd} v(xgen.xlogen.x6)={vdd} v(xgen.xlogen.xb6)=0
.ic v(xgen.xlogen.x7)={vdd} v(xgen.xlogen.xb7)=0

.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam vdd={vdd}

.control
save xgen.xlogen.d0 xgen.xlogen.d1 xgen.xlogen.d2 xgen.xlogen.d3 xgen.xlogen.d4 xgen.xlogen.d5 xgen.xlogen.d6 xgen.xlogen.d7
let stop_vector = tstop
set run_stop = $&stop_vector
tran 1p $run_stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata hr_divtoggle.dat xgen.xlogen.d0 xgen.xlogen.d1 xgen.xlogen.d2 xgen.xlogen.d3 xgen.xlogen.d4 xgen.xlogen.d5 xgen.xlogen.d6 xgen.xlogen.d7
let clock_vector = 1e-9 / tclk
echo "clock_ghz = $&clock_vector"
let supply_vector = vdd
echo "supply_v = $&supply_vector"
.endc
.end
