wakiq_hr eight-phase divider start from empty, two-hot, equal, all-high and mid-rail latch states
.include "hr_gates.inc"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tedge=30p
.param tstop=6n
.param vblo=0.62

vddlo vddlo 0 {vdd}
vbias vb_lo 0 {vblo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})

* one generator for each start state
xempty clk_src_p clk_src_n vb_lo vddlo e0 e45 e90 e135 e180 e225 e270 e315 hrgates
xtwohot clk_src_p clk_src_n vb_lo vddlo t0 t45 t90 t135 t180 t225 t270 t315 hrgates
xequal clk_src_p clk_src_n vb_lo vddlo q0 q45 q90 q135 q180 q225 q270 q315 hrgates
xequallow clk_src_p clk_src_n vb_lo vddlo w0 w45 w90 w135 w180 w225 w270 w315 hrgates
xfull clk_src_p clk_src_n vb_lo vddlo f0 f45 f90 f135 f180 f225 f270 f315 hrgates
xmid clk_src_p clk_src_n vb_lo vddlo m0 m45 m90 m135 m180 m225 m270 m315 hrgates

* no token
.ic v(xempty.xlogen.x0)=0 v(xempty.xlogen.x1)=0 v(xempty.xlogen.x2)=0 v(xempty.xlogen.x3)=0
.ic v(xempty.xlogen.x4)=0 v(xempty.xlogen.x5)=0 v(xempty.xlogen.x6)=0 v(xempty.xlogen.x7)=0
.ic v(xempty.xlogen.xb0)={vdd} v(xempty.xlogen.xb1)={vdd} v(xempty.xlogen.xb2)={vdd} v(xempty.xlogen.xb3)={vdd}
.ic v(xempty.xlogen.xb4)={vdd} v(xempty.xlogen.xb5)={vdd} v(xempty.xlogen.xb6)={vdd} v(xempty.xlogen.xb7)={vdd}

* two tokens half a ring apart, which would otherwise divide by two
.ic v(xtwohot.xlogen.x0)={vdd} v(xtwohot.xlogen.x1)={vdd} v(xtwohot.xlogen.x2)=0 v(xtwohot.xlogen.x3)=0
.ic v(xtwohot.xlogen.x4)={vdd} v(xtwohot.xlogen.x5)={vdd} v(xtwohot.xlogen.x6)=0 v(xtwohot.xlogen.x7)=0
.ic v(xtwohot.xlogen.xb0)=0 v(xtwohot.xlogen.xb1)=0 v(xtwohot.xlogen.xb2)={vdd} v(xtwohot.xlogen.xb3)={vdd}
.ic v(xtwohot.xlogen.xb4)=0 v(xtwohot.xlogen.xb5)=0 v(xtwohot.xlogen.xb6)={vdd} v(xtwohot.xlogen.xb7)={vdd}

* both outputs of every latch high
.ic v(xequal.xlogen.x0)={vdd} v(xequal.xlogen.x1)={vdd} v(xequal.xlogen.x2)={vdd} v(xequal.xlogen.x3)={vdd}
.ic v(xequal.xlogen.x4)={vdd} v(xequal.xlogen.x5)={vdd} v(xequal.xlogen.x6)={vdd} v(xequal.xlogen.x7)={vdd}
.ic v(xequal.xlogen.xb0)={vdd} v(xequal.xlogen.xb1)={vdd} v(xequal.xlogen.xb2)={vdd} v(xequal.xlogen.xb3)={vdd}
.ic v(xequal.xlogen.xb4)={vdd} v(xequal.xlogen.xb5)={vdd} v(xequal.xlogen.xb6)={vdd} v(xequal.xlogen.xb7)={vdd}

* both outputs of every latch low
.ic v(xequallow.xlogen.x0)=0 v(xequallow.xlogen.x1)=0 v(xequallow.xlogen.x2)=0 v(xequallow.xlogen.x3)=0
.ic v(xequallow.xlogen.x4)=0 v(xequallow.xlogen.x5)=0 v(xequallow.xlogen.x6)=0 v(xequallow.xlogen.x7)=0
.ic v(xequallow.xlogen.xb0)=0 v(xequallow.xlogen.xb1)=0 v(xequallow.xlogen.xb2)=0 v(xequallow.xlogen.xb3)=0
.ic v(xequallow.xlogen.xb4)=0 v(xequallow.xlogen.xb5)=0 v(xequallow.xlogen.xb6)=0 v(xequallow.xlogen.xb7)=0

