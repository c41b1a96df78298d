rf_gm transconductance into the quad source impedance
.include $ROOT/ip/mixer_bias.spice
.include $ROOT/ip/rf_input.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias ibias src_p src_n spare spare spare spare v_rfcm v_lob mixer_bias
vspare spare 0 0.75

* RF SOURCE
vrf_p srf_p 0 dc 0 ac 0.5
vrf_n srf_n 0 dc 0 ac 0.5 180
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* INPUT NETWORK AND DEVICE UNDER TEST
xin 0 rf_p rf_n v_rfcm g_p g_n rf_input
xdut vdd 0 g_p g_n src_p src_n out_p out_n rf_gm

* P-WELL JUNCTIONS
* Magic extracts no diode for the isolated p-wells, so each source carries its junction here.
* two wells of 22.62 x 9.12 um a side, as on the top level
cpw_p src_p vdd 146f
cpw_n src_n vdd 146f

* QUAD SOURCE IMPEDANCE
* 1/gm of the conducting switch on each side, returned to a level near the quad sources
rq_p out_p qcm 130
rq_n out_n qcm 130
vqcm qcm 0 0.75

.control
set num_threads=1
save v(rf_p) v(rf_n) v(out_p) v(out_n)
ac lin 3 1.89g 1.91g
let vin = v(rf_p) - v(rf_n)
let iout = (v(out_p) - v(out_n))/130
let gm = mag(iout)/mag(vin)*1e3
meas ac gm_ms find gm at=1.9g
.endc
.end
