wakiq_hr conversion gain, power and if phase, whole circuit at lo 1.2 ghz

.include "../spice/wakiq_hr_top.spice"

.param vdd=1.2
.param flo=1.2g frf={flo+20meg}
.param tclk={0.25/flo} tedge=30p
.csparam lo_hz={flo}
* -40 dbm available from 50 ohm, so 3.162 mv incident
.param vinc=3.1623m

.include "conversion_run.inc"
xdut rfin clkp clkn ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_hr_top

* start at the balance of the vb_lo loop
.include "hr_lolevel.inc"

.control
save v(vdd) v(xdut.lo_0) v(xdut.lo_45) v(xdut.vb_lo) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vddlo)
save v(xdut.d_cg_a) v(xdut.d_cg_b) v(xdut.d_cg_c) v(rfin)
tran 2p 75n 24.9n 4p

* if outputs
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vi vq
print lo_hz

* window of one if period after 25 ns from the running levels, because the if outputs start from the
* operating point with two phases held on and keep part of that start after 10 ns
echo "rf_incident_v = 3.1623e-3"
echo "if_hz = 20e6"
echo "window_start_s = 25e-9"
echo "window_stop_s = 75e-9"

* supply currents
meas tran supply_v avg v(vdd) from=25n to=75n
meas tran idd_avg_a avg i(vdd) from=25n to=75n
meas tran iddlo_avg_a avg i(vddlo) from=25n to=75n

* switch-gate pulses, under the thin-oxide limit
meas tran lo_even_top_v max v(xdut.lo_0) from=25n to=75n
meas tran lo_odd_top_v max v(xdut.lo_45) from=25n to=75n
meas tran lo_bottom_v min v(xdut.lo_0) from=25n to=75n
meas tran vb_lo_v avg v(xdut.vb_lo) from=25n to=75n

* drain-source voltage of the slices' cg devices, the lowest of the three
meas tran rfin_mean_v avg v(rfin) from=25n to=75n
meas tran dcg_a_mean_v avg v(xdut.d_cg_a) from=25n to=75n
meas tran dcg_b_mean_v avg v(xdut.d_cg_b) from=25n to=75n
meas tran dcg_c_mean_v avg v(xdut.d_cg_c) from=25n to=75n
let dcg_low_v = (dcg_a_mean_v + dcg_c_mean_v - abs(dcg_a_mean_v - dcg_c_mean_v)) / 2
let dcg_low_v = (dcg_low_v + dcg_b_mean_v - abs(dcg_low_v - dcg_b_mean_v)) / 2
let cg_vds_v = dcg_low_v - rfin_mean_v
print cg_vds_v
.endc
.end
