wakiq s11 at the 50 ohm source, core frozen in two adjacent phases

.include "../spice/wakiq_logen.spice"
.include "frozen.inc"
.param vdd=1.2
.param flo=2.4g

.control
save v(lo_ip) v(rfa) v(rfin) v(d_cg) v(d_cs) v(out_ip) v(mid_in)
tran 1p 40n 0 2p
meas tran lo_top_v max v(lo_ip) from=39.583n to=40n
meas tran lo_bottom_v min v(lo_ip) from=39.583n to=40n
alter vhold_ip dc = lo_top_v
alter vhold_qp dc = lo_top_v
alter vhold_in dc = lo_bottom_v
alter vhold_qn dc = lo_bottom_v

* dc nodes of the frozen core
op
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg)
let dcs_frozen_v = v(d_cs)
let out_frozen_v = v(out_ip)
let mid_frozen_v = v(mid_in)
print rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v mid_frozen_v

* the source is 1 v open circuit, so the incident wave at rfa is 0.5 v
ac lin 43 0.4g 2.5g
let vport = v(rfa)
set wr_singlescale
set wr_vecnames
wrdata s11.dat vport
.endc
.end
