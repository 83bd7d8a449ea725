wakiq_hr lo timing at the switch gates, s11 and the slices' gains, core frozen at the running operating point, 1.2 ghz lo

.param vdd=1.2
.param flo=1.2g
.csparam run_stop={10n+18/flo} window_start_s=10n window_stop_s={10n+18/flo}

* no rf in the running circuit
vrf_run rf_run 0 0
.include "hr_frozen_run.inc"
.end