* a token in every latch
.ic v(xfull.xlogen.x0)={vdd} v(xfull.xlogen.x1)={vdd} v(xfull.xlogen.x2)={vdd} v(xfull.xlogen.x3)={vdd}
.ic v(xfull.xlogen.x4)={vdd} v(xfull.xlogen.x5)={vdd} v(xfull.xlogen.x6)={vdd} v(xfull.xlogen.x7)={vdd}
.ic v(xfull.xlogen.xb0)=0 v(xfull.xlogen.xb1)=0 v(xfull.xlogen.xb2)=0 v(xfull.xlogen.xb3)=0
.ic v(xfull.xlogen.xb4)=0 v(xfull.xlogen.xb5)=0 v(xfull.xlogen.xb6)=0 v(xfull.xlogen.xb7)=0

* every latch output at mid-rail
.ic v(xmid.xlogen.x0)={vdd/2} v(xmid.xlogen.x1)={vdd/2} v(xmid.xlogen.x2)={vdd/2} v(xmid.xlogen.x3)={vdd/2}
.ic v(xmid.xlogen.x4)={vdd/2} v(xmid.xlogen.x5)={vdd/2} v(xmid.xlogen.x6)={vdd/2} v(xmid.xlogen.x7)={vdd/2}
.ic v(xmid.xlogen.xb0)={vdd/2} v(xmid.xlogen.xb1)={vdd/2} v(xmid.xlogen.xb2)={vdd/2} v(xmid.xlogen.xb3)={vdd/2}
.ic v(xmid.xlogen.xb4)={vdd/2} v(xmid.xlogen.xb5)={vdd/2} v(xmid.xlogen.xb6)={vdd/2} v(xmid.xlogen.xb7)={vdd/2}

.csparam tclk={tclk}
.csparam tstop={tstop}

* the drivers ahead of the coupling capacitors are read, because their levels do not drift while the
* coupling settles
.control
save xempty.xlogen.d0 xempty.xlogen.d1 xempty.xlogen.d2 xempty.xlogen.d3 xempty.xlogen.d4 xempty.xlogen.d5 xempty.xlogen.d6 xempty.xlogen.d7
save xtwohot.xlogen.d0 xtwohot.xlogen.d1 xtwohot.xlogen.d2 xtwohot.xlogen.d3 xtwohot.xlogen.d4 xtwohot.xlogen.d5 xtwohot.xlogen.d6 xtwohot.xlogen.d7
save xequal.xlogen.d0 xequal.xlogen.d1 xequal.xlogen.d2 xequal.xlogen.d3 xequal.xlogen.d4 xequal.xlogen.d5 xequal.xlogen.d6 xequal.xlogen.d7
save xequallow.xlogen.d0 xequallow.xlogen.d1 xequallow.xlogen.d2 xequallow.xlogen.d3 xequallow.xlogen.d4 xequallow.xlogen.d5 xequallow.xlogen.d6 xequallow.xlogen.d7
save xfull.xlogen.d0 xfull.xlogen.d1 xfull.xlogen.d2 xfull.xlogen.d3 xfull.xlogen.d4 xfull.xlogen.d5 xfull.xlogen.d6 xfull.xlogen.d7
save xmid.xlogen.d0 xmid.xlogen.d1 xmid.xlogen.d2 xmid.xlogen.d3 xmid.xlogen.d4 xmid.xlogen.d5 xmid.xlogen.d6 xmid.xlogen.d7
let stop_vector = tstop
set run_stop = $&stop_vector
tran 1p $run_stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata hr_divstart.dat xempty.xlogen.d0 xempty.xlogen.d1 xempty.xlogen.d2 xempty.xlogen.d3 xempty.xlogen.d4 xempty.xlogen.d5 xempty.xlogen.d6 xempty.xlogen.d7 xtwohot.xlogen.d0 xtwohot.xlogen.d1 xtwohot.xlogen.d2 xtwohot.xlogen.d3 xtwohot.xlogen.d4 xtwohot.xlogen.d5 xtwohot.xlogen.d6 xtwohot.xlogen.d7 xequal.xlogen.d0 xequal.xlogen.d1 xequal.xlogen.d2 xequal.xlogen.d3 xequal.xlogen.d4 xequal.xlogen.d5 xequal.xlogen.d6 xequal.xlogen.d7 xequallow.xlogen.d0 xequallow.xlogen.d1 xequallow.xlogen.d2 xequallow.xlogen.d3 xequallow.xlogen.d4 xequallow.xlogen.d5 xequallow.xlogen.d6 xequallow.xlogen.d7 xfull.xlogen.d0 xfull.xlogen.d1 xfull.xlogen.d2 xfull.xlogen.d3 xfull.xlogen.d4 xfull.xlogen.d5 xfull.xlogen.d6 xfull.xlogen.d7 xmid.xlogen.d0 xmid.xlogen.d1 xmid.xlogen.d2 xmid.xlogen.d3 xmid.xlogen.d4 xmid.xlogen.d5 xmid.xlogen.d6 xmid.xlogen.d7
let period_vector = 4e12 * tclk
echo "lo_period_ps = $&period_vector"
.endc
.end
