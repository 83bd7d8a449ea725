wakiq core s11 at the 50 ohm source, lo pins and bias lines held

* bias levels of the reference and bias network at typical; each corner sets its own
.param vdd=1.2
.param vb_cg=0.830 vb_sink=0.486 vb_csn=0.601 vb_csp=0.598

* supplies and bias
vdd vdd 0 {vdd}
vb_cg vb_cg 0 {vb_cg}
vb_sink vb_sink 0 {vb_sink}
vb_csn vb_csn 0 {vb_csn}
vb_csp vb_csp 0 {vb_csp}

* two adjacent phases held on at the supply, the other two off
vlo_ip lo_ip 0 {vdd}
vlo_qp lo_qp 0 {vdd}
vlo_in lo_in 0 0
vlo_qn lo_qn 0 0

xcore rfin d_cg vb_cg vb_sink vb_csn vb_csp lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n vdd 0 wakiq_core

* baseband loads
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* rf source, off-chip coupling, bondwire and pad
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfa 50
cext rfa rfb 100p
lbond rfb rfin 1n
cpad rfin 0 0.2p

.control
save v(rfa) v(rfin) v(ifi_p) v(ifq_n)
op
let rfin_v = v(rfin)
let if_on_v = v(ifi_p)
let if_off_v = v(ifq_n)
print rfin_v if_on_v if_off_v

* the source is 1 v open circuit, so the incident wave at rfa is 0.5 v
ac lin 43 0.4g 2.5g
let vport = v(rfa)
set wr_singlescale
set wr_vecnames
wrdata s11.dat vport
.endc
.end
