* held levels of the frozen wakiq_hr core (hr_frozen.inc) at the running operating point, for decks that
* have set rfin_target, dcg_target, dcs_target, out_target, top, bottom and load
* every slice holds its ip and qp phases at one level and the others at the pulse bottom. rfin, d_cg and
* d_cs rise with the held level and out falls, so the largest error is smallest where the largest rising
* error equals the largest falling one. secant steps find that level, while every load supply moves by
* the out error.
.control
alter vhold_a_in dc = $bottom
alter vhold_a_qn dc = $bottom
alter vhold_b_in dc = $bottom
alter vhold_b_qn dc = $bottom
alter vhold_c_in dc = $bottom
alter vhold_c_qn dc = $bottom
set slope = 1.2
set top_before = 0
set balance_before = 0
set pass = 0
repeat 8
  alter vhold_a_ip dc = $top
  alter vhold_a_qp dc = $top
  alter vhold_b_ip dc = $top
  alter vhold_b_qp dc = $top
  alter vhold_c_ip dc = $top
  alter vhold_c_qp dc = $top
  alter vsupply_ip dc = $load
  alter vsupply_in dc = $load
  alter vsupply_qp dc = $load
  alter vsupply_qn dc = $load
  op
  let error_rfin = v(rfin) - $rfin_target
  let error_dcg = v(d_cg_b) - $dcg_target
  let error_dcs = v(d_cs_b) - $dcs_target
  let error_out = v(out_ip) - $out_target
  let high = (error_rfin + error_dcg + abs(error_rfin - error_dcg)) / 2
  let high = (high + error_dcs + abs(high - error_dcs)) / 2
  let low = (error_rfin + error_dcg - abs(error_rfin - error_dcg)) / 2
  let low = (low + error_dcs - abs(low - error_dcs)) / 2
  let rising = (high - error_out + abs(high + error_out)) / 2
  let falling = (error_out - low + abs(error_out + low)) / 2
  let balance = rising - falling
  if abs(balance) < 2e-4 and abs(error_out) < 2e-4
    break
  end
  let moved = $top - $top_before
  if $pass > 0 and abs(moved) > 1e-4
    let secant = (balance - $balance_before) / moved
    let secant = (secant + 0.4 + abs(secant - 0.4)) / 2
    let secant = (secant + 2.5 - abs(secant - 2.5)) / 2
    set slope = $&secant
  end
  let top_next = $top - balance / $slope
  let load_next = $load - error_out
  set top_before = $top
  set balance_before = $&balance
  set top = $&top_next
  set load = $&load_next
  let pass_next = $pass + 1
  set pass = $&pass_next
end
alter vhold_a_ip dc = $top
alter vhold_a_qp dc = $top
alter vhold_b_ip dc = $top
alter vhold_b_qp dc = $top
alter vhold_c_ip dc = $top
alter vhold_c_qp dc = $top
alter vsupply_ip dc = $load
alter vsupply_in dc = $load
alter vsupply_qp dc = $load
alter vsupply_qn dc = $load

* dc nodes of the frozen core
op
let hold_top_v = v(hold_b_ip)
let hold_bottom_v = v(hold_b_in)
let load_supply_v = v(vload_ip)
let rfin_frozen_v = v(rfin)
let dcg_frozen_v = v(d_cg_b)
let dcs_frozen_v = v(d_cs_b)
let out_frozen_v = v(out_ip)
let mid_frozen_v = v(mid_in)
let dcg_a_frozen_v = v(d_cg_a)
let dcg_c_frozen_v = v(d_cg_c)
print hold_top_v hold_bottom_v load_supply_v rfin_frozen_v dcg_frozen_v dcs_frozen_v out_frozen_v mid_frozen_v
print dcg_a_frozen_v dcg_c_frozen_v
echo "hold_passes = $pass"

* if transimpedances of the loads, for the slice outputs
ac lin 1 20meg 20meg
let zout_ohm = mag(v(zt_out))
let zmid_ohm = mag(v(zt_out2))
print zout_ohm zmid_ohm
let zout_vector = zout_ohm
set zout = $&zout_vector
let zmid_vector = zmid_ohm
set zmid = $&zmid_vector
alter vzout dc = $zout
alter vzmid dc = $zmid
.endc
