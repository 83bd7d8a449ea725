* frozen-phase slice gains of the wakiq_hr core, for the harmonic rejection estimate; runs after
* hr_hold.inc, whose zout and zmid weight the probes and whose top, bottom and load levels it reuses
* every slice is held in phase ip (then qp) with the others at the bottom, so that each load carries what
* it carries at that phase's centre. each load's supply is lifted by half its drop, as in the imbalance
* bench, and ac at f_lo + 20 mhz and at the third and fifth harmonics' rf prints each slice's i (q) output
* per volt of incident wave as gain_x_i_re and gain_x_i_im (gain_x_q_re, gain_x_q_im), suffixed _k3
* and _k5 at the harmonics
.control
let lo_hz_vector = lo_hz
set slice_lo = $&lo_hz_vector

* phase ip held
alter vhold_a_ip dc = $top
alter vhold_a_qp dc = $bottom
alter vhold_a_in dc = $bottom
alter vhold_a_qn dc = $bottom
alter vhold_b_ip dc = $top
alter vhold_b_qp dc = $bottom
alter vhold_b_in dc = $bottom
alter vhold_b_qn dc = $bottom
alter vhold_c_ip dc = $top
alter vhold_c_qp dc = $bottom
alter vhold_c_in dc = $bottom
alter vhold_c_qn dc = $bottom
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load
op
let lift_ip = ($load - v(out_ip)) / 2
let lift_in = ($load - v(out_in)) / 2
let lift_qp = ($load - v(out_qp)) / 2
let lift_qn = ($load - v(out_qn)) / 2
alter vsupply_ip dc = $load + lift_ip
alter vsupply_in dc = $load + lift_in
alter vsupply_qp dc = $load + lift_qp
alter vsupply_qn dc = $load + lift_qn
op
let slice_dcg_b_i_v = v(d_cg_b)
let slice_dcs_b_i_v = v(d_cs_b)
let slice_out_i_v = v(out_ip)
print slice_dcg_b_i_v slice_dcs_b_i_v slice_out_i_v
let slice_hz = 1 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_i_re = real(v(y_a_i)) / 0.5
let gain_a_i_im = imag(v(y_a_i)) / 0.5
let gain_b_i_re = real(v(y_b_i)) / 0.5
let gain_b_i_im = imag(v(y_b_i)) / 0.5
let gain_c_i_re = real(v(y_c_i)) / 0.5
let gain_c_i_im = imag(v(y_c_i)) / 0.5
print gain_a_i_re gain_a_i_im gain_b_i_re gain_b_i_im gain_c_i_re gain_c_i_im
let slice_hz = 3 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_i_re_k3 = real(v(y_a_i)) / 0.5
let gain_a_i_im_k3 = imag(v(y_a_i)) / 0.5
let gain_b_i_re_k3 = real(v(y_b_i)) / 0.5
let gain_b_i_im_k3 = imag(v(y_b_i)) / 0.5
let gain_c_i_re_k3 = real(v(y_c_i)) / 0.5
let gain_c_i_im_k3 = imag(v(y_c_i)) / 0.5
print gain_a_i_re_k3 gain_a_i_im_k3 gain_b_i_re_k3 gain_b_i_im_k3 gain_c_i_re_k3 gain_c_i_im_k3
let slice_hz = 5 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_i_re_k5 = real(v(y_a_i)) / 0.5
let gain_a_i_im_k5 = imag(v(y_a_i)) / 0.5
let gain_b_i_re_k5 = real(v(y_b_i)) / 0.5
let gain_b_i_im_k5 = imag(v(y_b_i)) / 0.5
let gain_c_i_re_k5 = real(v(y_c_i)) / 0.5
let gain_c_i_im_k5 = imag(v(y_c_i)) / 0.5
print gain_a_i_re_k5 gain_a_i_im_k5 gain_b_i_re_k5 gain_b_i_im_k5 gain_c_i_re_k5 gain_c_i_im_k5

