wakiq_hr harmonic rejection at the if outputs, three tones at lo 0.433 ghz, whole circuit

.param vdd=1.2
.param flo=0.433g
* whole periods of the 20, 30 and 40 mhz products after 25 ns from the running levels
.csparam run_stop=125n window_start_s=25n window_stop_s=125n
* -30 dbm available from 50 ohm for each tone, so 10 mv incident
.param vinc=10m

* wanted tone at f_lo + 20 mhz, and tones at 3 f_lo + 30 mhz and 5 f_lo + 40 mhz
vrf_wanted rf_run rf_tone3 dc 0 sin(0 {2*vinc} {flo+20meg})
vrf_third rf_tone3 rf_tone5 dc 0 sin(0 {2*vinc} {3*flo+30meg})
vrf_fifth rf_tone5 0 dc 0 sin(0 {2*vinc} {5*flo+40meg})
.include "hr_frozen_run.inc"
.end
