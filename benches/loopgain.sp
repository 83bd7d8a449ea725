wakiq vb_lo loop gain, core frozen in two adjacent phases, loop broken at the amplifier output

.include "../spice/wakiq_core.spice"
.param vdd=1.2

* supplies, reference and bias
vdd vdd 0 {vdd}
xref pbias nbias vdd 0 cgm_ref
xbias vb_cg vb_sink vb_csn vb_csp pbias nbias vdd 0 biasnet

* loop amplifier, its output apart from the vb_lo net so that the loop can be broken there
xlevel vb_amp d_cg rfin pbias vdd 0 lo_ip lo_qp lo_in lo_qn lolevel
vinj vb_lo vb_amp dc 0 ac 1
iinj 0 vb_lo dc 0 ac 0

* coupling networks, drivers held, lo_ip and lo_qp on and the others off
* each gate's dc sits at its coupling resistor's far end, so the offsets go in series there. the on offset
* is 0.55 of the swing rather than the pulse top's 0.75, because a held phase gives d_cg its top and the
* loop balances the running mean, which sits lower: at 0.55 the frozen balance lands near the running vb_lo
.param swing={0.83*vdd}
vdrive_on drive_on 0 {vdd}
vdrive_off drive_off 0 0
voffset_ip vb_ip vb_lo {0.55*swing}
voffset_qp vb_qp vb_lo {0.55*swing}
voffset_in vb_in vb_lo {-0.25*swing}
voffset_qn vb_qn vb_lo {-0.25*swing}
xcouple_ip drive_on vb_ip lo_ip 0 locpl
xcouple_qp drive_on vb_qp lo_qp 0 locpl
xcouple_in drive_off vb_in lo_in 0 locpl
xcouple_qn drive_off vb_qn lo_qn 0 locpl

* core with the top level's wire loads
xcore rfin d_cg vb_cg vb_sink vb_csn vb_csp lo_ip lo_qp lo_in lo_qn out_ip out_in out_qp out_qn vdd 0 wakiq_core
cw_lo_ip lo_ip 0 30f
cw_lo_qp lo_qp 0 30f
cw_lo_in lo_in 0 30f
cw_lo_qn lo_qn 0 30f
cw_vb_lo vb_lo 0 20f
cw_d_cg d_cg 0 15f
cout_ip out_ip 0 1p
cout_in out_in 0 1p
cout_qp out_qp 0 1p
cout_qn out_qn 0 1p

* quiet source, off-chip coupling, bondwire and pad
rsrc 0 rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

.control
save v(vb_lo) v(vb_amp) i(vinj) v(d_cg) v(rfin) v(xlevel.y) v(xlevel.x)
op
let loop_input_mv = 1000 * (v(xlevel.y) - v(xlevel.x))
let vb_lo_v = v(vb_lo)
print vb_lo_v loop_input_mv
let dc_cg_vds_v = v(d_cg) - v(rfin)
print dc_cg_vds_v

* voltage injection, then current injection
ac dec 20 1k 1g
let vx_re = real(v(vb_lo))
let vx_im = imag(v(vb_lo))
let vy_re = real(v(vb_amp))
let vy_im = imag(v(vb_amp))
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 1g
let ip_re = real(i(vinj))
let ip_im = imag(i(vinj))
let vx_re = ac1.vx_re
let vx_im = ac1.vx_im
let vy_re = ac1.vy_re
let vy_im = ac1.vy_im
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat vx_re vx_im vy_re vy_im ip_re ip_im
.endc
.end
