* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* rf source, off-chip coupling, bondwire and pad
vrf rfsrc 0 dc 0 sin(0 {2*vinc} {frf})
rsrc rfsrc rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

* lo clock, 50 ohm differential with real edges
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clkn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* baseband loads
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

