wakiq_hr bias start-up, whole circuit with the clock held and the supplies ramped over 10 us
.include "../spice/wakiq_hr_top.spice"

* clock held, 50 ohm each side
rclkp vddlo clkp 50
rclkn 0 clkn 50

xdut rfin clkp clkn ifi_p ifi_n ifq_p ifq_n vdd vddlo 0 wakiq_hr_top
.include "startup_run.inc"
.end
