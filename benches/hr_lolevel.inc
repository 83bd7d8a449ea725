* running levels of the lo drive for decks that run wakiq_hr_top as xdut with the lo on, its if outputs on
* the deck's nets ifi_p, ifi_n, ifq_p and ifq_n
* one pass of whole lo periods finds the vb_lo loop's balance, and the deck's own run restarts vb_lo, the
* eight coupled gates and the loop amplifier's inputs from the levels at the end of that pass, moved by the
* loop's correction

.param hrlevel_tlo={1/flo}
.param hrlevel_tpass={ceil(12.5n*flo)/flo}
vhrlevel_tlo hrlevel_tlo 0 {hrlevel_tlo}
vhrlevel_tpass hrlevel_tpass 0 {hrlevel_tpass}

* first estimates: tokens in latches 6 and 7, whose operating point drives lo_225 and lo_270 high
.param vblo=0.62 swing={0.83*vdd}
.param g_lo_225={vblo+0.75*swing} g_lo_270={vblo+0.75*swing}
.param g_lo_0={vblo-0.25*swing} g_lo_45={vblo-0.25*swing} g_lo_90={vblo-0.25*swing}
.param g_lo_135={vblo-0.25*swing} g_lo_180={vblo-0.25*swing} g_lo_315={vblo-0.25*swing}
.param level_y=0.5 level_x={0.22+0.2857*(vdd-0.22)}
.param out_cm=0.9 mid_cm=1.0
.ic v(xdut.xlogen.x0)=0 v(xdut.xlogen.xb0)={vdd}
.ic v(xdut.xlogen.x1)=0 v(xdut.xlogen.xb1)={vdd} v(xdut.xlogen.x2)=0 v(xdut.xlogen.xb2)={vdd}
.ic v(xdut.xlogen.x3)=0 v(xdut.xlogen.xb3)={vdd} v(xdut.xlogen.x4)=0 v(xdut.xlogen.xb4)={vdd}
.ic v(xdut.xlogen.x5)=0 v(xdut.xlogen.xb5)={vdd} v(xdut.xlogen.x6)={vdd} v(xdut.xlogen.xb6)=0
.ic v(xdut.xlogen.x7)={vdd} v(xdut.xlogen.xb7)=0
.ic v(xdut.lo_0)={g_lo_0} v(xdut.lo_45)={g_lo_45} v(xdut.lo_90)={g_lo_90} v(xdut.lo_135)={g_lo_135}
.ic v(xdut.lo_180)={g_lo_180} v(xdut.lo_225)={g_lo_225} v(xdut.lo_270)={g_lo_270} v(xdut.lo_315)={g_lo_315}
.ic v(xdut.vb_lo)={vblo} v(xdut.xlevel.y)={level_y} v(xdut.xlevel.x)={level_x}

* the operating point holds two phases on, which would leave the if outputs a differential start that
* outlasts the settling time, so every output and mid node starts at the running common mode
.ic v(ifi_p)={out_cm} v(ifi_n)={out_cm} v(ifq_p)={out_cm} v(ifq_n)={out_cm}
.ic v(xdut.xcore.mid_ip)={mid_cm} v(xdut.xcore.mid_in)={mid_cm} v(xdut.xcore.mid_qp)={mid_cm}
.ic v(xdut.xcore.mid_qn)={mid_cm}

.control
op
let hrlevel_vector = v(hrlevel_tpass)
set hrlevel_end = $&hrlevel_vector
let hrlevel_vector = v(hrlevel_tpass) - 2 * v(hrlevel_tlo)
set hrlevel_from = $&hrlevel_vector
save v(xdut.lo_0) v(xdut.lo_45) v(xdut.lo_90) v(xdut.lo_135) v(xdut.lo_180) v(xdut.lo_225) v(xdut.lo_270)
save v(xdut.lo_315) v(xdut.vb_lo) v(xdut.xlevel.y) v(xdut.xlevel.x) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
save v(xdut.xcore.mid_ip) v(xdut.xcore.mid_in) v(xdut.xcore.mid_qp) v(xdut.xcore.mid_qn)
tran 2p $hrlevel_end 0 4p

* loop correction, with the amplifier input moving 0.85 of vb_lo through the switch follower
meas tran hrlevel_y avg v(xdut.xlevel.y) from=$hrlevel_from to=$hrlevel_end
meas tran hrlevel_x avg v(xdut.xlevel.x) from=$hrlevel_from to=$hrlevel_end
meas tran hrlevel_vb avg v(xdut.vb_lo) from=$hrlevel_from to=$hrlevel_end
let hrlevel_shift = (hrlevel_x - hrlevel_y) / 0.85
let hrlevel_vb_new = hrlevel_vb + hrlevel_shift
echo hrlevel pass: vb_lo $&hrlevel_vb V, amplifier input $&hrlevel_y V against $&hrlevel_x V
alterparam vblo = $&hrlevel_vb_new

* lo_225 and lo_270 restart at their tops and the others at their bottoms, each about the new vb_lo, and a
* gate whose mean still sits off vb_lo starts that much further the other way, as in the four-phase decks
foreach hrlevel_gate lo_225 lo_270
  meas tran hrlevel_mean avg v(xdut.$hrlevel_gate) from=$hrlevel_from to=$hrlevel_end
  meas tran hrlevel_edge max v(xdut.$hrlevel_gate) from=$hrlevel_from to=$hrlevel_end
  let hrlevel_new = hrlevel_vb_new + hrlevel_edge - hrlevel_mean - (hrlevel_mean - hrlevel_vb)
  alterparam g_$hrlevel_gate = $&hrlevel_new
end
foreach hrlevel_gate lo_0 lo_45 lo_90 lo_135 lo_180 lo_315
  meas tran hrlevel_mean avg v(xdut.$hrlevel_gate) from=$hrlevel_from to=$hrlevel_end
  meas tran hrlevel_edge min v(xdut.$hrlevel_gate) from=$hrlevel_from to=$hrlevel_end
  let hrlevel_new = hrlevel_vb_new + hrlevel_edge - hrlevel_mean - (hrlevel_mean - hrlevel_vb)
  alterparam g_$hrlevel_gate = $&hrlevel_new
end
let hrlevel_outs = (v(ifi_p) + v(ifi_n) + v(ifq_p) + v(ifq_n)) / 4
let hrlevel_mids = (v(xdut.xcore.mid_ip) + v(xdut.xcore.mid_in) + v(xdut.xcore.mid_qp) + v(xdut.xcore.mid_qn)) / 4
meas tran hrlevel_out avg hrlevel_outs from=$hrlevel_from to=$hrlevel_end
meas tran hrlevel_mid avg hrlevel_mids from=$hrlevel_from to=$hrlevel_end
alterparam out_cm = $&hrlevel_out
alterparam mid_cm = $&hrlevel_mid
let hrlevel_new = hrlevel_y + 0.85 * hrlevel_shift
alterparam level_y = $&hrlevel_new
alterparam level_x = $&hrlevel_x
reset
.endc
