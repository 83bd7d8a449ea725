wakiq lo phase error, whole circuit with the lo running and no rf, lo 2.40 ghz

* one balance pass, because the phase error hardly follows vb_lo and the 30 samples share this cost
.param lolevel_passes=1
.include "lorun.inc"
.end
