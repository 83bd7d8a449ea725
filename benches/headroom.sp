wakiq pulse top and cg headroom, whole circuit with the lo running and no rf, lo 2.40 ghz

* two balance passes, so that the figures sit at the vb_lo loop's own balance
.param lolevel_passes=2
.include "lorun.inc"
.end