* phase qp held
alter vhold_a_qp dc = $top
alter vhold_a_ip dc = $bottom
alter vhold_a_in dc = $bottom
alter vhold_a_qn dc = $bottom
alter vhold_b_qp dc = $top
alter vhold_b_ip dc = $bottom
alter vhold_b_in dc = $bottom
alter vhold_b_qn dc = $bottom
alter vhold_c_qp dc = $top
alter vhold_c_ip dc = $bottom
alter vhold_c_in dc = $bottom
alter vhold_c_qn dc = $bottom
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load
op
let lift_ip = ($load - v(out_ip)) / 2
let lift_in = ($load - v(out_in)) / 2
let lift_qp = ($load - v(out_qp)) / 2
let lift_qn = ($load - v(out_qn)) / 2
alter vsupply_ip dc = $load + lift_ip
alter vsupply_in dc = $load + lift_in
alter vsupply_qp dc = $load + lift_qp
alter vsupply_qn dc = $load + lift_qn
op
let slice_dcg_b_q_v = v(d_cg_b)
let slice_dcs_b_q_v = v(d_cs_b)
let slice_out_q_v = v(out_qp)
print slice_dcg_b_q_v slice_dcs_b_q_v slice_out_q_v
let slice_hz = 1 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_q_re = real(v(y_a_q)) / 0.5
let gain_a_q_im = imag(v(y_a_q)) / 0.5
let gain_b_q_re = real(v(y_b_q)) / 0.5
let gain_b_q_im = imag(v(y_b_q)) / 0.5
let gain_c_q_re = real(v(y_c_q)) / 0.5
let gain_c_q_im = imag(v(y_c_q)) / 0.5
print gain_a_q_re gain_a_q_im gain_b_q_re gain_b_q_im gain_c_q_re gain_c_q_im
let slice_hz = 3 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_q_re_k3 = real(v(y_a_q)) / 0.5
let gain_a_q_im_k3 = imag(v(y_a_q)) / 0.5
let gain_b_q_re_k3 = real(v(y_b_q)) / 0.5
let gain_b_q_im_k3 = imag(v(y_b_q)) / 0.5
let gain_c_q_re_k3 = real(v(y_c_q)) / 0.5
let gain_c_q_im_k3 = imag(v(y_c_q)) / 0.5
print gain_a_q_re_k3 gain_a_q_im_k3 gain_b_q_re_k3 gain_b_q_im_k3 gain_c_q_re_k3 gain_c_q_im_k3
let slice_hz = 5 * $slice_lo + 20e6
set slice_f = $&slice_hz
ac lin 1 $slice_f $slice_f
let gain_a_q_re_k5 = real(v(y_a_q)) / 0.5
let gain_a_q_im_k5 = imag(v(y_a_q)) / 0.5
let gain_b_q_re_k5 = real(v(y_b_q)) / 0.5
let gain_b_q_im_k5 = imag(v(y_b_q)) / 0.5
let gain_c_q_re_k5 = real(v(y_c_q)) / 0.5
let gain_c_q_im_k5 = imag(v(y_c_q)) / 0.5
print gain_a_q_re_k5 gain_a_q_im_k5 gain_b_q_re_k5 gain_b_q_im_k5 gain_c_q_re_k5 gain_c_q_im_k5

* levels of hr_hold.inc back, for any analysis after this one
alter vhold_a_ip dc = $top
alter vhold_a_qp dc = $top
alter vhold_b_ip dc = $top
alter vhold_b_qp dc = $top
alter vhold_c_ip dc = $top
alter vhold_c_qp dc = $top
alter vhold_a_in dc = $bottom
alter vhold_a_qn dc = $bottom
alter vhold_b_in dc = $bottom
alter vhold_b_qn dc = $bottom
alter vhold_c_in dc = $bottom
alter vhold_c_qn dc = $bottom
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load
.endc
