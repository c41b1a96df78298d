rf_input differential return loss at 1.9 GHz

* COMMON-MODE BIAS
* the v_rfcm replica's level at tt
vcm v_rfcm 0 1.3

* RF SOURCE
* 100 ohm differential
vrf_p srf_p 0 dc 0 ac 0.5
vrf_n srf_n 0 dc 0 ac 0.5 180
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* DEVICE UNDER TEST
xin 0 rf_p rf_n v_rfcm g_p g_n rf_input

* GATE LOAD
* One RF pair gate of the schematic rf_gm, biased as in the rf_gm gm bench at tt and driven differentially
* from v_rfcm: Im(Y)/w at 1.9 GHz is 296 fF. The 4 kohm real part is left out.
cg_p g_p 0 296f
cg_n g_n 0 296f

.control
set num_threads=1
save v(srf_p) v(srf_n) v(rf_p) v(rf_n)
ac lin 3 1.89g 1.91g
let vin = v(rf_p) - v(rf_n)
let iin = (v(srf_p) - v(rf_p))/50
let zin = vin/iin
let gamma = (zin - 100)/(zin + 100)
let rl = -20*log10(mag(gamma))
meas ac rl_db find rl at=1.9g
.endc
.end
