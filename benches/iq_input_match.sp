IQ pair differential return loss at the RF pins
.include $ROOT/benches/iq_fixture.spice

* RF SOURCE
* 100 ohm differential; the LO sources rest at zero, so the quads sit at their idle bias
vrf_p srf_p 0 dc 0 ac 0.5
vrf_n srf_n 0 dc 0 ac 0.5 180
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
save v(srf_p) v(srf_n) v(rf_p) v(rf_n)
ac lin 3 1.89g 1.91g
let vin = v(rf_p) - v(rf_n)
let iin = (v(srf_p) - v(rf_p))/50
let zin = vin/iin
let gamma = (zin - 100)/(zin + 100)
let rl = -20*log10(mag(gamma))
let zr = real(zin)
let zi = imag(zin)
meas ac iq_rl_db find rl at=1.9g
meas ac zin_real_ohm find zr at=1.9g
meas ac zin_imag_ohm find zi at=1.9g
.endc
.end
