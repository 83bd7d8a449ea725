* running wakiq_hr_core with its own bias and ideal eight-phase lo pulses, for decks that set flo and vdd
* and drive rfin_run and ifi_p to ifq_n; the decks read rfin_run, d_cg_b_run, xrun.d_cs_b, ifi_p and lo_0
.include "../spice/wakiq_hr_core.spice"

xref_run pbias_run nbias_run vdd 0 cgm_ref
xbias_run vb_cg_run vb_sink_run vb_csn_run vb_csp_run pbias_run nbias_run vdd 0 biasnet
xrun rfin_run d_cg_a_run d_cg_b_run d_cg_c_run vb_cg_run vb_sink_run vb_csn_run vb_csp_run
+ lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 ifi_p ifi_n ifq_p ifq_n vdd 0 wakiq_hr_core

* levels of the coupled lo drive at typical (vb_lo fixed), edges as the lo generator's
.param hrlo_low=0.27 hrlo_top=1.33 hrlo_edge=30p
.param hrlo_period={1/flo} hrlo_width={0.25/flo-hrlo_edge} hrlo_gap={0.75/flo-hrlo_edge}

* lo_k is high from k to k+90 degrees; the run starts at 22.5 degrees, so every slice has one phase on in
* the operating point and lo_315 and lo_0 start high
vlo_0 lo_0 0 pulse({hrlo_top} {hrlo_low} {0.1875*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_gap} {hrlo_period})
vlo_45 lo_45 0 pulse({hrlo_low} {hrlo_top} {0.0625*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_90 lo_90 0 pulse({hrlo_low} {hrlo_top} {0.1875*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_135 lo_135 0 pulse({hrlo_low} {hrlo_top} {0.3125*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_180 lo_180 0 pulse({hrlo_low} {hrlo_top} {0.4375*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_225 lo_225 0 pulse({hrlo_low} {hrlo_top} {0.5625*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_270 lo_270 0 pulse({hrlo_low} {hrlo_top} {0.6875*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_width} {hrlo_period})
vlo_315 lo_315 0 pulse({hrlo_top} {hrlo_low} {0.0625*hrlo_period-hrlo_edge/2} {hrlo_edge} {hrlo_edge} {hrlo_gap} {hrlo_period})
