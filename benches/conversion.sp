wakiq conversion gain, power and if phase, whole circuit

.include "../spice/wakiq_top.spice"

.param vdd=1.2
.param flo=2.4g frf={flo+20meg}
.param tclk={0.5/flo} tedge=30p
.csparam lo_hz={flo}
* -40 dbm available from 50 ohm, so 3.162 mv incident
.param vinc=3.1623m

.include "conversion_run.inc"
xdut rfin clkp clkn ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_top

* start at the balance of the vb_lo loop
.param lolevel_passes=2
.include "lolevel.inc"

.control
save v(vdd) v(xdut.lo_ip) v(xdut.vb_lo) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vddlo) v(xdut.d_cg) v(xdut.xcore.d_cs) v(rfin) v(xdut.xcore.mid_ip) v(xdut.xcore.mid_in)
save i(vrf)
tran 2p 75n 24.9n 4p

* if outputs
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vi vq

* current of the rf source, for the lo harmonics that reach it
let source_a = i(vrf)
wrdata emission.dat source_a
print lo_hz
echo "source_ohm = 50"

* window of one if period after 25 ns from the running levels, because the coupled gates keep about
* 30 mV of their start after 10 ns and 6 mV after 25 ns
echo "rf_incident_v = 3.1623e-3"
echo "if_hz = 20e6"
echo "window_start_s = 25e-9"
echo "window_stop_s = 75e-9"

* supply currents, and the lowest switch sources over the whole window
meas tran supply_v avg v(vdd) from=25n to=75n
meas tran idd_avg_a avg i(vdd) from=25n to=75n
meas tran iddlo_avg_a avg i(vddlo) from=25n to=75n
meas tran dcg_min_v min v(xdut.d_cg) from=25n to=75n
meas tran dcs_min_v min v(xdut.xcore.d_cs) from=25n to=75n

* switch-gate pulse, whose top must stay under the thin-oxide limit
meas tran lo_top_v max v(xdut.lo_ip) from=25n to=75n
meas tran lo_bottom_v min v(xdut.lo_ip) from=25n to=75n
meas tran vb_lo_v avg v(xdut.vb_lo) from=25n to=75n

* running means, compared with the frozen benches
meas tran rfin_mean_v avg v(rfin) from=25n to=75n
meas tran dcg_mean_v avg v(xdut.d_cg) from=25n to=75n
meas tran dcs_mean_v avg v(xdut.xcore.d_cs) from=25n to=75n
meas tran out_mean_v avg v(ifi_p) from=25n to=75n
meas tran mid_mean_v avg v(xdut.xcore.mid_ip) from=25n to=75n

* drain-source voltage of the cg device
let cg_vds_v = dcg_mean_v - rfin_mean_v
print cg_vds_v
.endc
.end
