wakiq_hr lo timing at the switch gates, generator alone, lo 1.2 ghz, clock duty 45/55
.param duty=0.45
.include "hr_logen.inc"
.end
