folded mixer front end, RF pair loaded by the quad with the LO switching, quad drains held
.include $ROOT/benches/model/blocks.spice
.include frontend_hold.spice

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
ibias vdd ibias 100u
.param vlo = {sqrt(0.8)/2}
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* RF SOURCE
* -30 dBm available
.param vrf = {sqrt(0.8e-3)/2}
vrf_p srf_p 0 sin(0 {vrf} 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 {vrf} 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* DUT
* Each quad source line has an ammeter, and the quad drains and the follower gates are held at
* the running circuit's mean drain voltage, so the commutated current is read in the holding sources.
xdut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n qs_p qs_n quad_p quad_n quad_out_p quad_out_n qd_p qd_n mixer_blocks
vsense_p qs_p quad_p 0
vsense_n qs_n quad_n 0
vhold_p quad_out_p 0 {vhold_p}
vhold_n quad_out_n 0 {vhold_n}
vgate_p qd_p 0 {vhold_p}
vgate_n qd_n 0 {vhold_n}
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(rf_p) v(rf_n) v(srf_p) v(srf_n) v(lo_p) v(lo_n) v(slo_p) v(slo_n) i(vsense_p) i(vsense_n) i(vhold_p) i(vhold_n)

tran 5p 80n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let rf_i = (v(srf_p) - v(rf_p) - v(srf_n) + v(rf_n)) / 100
let lo_d = v(lo_p) - v(lo_n)
let lo_i = (v(slo_p) - v(lo_p) - v(slo_n) + v(lo_n)) / 100
let quad_p = -i(vsense_p)
let quad_n = -i(vsense_n)
let commutated = i(vhold_p) - i(vhold_n)
wrdata frontend.txt rf_d rf_i lo_d lo_i quad_p quad_n commutated
.endc
.end
