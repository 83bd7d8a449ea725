* running levels of the lo drive for decks that run wakiq_top as xdut with the lo on, and set
* lolevel_passes to 1 or 2
* the vb_lo loop settles in about 1 us, so two short passes find its balance instead: each runs a whole
* number of lo periods, reads the loop amplifier's inputs over the last two, and restarts vb_lo, the
* coupled gates and the amplifier's inputs from their running levels moved by the correction

.param lolevel_tlo={1/flo}
.param lolevel_tpass={ceil(12.5n*flo)/flo}
vlolevel_tlo lolevel_tlo 0 {lolevel_tlo}
vlolevel_tpass lolevel_tpass 0 {lolevel_tpass}
vlolevel_passes lolevel_passes 0 {lolevel_passes}

* first estimates, corrected by the passes
.param vblo=0.62 swing={0.83*vdd}
.param g_ip={vblo+0.75*swing} g_qp={vblo-0.25*swing} g_in={vblo-0.25*swing} g_qn={vblo-0.25*swing}
.param level_y=0.5 level_x={0.22+0.2857*(vdd-0.22)}
.ic v(xdut.xlogen.i)={vdd} v(xdut.xlogen.ib)=0 v(xdut.xlogen.q)={vdd} v(xdut.xlogen.qb)=0
.ic v(xdut.lo_ip)={g_ip} v(xdut.lo_qp)={g_qp} v(xdut.lo_in)={g_in} v(xdut.lo_qn)={g_qn}
.ic v(xdut.vb_lo)={vblo} v(xdut.xlevel.y)={level_y} v(xdut.xlevel.x)={level_x}

.control
op
let lolevel_vector = v(lolevel_tpass)
set lolevel_tp = $&lolevel_vector
let lolevel_vector = v(lolevel_tpass) - 2 * v(lolevel_tlo)
set lolevel_from = $&lolevel_vector
let lolevel_vector = v(lolevel_passes)
set lolevel_passes = $&lolevel_vector
let lolevel_vector = v(lolevel_tlo)
set lolevel_tlo = $&lolevel_vector
* amplifier input against vb_lo: the switch follower's 0.85
set lolevel_slope = 0.85
save v(xdut.lo_ip) v(xdut.lo_qp) v(xdut.lo_in) v(xdut.lo_qn) v(xdut.vb_lo) v(xdut.xlevel.y) v(xdut.xlevel.x)
* the second pass also gives the slope, where a deck asks for it
foreach lolevel_pass 1 2
  if $lolevel_pass > $lolevel_passes
    break
  end
  tran 2p $lolevel_tp 0 4p
  meas tran lolevel_y avg v(xdut.xlevel.y) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_x avg v(xdut.xlevel.x) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_vb avg v(xdut.vb_lo) from=$lolevel_from to=$lolevel_tp
  let lolevel_error = lolevel_y - lolevel_x
  if $lolevel_pass = 2
    let lolevel_step = lolevel_vb - $lolevel_last_vb
    if abs(lolevel_step) > 2e-3
      let lolevel_secant = (lolevel_error - $lolevel_last_error) / lolevel_step
      if lolevel_secant > 0.1
        if lolevel_secant < 1.5
          set lolevel_slope = $&lolevel_secant
        end
      end
    end
  end
  let lolevel_shift = -lolevel_error / $lolevel_slope
  echo lolevel pass $lolevel_pass: vb_lo $&lolevel_vb V, amplifier input $&lolevel_error V, shift $&lolevel_shift V
  let lolevel_vector = lolevel_vb + lolevel_shift
  set lolevel_last_vb = $&lolevel_vector
  set lolevel_last_error = $&lolevel_error

  * lo_ip starts at its top and the others at their bottoms, each about the new vb_lo
  * a gate whose mean still sits off vb_lo starts that much further the other way, because the first
  * pulses after the start move each coupled gate by about the same amount every time
  let lolevel_vb_new = lolevel_vb + lolevel_shift
  alterparam vblo = $&lolevel_vb_new
  meas tran lolevel_mean avg v(xdut.lo_ip) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_edge max v(xdut.lo_ip) from=$lolevel_from to=$lolevel_tp
  let lolevel_new = lolevel_vb_new + lolevel_edge - lolevel_mean - (lolevel_mean - lolevel_vb)
  alterparam g_ip = $&lolevel_new
  meas tran lolevel_mean avg v(xdut.lo_qp) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_edge min v(xdut.lo_qp) from=$lolevel_from to=$lolevel_tp
  let lolevel_new = lolevel_vb_new + lolevel_edge - lolevel_mean - (lolevel_mean - lolevel_vb)
  alterparam g_qp = $&lolevel_new
  meas tran lolevel_mean avg v(xdut.lo_in) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_edge min v(xdut.lo_in) from=$lolevel_from to=$lolevel_tp
  let lolevel_new = lolevel_vb_new + lolevel_edge - lolevel_mean - (lolevel_mean - lolevel_vb)
  alterparam g_in = $&lolevel_new
  meas tran lolevel_mean avg v(xdut.lo_qn) from=$lolevel_from to=$lolevel_tp
  meas tran lolevel_edge min v(xdut.lo_qn) from=$lolevel_from to=$lolevel_tp
  let lolevel_new = lolevel_vb_new + lolevel_edge - lolevel_mean - (lolevel_mean - lolevel_vb)
  alterparam g_qn = $&lolevel_new
  let lolevel_new = lolevel_y + $lolevel_slope * lolevel_shift
  alterparam level_y = $&lolevel_new
  alterparam level_x = $&lolevel_x
  reset
end
.endc
