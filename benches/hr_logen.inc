* eight-phase lo timing at the switch gates, the generator alone, lo 1.2 ghz
.include "hr_gates.inc"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tlo={4*tclk}
.param tedge=30p
.param vblo=0.62
.param settle=10n
.param periods=4

* running gate levels for the start
.param gate_high=1.34
.param gate_low=0.36

.csparam vdd={vdd}
.csparam tlo={tlo}
.csparam settle={settle}
.csparam periods={periods}

vddlo vddlo 0 {vdd}
vbias vb_lo 0 {vblo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {duty*tclk-tedge} {tclk})

xgen clk_src_p clk_src_n vb_lo vddlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 hrgates

* token in latches 6 and 7, so lo_225 and lo_270 start high
.ic v(xgen.xlogen.x0)=0 v(xgen.xlogen.xb0)={vdd}
.ic v(xgen.xlogen.x1)=0 v(xgen.xlogen.xb1)={vdd} v(xgen.xlogen.x2)=0 v(xgen.xlogen.xb2)={vdd}
.ic v(xgen.xlogen.x3)=0 v(xgen.xlogen.xb3)={vdd} v(xgen.xlogen.x4)=0 v(xgen.xlogen.xb4)={vdd}
.ic v(xgen.xlogen.x5)=0 v(xgen.xlogen.xb5)={vdd} v(xgen.xlogen.x6)={vdd} v(xgen.xlogen.xb6)=0
.ic v(xgen.xlogen.x7)={vdd} v(xgen.xlogen.xb7)=0
.ic v(lo_225)={gate_high} v(lo_270)={gate_high}
.ic v(lo_0)={gate_low} v(lo_45)={gate_low} v(lo_90)={gate_low} v(lo_135)={gate_low} v(lo_180)={gate_low}
.ic v(lo_315)={gate_low}

.control
let window_vector = settle + periods * tlo
set window_stop = $&window_vector
let window_vector = settle
set window_from = $&window_vector
save lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 i(vddlo)
tran 1p $window_stop $window_from 5p
set wr_singlescale
set wr_vecnames
wrdata hr_logen.dat lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315
let window_vector = 1e12 * tlo
echo "lo_period_ps = $&window_vector"
let generator_power = -1000 * vdd * i(vddlo)
meas tran power_mw avg generator_power from=$window_from to=$window_stop
.endc
