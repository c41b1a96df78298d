IQ pair conversion bench
.include $ROOT/benches/iq_fixture.spice

* RF SOURCE
* available power from 100 ohm differential; the wanted tone sits 50 MHz above the LO
.param prf_dbm = -30
.param frf = 1.9g
.param vrf = {sqrt(0.8*10**(prf_dbm/10))/2}
vrf_p srf_p 0 sin(0 {vrf} {frf} 0 0 0)
vrf_n srf_n 0 sin(0 {vrf} {frf} 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd)
option method=gear
tran 5p 80n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata iq_mix.txt rf_d if_i if_q idd
.endc
.end
