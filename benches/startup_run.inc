* bias start-up of a whole circuit xdut with its clock pins clkp held high and clkn held low
.param vdd=1.2
.param tramp=10u

* supplies ramped together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddlo vddlo 0 pwl(0 0 {tramp} {vdd})

* rf source, off-chip coupling, bondwire and pad
vrf rf_src 0 0
rrf rf_src rf_a 50
crf rf_a rf_b 100p
lrf rf_b rfin 1n
cpad rfin 0 0.2p

* next-stage load
cifi_p ifi_p 0 1p
cifi_n ifi_n 0 1p
cifq_p ifq_p 0 1p
cifq_n ifq_n 0 1p

* run to 3.5 us after the ramp ends
vstop startup_stop 0 {tramp+3.5u}

.control
set num_threads=1
op
let startup_vector = v(startup_stop)
set startup_stop = $&startup_vector
save v(vdd) v(xdut.vb_cg) v(xdut.vb_sink) v(xdut.vb_csn) v(xdut.vb_csp) v(xdut.vb_lo) v(xdut.xref.rs)
tran 5n $startup_stop 0 5n

* reference current from the drop on the cgm_ref resistor, at its typical value
let rref = 4.95e3
let iref_nominal = 19.7e-6
let vdd = v(vdd)
let vb_cg = v(xdut.vb_cg)
let vb_sink = v(xdut.vb_sink)
let vb_csn = v(xdut.vb_csn)
let vb_csp_drop = v(vdd) - v(xdut.vb_csp)
let vb_lo = v(xdut.vb_lo)
let iref = v(xdut.xref.rs) / rref
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd vb_cg vb_sink vb_csn vb_csp_drop vb_lo iref
echo "startup_nominal_iref = $&iref_nominal"
.endc
