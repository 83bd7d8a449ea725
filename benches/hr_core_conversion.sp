wakiq_hr core conversion gain and power with ideal eight-phase lo pulses

.param vdd=1.2
.param flo=1.2g frf={flo+20meg}
.csparam lo_hz={flo}
* -40 dbm available from 50 ohm, so 3.162 mv incident
.param vinc=3.1623m

vdd vdd 0 {vdd}

* rf source, off-chip coupling, bondwire and pad
vrf rfsrc 0 dc 0 sin(0 {2*vinc} {frf})
rsrc rfsrc rfa 50
cext rfa rfb 100p
lbond rfb rfin_run 1n
cpad rfin_run 0 0.2p

.include "hr_idealo.inc"

* baseband loads
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

.control
save v(vdd) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) v(d_cg_a_run) v(d_cg_b_run) v(d_cg_c_run) v(xrun.d_cs_b) v(rfin_run) v(xrun.mid_ip)
tran 2p 60n 9.9n 4p

* if outputs
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vi vq

* one if period after 10 ns, because the cs gate feeds settle in about 8 ns
echo "rf_incident_v = 3.1623e-3"
echo "if_hz = 20e6"
echo "window_start_s = 10e-9"
echo "window_stop_s = 60e-9"

* the lo drive is ideal, so vddlo draws nothing here
meas tran supply_v avg v(vdd) from=10n to=60n
meas tran idd_avg_a avg i(vdd) from=10n to=60n
echo "iddlo_avg_a = 0"
meas tran dcg_min_v min v(d_cg_b_run) from=10n to=60n
meas tran dcs_min_v min v(xrun.d_cs_b) from=10n to=60n
meas tran rfin_mean_v avg v(rfin_run) from=10n to=60n
meas tran dcg_a_mean_v avg v(d_cg_a_run) from=10n to=60n
meas tran dcg_b_mean_v avg v(d_cg_b_run) from=10n to=60n
meas tran dcg_c_mean_v avg v(d_cg_c_run) from=10n to=60n
meas tran dcs_mean_v avg v(xrun.d_cs_b) from=10n to=60n
meas tran out_mean_v avg v(ifi_p) from=10n to=60n
meas tran mid_mean_v avg v(xrun.mid_ip) from=10n to=60n
let cg_vds_v = dcg_b_mean_v - rfin_mean_v
print cg_vds_v
.endc
.end
