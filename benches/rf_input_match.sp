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
* The gate input of the extracted rf_gm (capacitance only, gate wiring included) at 1.9 GHz and tt, driven
* differentially from v_rfcm: benches/rf_gm_gate.sp, run by signoff sim at tt on a copy of signoff/rf_gm.toml
* with that deck as its gate bench (run build/h3/rf_gm_gate). ss_cold and ff_hot give 409 to 435 fF.
cg_p g_p v_rfcm 425f
cg_n g_n v_rfcm 419f
rg_p g_p v_rfcm 1982
rg_n g_n v_rfcm 2534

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
