wakiq_hr lo timing at the switch gates, generator alone, lo 1.2 ghz
.param duty=0.5
.include "hr_logen.inc"
.end
